"""Carry of aligned pulses into the next slice, and a pulse that straddles two slices.

The carry row reads the 2 pC pulse on range 0's held drops, and the carry sweep row the
worst of all charges against max(1.5 % of the charge, 7 fC). The straddle row reads a
2 pC pulse centred on a slice boundary on range 2, both slices together, against half a
bin plus 1 % of its charge.
"""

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
# the carry row's pulse
PULSE_CHARGE = 2e-12
# range 0 takes 8 of 18 shares of the input
RANGE_SHARE = 8 / 18
# out0 around the handover into the carry slice, which lags the clock edge by about 2.5 ns
BEFORE_HANDOVER = 1e-9
AFTER_HANDOVER = 20e-9
# the straddling pulse, centred on the handover into the slice after STRADDLE_FIRST, and
# the empty slices after the slice that it carries into; range 2's gain comes from the
# sweep's aligned 1 and 2 pC
STRADDLE_RANGE = 2
STRADDLE_FIRST = 53
STRADDLE_CHARGE = 2e-12
STRADDLE_EMPTY = [56, 57, 58, 59]
STRADDLE_GAIN_CHARGES = [1.0e-12, 2.0e-12]
COLUMNS = (["v(vdd)", "v(cap00)", "v(cap01)", "v(cap02)", "v(cap03)", "v(out0)"]
           + [f"v(cap{STRADDLE_RANGE}{c})" for c in range(4)])
CAP_COLUMN = {0: 2, STRADDLE_RANGE: 7}
OUT0_COLUMN = 6


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:] != COLUMNS:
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
    return (list(range(FIRST_PULSE)) + [s + 2 for s in pulse_slices()] + list(range(last, last + TAIL))
            + STRADDLE_EMPTY)


def sample(data, column, time):
    if time < data[0, 0] or time > data[-1, 0]:
        raise ValueError(f"record does not reach {time:g} s")
    return float(np.interp(time, data[:, 0], data[:, column]))


def held_drop(data, slice_index, range_index=0):
    time = slice_index * PERIOD + READ_OFFSET
    return sample(data, 1, time) - sample(data, CAP_COLUMN[range_index] + slice_index % 4, time)


def pedestal(data, slice_index, range_index=0):
    """Held drop of the slice's own CapID with no signal, interpolated between the nearest empty slices."""
    same = [s for s in empty_slices() if s % 4 == slice_index % 4]
    before = [s for s in same if s < slice_index]
    after = [s for s in same if s > slice_index]
    if not before or not after:
        raise ValueError(f"no empty slice on CapID {slice_index % 4} around slice {slice_index}")
    s0, s1 = before[-1], after[0]
    v0, v1 = held_drop(data, s0, range_index), held_drop(data, s1, range_index)
    return v0 + (v1 - v0) * (slice_index - s0) / (s1 - s0)


def straddle_figures(data):
    """Charge of the straddling pulse read from both slices on range 2, against half a bin plus 1 %."""
    r = STRADDLE_RANGE

    def signal(slice_index):
        return held_drop(data, slice_index, r) - pedestal(data, slice_index, r)

    slices = [pulse_slices()[CHARGES.index(q)] for q in STRADDLE_GAIN_CHARGES]
    drops = np.array([signal(s) for s in slices])
    charges = np.array(STRADDLE_GAIN_CHARGES)
    gain = float(np.dot(drops, charges) / np.dot(charges, charges))
    if gain <= 0:
        raise ValueError(f"range {r} shows no gain")
    first = signal(STRADDLE_FIRST) / gain
    second = signal(STRADDLE_FIRST + 1) / gain
    # a bin is a sixteenth of the window, which spans a sixth of vdd
    supply = float(np.mean(data[:, 1]))
    bin_charge = supply / 6 / 16 / gain
    limit = bin_charge / 2 + 0.01 * STRADDLE_CHARGE
    error = first + second - STRADDLE_CHARGE
    return {
        "straddle_first_pc": first * 1e12,
        "straddle_second_pc": second * 1e12,
        "straddle_error_fc": error * 1e15,
        "straddle_bin_fc": bin_charge * 1e15,
        "straddle_gain_v_per_pc": gain * 1e-12,
        "straddle_ratio": abs(error) / limit,
    }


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
    carries = {}
    for charge, start in zip(CHARGES, pulses):
        carry = (held_drop(data, start + 1) - pedestal(data, start + 1)) / gain
        carries[charge] = carry
        figures[f"carry_pct_q{charge * 1e15:.0f}"] = carry / charge * 100
        ratio = abs(carry) / max(FRACTION * charge, FLOOR)
        if ratio > worst_ratio:
            worst_ratio, worst_charge = ratio, charge
    figures["carry_ratio"] = worst_ratio
    figures["worst_charge_pc"] = worst_charge * 1e12

    # the carry row: 2 pC, and the out0 step at its handover, to which everything read in
    # the next slice is charged, so that the parasitic is bounded
    carry = carries[PULSE_CHARGE]
    carry_slice = pulses[CHARGES.index(PULSE_CHARGE)] + 1
    start = carry_slice * PERIOD
    step = sample(data, OUT0_COLUMN, start + AFTER_HANDOVER) - sample(data, OUT0_COLUMN, start + BEFORE_HANDOVER)
    parasitic = carry * RANGE_SHARE / step if step > 0.01 else float("nan")
    figures["carry_pct"] = abs(carry) / PULSE_CHARGE * 100
    figures["carry_fc"] = carry * 1e15
    figures["reference_drop_v"] = pedestal(data, carry_slice)
    figures["out0_step_v"] = step
    figures["out0_parasitic_ff"] = parasitic * 1e15
    figures.update(straddle_figures(data))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    figures = carry_figures(load(os.path.join(folder, "carry.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
