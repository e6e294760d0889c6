import os
import sys

import numpy as np

PERIOD = 100e-9
# the flash fires 50 ns into the digitize period, two periods after the slice starts
READ_OFFSET = 249e-9
CHARGES = [0.05e-12, 0.1e-12, 0.2e-12, 0.3e-12, 0.4e-12, 0.5e-12, 0.6e-12, 0.7e-12,
           0.8e-12, 1.0e-12, 1.2e-12, 1.5e-12, 2.0e-12, 4.0e-12, 9.0e-12]
FIRST_PULSE = 4
CYCLE = 3
TAIL = 4
GAIN_CHARGES = 3
FRACTION = 0.015
FLOOR = 7e-15
COLUMNS = ["v(vdd)", "v(cap00)", "v(cap01)", "v(cap02)", "v(cap03)"]


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:len(COLUMNS) + 1] != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled record")
    return data


def pulse_slices():
    return [FIRST_PULSE + CYCLE * j for j in range(len(CHARGES))]


def empty_slices():
    """Slices with no pulse in them or in the slice before: the first and last ones, and the third of each cycle."""
    last = pulse_slices()[-1] + CYCLE
    return list(range(FIRST_PULSE)) + [s + 2 for s in pulse_slices()] + list(range(last, last + TAIL))


def held_drop(data, slice_index):
    time = slice_index * PERIOD + READ_OFFSET
    if time < data[0, 0] or time > data[-1, 0]:
        raise ValueError(f"record does not hold slice {slice_index}")
    column = 2 + slice_index % 4
    return float(np.interp(time, data[:, 0], data[:, 1]) - np.interp(time, data[:, 0], data[:, column]))


def pedestal(data, slice_index):
    """Held drop of the slice's own CapID with no signal, interpolated between the nearest empty slices."""
    same = [s for s in empty_slices() if s % 4 == slice_index % 4]
    before = [s for s in same if s < slice_index]
    after = [s for s in same if s > slice_index]
    if not before or not after:
        raise ValueError(f"no empty slice on CapID {slice_index % 4} around slice {slice_index}")
    s0, s1 = before[-1], after[0]
    v0, v1 = held_drop(data, s0), held_drop(data, s1)
    return v0 + (v1 - v0) * (slice_index - s0) / (s1 - s0)


def carry_figures(data):
    pulses = pulse_slices()
    empty = [held_drop(data, s) for s in empty_slices()]

    # range 0 gain from the smallest pulses, each against its own CapID's pedestal
    signal = np.array([held_drop(data, s) - pedestal(data, s) for s in pulses[:GAIN_CHARGES]])
    charges = np.array(CHARGES[:GAIN_CHARGES])
    gain = float(np.dot(signal, charges) / np.dot(charges, charges))
    if gain <= 0:
        raise ValueError("range 0 shows no gain")

    figures = {"gain_v_per_pc": gain * 1e-12, "pedestal_span_mv": (max(empty) - min(empty)) * 1e3}
    worst_ratio = -1.0
    worst_charge = 0.0
    for charge, start in zip(CHARGES, pulses):
        carry = (held_drop(data, start + 1) - pedestal(data, start + 1)) / gain
        figures[f"carry_pct_q{charge * 1e15:.0f}"] = carry / charge * 100
        ratio = abs(carry) / max(FRACTION * charge, FLOOR)
        if ratio > worst_ratio:
            worst_ratio, worst_charge = ratio, charge
    figures["carry_ratio"] = worst_ratio
    figures["worst_charge_pc"] = worst_charge * 1e12
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    figures = carry_figures(load(os.path.join(folder, "carry_sweep.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
