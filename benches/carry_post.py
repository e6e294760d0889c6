import os
import sys

import numpy as np

PERIOD = 100e-9
# the flash fires 50 ns into the digitize period, two periods after the slice starts
READ_OFFSET = 249e-9
PULSE_CHARGE = 2e-12
# small pulses that set range 0's gain, the 2 pC pulse, and the empty slices around them
GAIN_PULSES = [(4, 0.1e-12), (7, 0.2e-12)]
PULSE_SLICE = 10
EMPTY_SLICES = [0, 1, 2, 3, 12, 13, 14, 15]
# range 0 takes 8 of 18 shares of the input
RANGE_SHARE = 8 / 18
# out0 around the handover into the carry slice, which lags the clock edge by about 2.5 ns
BEFORE_HANDOVER = 1e-9
AFTER_HANDOVER = 20e-9
COLUMNS = ["v(vdd)", "v(cap00)", "v(cap01)", "v(cap02)", "v(cap03)", "v(out0)"]


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:] != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled record")
    return data


def sample(data, column, time):
    if time < data[0, 0] or time > data[-1, 0]:
        raise ValueError(f"record does not reach {time:g} s")
    return float(np.interp(time, data[:, 0], data[:, column]))


def held_drop(data, slice_index):
    time = slice_index * PERIOD + READ_OFFSET
    return sample(data, 1, time) - sample(data, 2 + slice_index % 4, time)


def pedestal(data, slice_index):
    """Held drop of the slice's own CapID with no signal, interpolated between the empty slices before and after."""
    same = [s for s in EMPTY_SLICES if s % 4 == slice_index % 4]
    before = [s for s in same if s < slice_index]
    after = [s for s in same if s > slice_index]
    if not before or not after:
        raise ValueError(f"no empty slice on CapID {slice_index % 4} around slice {slice_index}")
    s0, s1 = before[-1], after[0]
    v0, v1 = held_drop(data, s0), held_drop(data, s1)
    return v0 + (v1 - v0) * (slice_index - s0) / (s1 - s0)


def carry_figures(data):
    signal = np.array([held_drop(data, s) - pedestal(data, s) for s, _ in GAIN_PULSES])
    charges = np.array([q for _, q in GAIN_PULSES])
    gain = float(np.dot(signal, charges) / np.dot(charges, charges))
    if gain <= 0:
        raise ValueError("range 0 shows no gain")

    carry_slice = PULSE_SLICE + 1
    reference = pedestal(data, carry_slice)
    carry = (held_drop(data, carry_slice) - reference) / gain

    start = carry_slice * PERIOD
    step = sample(data, 6, start + AFTER_HANDOVER) - sample(data, 6, start + BEFORE_HANDOVER)
    # everything read in the next slice is charged to the out0 step, so this bounds the parasitic
    parasitic = carry * RANGE_SHARE / step if step > 0.01 else float("nan")
    return {
        "carry_pct": abs(carry) / PULSE_CHARGE * 100,
        "carry_fc": carry * 1e15,
        "gain_v_per_pc": gain * 1e-12,
        "reference_drop_v": reference,
        "out0_step_v": step,
        "out0_parasitic_ff": parasitic * 1e15,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    figures = carry_figures(load(os.path.join(folder, "carry.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
