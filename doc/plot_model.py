"""Transfer function and reconstruction error of the model at each corner, from the model bench's sweeps."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_sweep(path):
    if not os.path.isfile(path):
        raise SystemExit("missing %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        if header[:6] != ["charge", "capid", "exponent", "mantissa", "reconstructed", "error_ratio"]:
            raise SystemExit("unexpected header in %s" % path)
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise SystemExit("no sweep in %s" % path)
    return data


def main(argv):
    if len(argv) < 5 or (len(argv) - 3) % 2:
        raise SystemExit("usage: plot_model.py TRANSFER.png ERROR.png CORNER SWEEP [CORNER SWEEP ...]")
    transfer_path, error_path = argv[1], argv[2]
    sweeps = [(argv[k], read_sweep(argv[k + 1])) for k in range(3, len(argv), 2)]

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, data in sweeps:
        axes.step(data[:, 0] * 1e12, 16 * data[:, 2] + data[:, 3], where="post", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("input charge (pC)")
    axes.set_ylabel("code, 16 x exponent + mantissa")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(transfer_path, dpi=100)

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, data in sweeps:
        axes.plot(data[:, 0] * 1e12, data[:, 5], ".", markersize=3, label=corner)
    axes.axhline(1, color="k", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("input charge (pC)")
    axes.set_ylabel("error / allowed error")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(error_path, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
