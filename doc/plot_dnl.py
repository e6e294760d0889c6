"""DNL per mantissa code of the flash, from the threshold files of dnl bench runs."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import dnl_post  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_dnl.py DNL.png THRESHOLDS.txt [THRESHOLDS.txt ...]")
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for path in argv[2:]:
        try:
            thresholds, supply, brackets = dnl_post.read_thresholds(path)
            errors, mean = dnl_post.dnl(thresholds)
        except (OSError, ValueError) as error:
            raise SystemExit("plot_dnl: %s" % error)
        axes.plot(range(1, len(errors) + 1), errors, "o-", markersize=3, linewidth=0.8)
    axes.axhline(0.6, color="k", linewidth=0.8)
    axes.axhline(-0.6, color="k", linewidth=0.8)
    axes.set_xlabel("mantissa code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title("%d runs" % (len(argv) - 2))
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=100)


if __name__ == "__main__":
    main(sys.argv)
