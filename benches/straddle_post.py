import os
import sys

import numpy as np

PERIOD = 100e-9
# the flash fires 50 ns into the digitize period, two periods after the slice starts
READ_OFFSET = 249e-9
RANGE = 2
# aligned pulses that set range 2's gain, then the pulse centred on the boundary after FIRST_HALF
ALIGNED = [(4, 1.0e-12), (7, 2.0e-12)]
FIRST_HALF = 10
STRADDLE_CHARGE = 2.0e-12
EMPTY_BEFORE = 4
EMPTY_AFTER = (13, 17)
COLUMNS = ["v(vdd)"] + [f"v(cap{RANGE}{c})" for c in range(4)]


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:] != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled record")
    return data


def held_drop(data, slice_index):
    time = slice_index * PERIOD + READ_OFFSET
    if time < data[0, 0] or time > data[-1, 0]:
        raise ValueError(f"record does not hold slice {slice_index}")
    column = 2 + slice_index % 4
    return float(np.interp(time, data[:, 0], data[:, 1]) - np.interp(time, data[:, 0], data[:, column]))


def supply(data):
    return float(np.mean(data[:, 1]))


def pedestals(data):
    """Mean held drop of each CapID over the empty slices before and after the pulses."""
    empty = list(range(EMPTY_BEFORE)) + list(range(*EMPTY_AFTER))
    result = {}
    for capid in range(4):
        slices = [s for s in empty if s % 4 == capid]
        if not slices:
            raise ValueError(f"no empty slice on CapID {capid}")
        result[capid] = float(np.mean([held_drop(data, s) for s in slices]))
    return result


def straddle_figures(data):
    pedestal = pedestals(data)

    def signal(slice_index):
        return held_drop(data, slice_index) - pedestal[slice_index % 4]

    drops = np.array([signal(s) for s, _ in ALIGNED])
    charges = np.array([q for _, q in ALIGNED])
    gain = float(np.dot(drops, charges) / np.dot(charges, charges))
    if gain <= 0:
        raise ValueError(f"range {RANGE} shows no gain")

    first = signal(FIRST_HALF) / gain
    second = signal(FIRST_HALF + 1) / gain
    # a bin is a sixteenth of the window, which spans a sixth of vdd
    bin_charge = supply(data) / 6 / 16 / gain
    limit = bin_charge / 2 + 0.01 * STRADDLE_CHARGE
    error = first + second - STRADDLE_CHARGE
    return {
        "first_pc": first * 1e12,
        "second_pc": second * 1e12,
        "error_fc": error * 1e15,
        "bin_fc": bin_charge * 1e15,
        "gain_v_per_pc": gain * 1e-12,
        "error_ratio": abs(error) / limit,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    figures = straddle_figures(load(os.path.join(folder, "straddle.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
