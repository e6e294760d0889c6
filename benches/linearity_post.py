import os
import sys

import numpy as np

PERIOD = 100e-9
# the flash fires 50 ns into the digitize period, two periods after the slice starts
SAMPLE_OFFSET = 249e-9
# input span of each range at tt; range 4 stops near 9 pC, the largest charge specified
SPANS = [(0, 0.405e-12), (0.405e-12, 1.215e-12), (1.215e-12, 2.835e-12), (2.835e-12, 6.075e-12), (6.075e-12, 9.2e-12)]
FRACTIONS = [0.05, 0.275, 0.5, 0.725, 0.95]
FLOOR = 15e-15
FIRST_SLICE = 2


def schedule():
    """(slice, range, charge) of every pulse; slice n integrates on CapID n mod 4."""
    plan = []
    for r, (low, high) in enumerate(SPANS):
        for fraction in FRACTIONS:
            plan.append((FIRST_SLICE + len(plan), r, low + fraction * (high - low)))
    return plan


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    expected = ["time", "v(vdd)"] + [f"v(cap{r}{c})" for r in range(5) for c in range(4)]
    if names != expected:
        raise ValueError(f"{path}: unexpected columns")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled record")
    return data


def held_drop(data, slice_index, range_index):
    time = slice_index * PERIOD + SAMPLE_OFFSET
    if time > data[-1, 0]:
        raise ValueError(f"record ends before slice {slice_index} is held")
    column = 2 + 4 * range_index + slice_index % 4
    return float(np.interp(time, data[:, 0], data[:, 1]) - np.interp(time, data[:, 0], data[:, column]))


def fit_error_ratio(charges, drops):
    """Worst abs(Qfit - Q) / max(1 % of Q, 15 fC) of the straight line Q = a + b * drop."""
    charges = np.asarray(charges, dtype=float)
    drops = np.asarray(drops, dtype=float)
    if len(charges) < 3 or len(charges) != len(drops):
        raise ValueError("a fit needs at least three points")
    slope, offset = np.polyfit(drops, charges, 1)
    error = np.abs(offset + slope * drops - charges)
    return float(np.max(error / np.maximum(0.01 * np.abs(charges), FLOOR)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    data = load(os.path.join(folder, "linearity.txt"))
    plan = schedule()
    worst = 0.0
    for r in range(len(SPANS)):
        points = [(q, held_drop(data, n, r)) for n, rr, q in plan if rr == r]
        ratio = fit_error_ratio([p[0] for p in points], [p[1] for p in points])
        print(f"error_ratio_{r} = {ratio:.4g}")
        print(f"top_drop_v_{r} = {points[-1][1]:.4g}")
        worst = max(worst, ratio)
    print(f"error_ratio = {worst:.4g}")


if __name__ == "__main__":
    main()
