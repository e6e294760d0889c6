import os
import sys

import numpy as np

PERIOD = 100e-9
WINDOW_START = 2e-9
# empty slices on either side of the pulse, so that a linear drift of the bias cancels
EMPTY_SLICES = (0, 4)
PULSE_SLICE = 2
CAPACITANCE = [0.60e-12, 0.60e-12, 0.60e-12, 0.60e-12, 1.20e-12]


def load(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected a time column and five probe currents")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values are not finite")
    return data[:, 0], data[:, 1:]


def slice_charge(time, current, slice_index):
    start = slice_index * PERIOD + WINDOW_START
    stop = start + PERIOD
    if time[0] > start or time[-1] < stop:
        raise ValueError("record does not cover the slice")
    grid = np.linspace(start, stop, 2001)
    charge = []
    for column in current.T:
        charge.append(np.trapezoid(np.interp(grid, time, column), grid))
    return np.array(charge)


def split_errors(signal_charge):
    """Percent deviation from 2 of each adjacent-range ratio (Qk/Ck)/(Qk+1/Ck+1)."""
    drop = np.asarray(signal_charge) / np.asarray(CAPACITANCE)
    if np.any(drop <= 0):
        raise ValueError("a range took no signal charge")
    ratio = drop[:-1] / drop[1:]
    return np.abs(ratio / 2 - 1) * 100


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    time, current = load(os.path.join(folder, "split.txt"))
    # the probes measure current from the core into the bank, which is negative
    empty = np.mean([slice_charge(time, current, s) for s in EMPTY_SLICES], axis=0)
    signal = empty - slice_charge(time, current, PULSE_SLICE)
    errors = split_errors(signal)
    for k, error in enumerate(errors):
        print(f"error_pct_{k}{k + 1} = {error:.4g}")
    print(f"error_pct = {errors.max():.4g}")
    print(f"charge_pc = {signal.sum() * 1e12:.4g}")


if __name__ == "__main__":
    main()
