import os
import sys

import numpy as np

PERIOD = 100e-9
# the flash fires 50 ns into the digitize period, two periods after the slice starts
SAMPLE_OFFSET = 249e-9
RANGES = 5
POINTS = 5
FIRST_SLICE = 2
# slices of each range in order, as (point, pulse length): its five charges, then its top
# charge as the 50 ns pulse that the short ones are held against, 10 ns, 50 ns and 20 ns,
# so that each of the three follows a 50 ns top pulse, and one more 50 ns top pulse
# before the next range
BLOCK = [(0, 50e-9), (1, 50e-9), (2, 50e-9), (3, 50e-9), (4, 50e-9),
         (4, 50e-9), (4, 10e-9), (4, 50e-9), (4, 20e-9), (4, 50e-9)]
SHORT = [10e-9, 20e-9]
REFERENCE_INDEX = 5
# share of the input that reaches each range; the booster's two diode units take the rest
SHARES = [8 / 18, 4 / 18, 2 / 18, 1 / 18, 1 / 18]
FLOOR = 15e-15


def schedule():
    """(slice, range, point, pulse length) of every pulse; slice n integrates on CapID n mod 4."""
    plan = []
    for r in range(RANGES):
        block = BLOCK if r < RANGES - 1 else BLOCK[:-1]
        for j, (point, length) in enumerate(block):
            plan.append((FIRST_SLICE + len(BLOCK) * r + j, r, point, length))
    return plan


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    expected = ["time", "v(vdd)"] + [f"v(cap{r}{c})" for r in range(RANGES) for c in range(4)]
    if names != expected:
        raise ValueError(f"{path}: unexpected columns")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled record")
    return data


def load_charges(path):
    """Five charges a range, as the deck placed them at its corner."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if names != ["range"] + [f"charge{j}" for j in range(POINTS)]:
        raise ValueError(f"{path}: unexpected columns")
    if len(rows) != RANGES or any(len(row) != POINTS + 1 for row in rows):
        raise ValueError(f"{path}: expected {RANGES} rows of {POINTS} charges")
    charges = np.array([[float(value) for value in row[1:]] for row in rows])
    if [int(row[0]) for row in rows] != list(range(RANGES)):
        raise ValueError(f"{path}: ranges out of order")
    if not np.all(np.isfinite(charges)) or np.any(charges <= 0) or np.any(np.diff(charges, axis=1) <= 0):
        raise ValueError(f"{path}: charges must be positive and rising")
    return charges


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


def gain(charges, drops):
    """Held drop per unit input charge, the slope of the least-squares line."""
    slope = float(np.polyfit(np.asarray(charges, dtype=float), np.asarray(drops, dtype=float), 1)[0])
    if slope <= 0:
        raise ValueError("range shows no gain")
    return slope


def theft(reference_drop, drop, range_gain, share):
    """Charge at the range's own capacitor missing from a pulse against the 50 ns reference; negative if it gained."""
    return share * (reference_drop - drop) / range_gain


def check_window(drops, supply, r):
    # range 4 runs up to the specified full scale, and a range 4 that cannot hold it must
    # fail the fit rather than stop the run
    low, high = supply / 6, supply / 3
    if r == RANGES - 1:
        high = float("inf")
    outside = [f"{d:.4f}" for d in drops if not low <= d <= high]
    if outside:
        raise ValueError(f"range {r}: held drops {', '.join(outside)} V lie outside the window {low:.3f} to {supply / 3:.3f} V")


def figures(data, charges):
    supply = float(np.mean(data[:, 1]))
    drops = {(n, r): held_drop(data, n, r) for n, r, _, _ in schedule()}
    result = {}
    worst_ratio = 0.0
    worst_theft = 0.0
    for r in range(RANGES):
        block = [n for n, rr, _, _ in schedule() if rr == r]
        points = np.array([drops[(n, r)] for n in block[:POINTS]])
        check_window(points, supply, r)
        ratio = fit_error_ratio(charges[r], points)
        range_gain = gain(charges[r], points)
        result[f"error_ratio_{r}"] = ratio
        result[f"top_drop_v_{r}"] = points[-1]
        result[f"bottom_drop_v_{r}"] = points[0]
        result[f"top_charge_pc_{r}"] = charges[r][-1] * 1e12
        result[f"gain_v_per_pc_{r}"] = range_gain * 1e-12
        worst_ratio = max(worst_ratio, ratio)

        # the top charge at 50 ns after a smaller charge, against the same after itself
        reference = drops[(block[REFERENCE_INDEX], r)]
        result[f"top_repeat_fc_{r}"] = theft(reference, points[-1], range_gain, SHARES[r]) * 1e15
        for j, (_, length) in enumerate(BLOCK):
            if length in SHORT:
                taken = theft(reference, drops[(block[j], r)], range_gain, SHARES[r])
                result[f"theft_fc_{r}_{length * 1e9:.0f}ns"] = taken * 1e15
                worst_theft = max(worst_theft, abs(taken))
    result["error_ratio"] = worst_ratio
    result["theft_fc"] = worst_theft * 1e15
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    charges = load_charges(os.path.join(folder, "linearity_charges.txt"))
    data = load(os.path.join(folder, "linearity.txt"))
    for name, value in figures(data, charges).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
