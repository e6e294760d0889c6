"""Draws doc/channel_transfer.png from the slice listing of a channel run (make channel)."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^slice (\d+):\s+([\d.]+) fC\s+capid (\d)\s+code \((\d), *(\d+)\)\s+decoded\s+([\d.]+) fC")


def read(path):
    slices = []
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                slices.append((float(match.group(2)), int(match.group(4)), int(match.group(5)), float(match.group(6))))
    if not slices:
        raise SystemExit("no slice lines in %s" % path)
    return slices


def main(source, target):
    slices = [s for s in read(source) if s[0] > 0]
    charge = [s[0] / 1000 for s in slices]
    decoded = [s[3] / 1000 for s in slices]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.loglog(charge, decoded, "o", color="tab:blue")
    upper.loglog([0.015, 10], [0.015, 10], color="gray", linewidth=0.8)
    for q, d, s in zip(charge, decoded, slices):
        upper.annotate("(%d,%d)" % (s[1], s[2]), (q, d), textcoords="offset points", xytext=(5, -10), fontsize=7)
    upper.set_ylabel("decoded charge (pC)")
    upper.set_title("Main sequence at tt, schematic, uncalibrated")
    lower.semilogx(charge, [(d - q) / q * 100 for q, d in zip(charge, decoded)], "o", color="tab:red")
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_xlabel("input charge (pC)")
    lower.set_ylabel("error (%)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
