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
    """Slices with no pulse in them or in the slice before, at the start and at the end."""
    last = pulse_slices()[-1] + CYCLE
    return list(range(FIRST_PULSE)), list(range(last, last + TAIL))


def held_drop(data, slice_index):
    time = slice_index * PERIOD + READ_OFFSET
    if time < data[0, 0] or time > data[-1, 0]:
        raise ValueError(f"record does not hold slice {slice_index}")
    column = 2 + slice_index % 4
    return float(np.interp(time, data[:, 0], data[:, 1]) - np.interp(time, data[:, 0], data[:, column]))


def pedestal_model(data):
    """Per CapID, a straight line in time through the mean pedestals of the first and last empty slices."""
    first, last = empty_slices()
    model = {}
    drift = 0.0
    for capid in range(4):
        early = [s for s in first if s % 4 == capid]
        late = [s for s in last if s % 4 == capid]
        if not early or not late:
            raise ValueError(f"no empty slice on CapID {capid}")
        t0, t1 = np.mean(early), np.mean(late)
        v0 = np.mean([held_drop(data, s) for s in early])
        v1 = np.mean([held_drop(data, s) for s in late])
        model[capid] = (t0, v0, t1, v1)
        drift = max(drift, abs(v1 - v0))
    return model, drift


def pedestal(model, slice_index):
    t0, v0, t1, v1 = model[slice_index % 4]
    return v0 + (v1 - v0) * (slice_index - t0) / (t1 - t0)


def carry_figures(data):
    model, drift = pedestal_model(data)
    pulses = pulse_slices()

    # range 0 gain from the smallest pulses, each against its own CapID's pedestal
    signal = np.array([held_drop(data, s) - pedestal(model, s) for s in pulses[:GAIN_CHARGES]])
    charges = np.array(CHARGES[:GAIN_CHARGES])
    gain = float(np.dot(signal, charges) / np.dot(charges, charges))
    if gain <= 0:
        raise ValueError("range 0 shows no gain")

    figures = {"gain_v_per_pc": gain * 1e-12, "pedestal_drift_mv": drift * 1e3}
    worst_ratio = -1.0
    worst_charge = 0.0
    for charge, start in zip(CHARGES, pulses):
        carry = (held_drop(data, start + 1) - pedestal(model, start + 1)) / gain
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
