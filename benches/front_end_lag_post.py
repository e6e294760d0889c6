"""Lag from the line to the range capacitors, shape of the first nanoseconds, and the slice after 9 pC.

Every pulse sits on CapID 0, and each capacitor's signal is its drop less the drop of
the empty slice on the same CapID among slices 0 to 3, at the same time in the slice.
The lag is the delay between centroids: of the current through the line resistor (the
pin) or of the source, and of the signal current into the range's capacitor.
"""

import os
import sys

import numpy as np

PERIOD = 100e-9
LINE_RESISTANCE = 50.0
LINE_CAPACITANCE = 10e-12
# pulses start 2.5 ns after the clock edge, with 1 ns ramps
PULSE_START = 2.5e-9
RAMP = 1e-9
# the slice's capacitor is read just before the clock edge, ahead of the sensing switch
SLICE_END = 99e-9
EMPTY = 4
# name: slice, charge, width, range whose capacitor is read
PULSES = {
    "short": (4, 0.3e-12, 10e-9, 0),
    "long": (8, 0.5e-12, 50e-9, 0),
    "small": (12, 0.2e-12, 50e-9, 0),
    "medium": (16, 2e-12, 50e-9, 2),
    "large": (20, 9e-12, 50e-9, 4),
}
SHAPE_PULSES = ["short", "long"]
SHAPE_TIMES = [2e-9, 3e-9, 5e-9, 8e-9]
LAG_PULSES = ["short", "small", "medium", "large"]
SETTLED = 0.99
GAIN_PULSE = "small"
RECOVERY_PULSE = "large"
COLUMNS = ["v(vdd)", "v(line)", "v(in)", "v(xcore.vg)", "v(xcore.vcas)", "v(xbias.mirror)", "v(out0)",
           "v(cap00)", "v(cap01)", "v(cap20)", "v(cap21)", "v(cap40)", "v(cap41)"]
STEPS = 4001


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:] != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled record")
    last = max(s for s, _, _, _ in PULSES.values()) + 2
    if data[0, 0] > 0 or data[-1, 0] < last * PERIOD:
        raise ValueError(f"{path}: record does not cover slices 0 to {last - 1}")
    return data


def value(data, name, time):
    return np.interp(time, data[:, 0], data[:, 1 + COLUMNS.index(name)])


def baseline_shift(slice_index):
    """Time from an empty slice of the same CapID among the first four to this slice."""
    return (slice_index - slice_index % 4) * PERIOD


def signal(data, range_index, slice_index, time):
    """Drop of the slice's capacitor on range_index less the empty slice's, at the same point in the slice."""
    capid = slice_index % 4
    name = f"v(cap{range_index}{capid})"
    if name not in COLUMNS:
        raise ValueError(f"{name} is not recorded")
    shift = baseline_shift(slice_index)
    drop = value(data, "v(vdd)", time) - value(data, name, time)
    empty = value(data, "v(vdd)", time - shift) - value(data, name, time - shift)
    return drop - empty


def difference(data, name, slice_index, time):
    shift = baseline_shift(slice_index)
    return value(data, name, time) - value(data, name, time - shift)


def pin_current(data, slice_index, time):
    """Current out of the pin into the line, less the empty slice's."""
    return (difference(data, "v(in)", slice_index, time) - difference(data, "v(line)", slice_index, time)) / LINE_RESISTANCE


def capacitor_centroid(data, range_index, slice_index):
    """Centroid of the signal current into the capacitor, from the integral of its signal drop."""
    start = slice_index * PERIOD
    end = start + SLICE_END
    time = np.linspace(start, end, STEPS)
    drop = signal(data, range_index, slice_index, time)
    if drop[-1] <= 0:
        raise ValueError(f"range {range_index} holds no signal in slice {slice_index}")
    return end - np.trapezoid(drop, time) / drop[-1]


def pin_centroid(data, slice_index):
    start = slice_index * PERIOD
    time = np.linspace(start, start + SLICE_END, STEPS)
    current = pin_current(data, slice_index, time)
    charge = np.trapezoid(current, time)
    if charge <= 0:
        raise ValueError(f"no charge leaves the pin in slice {slice_index}")
    return np.trapezoid(current * time, time) / charge


def source_centroid(slice_index, width):
    return slice_index * PERIOD + PULSE_START + (width + RAMP) / 2


def lag_figures(data):
    figures = {}
    for name in LAG_PULSES:
        slice_index, _, width, range_index = PULSES[name]
        capacitor = capacitor_centroid(data, range_index, slice_index)
        figures[f"pin_lag_{name}_ns"] = (capacitor - pin_centroid(data, slice_index)) * 1e9
        figures[f"source_lag_{name}_ns"] = (capacitor - source_centroid(slice_index, width)) * 1e9
    return figures


def settle_figures(data):
    """Time from the end of each pulse until the capacitor holds, for good, SETTLED of the slice's final signal."""
    figures = {}
    for name in LAG_PULSES:
        slice_index, _, width, range_index = PULSES[name]
        start = slice_index * PERIOD
        time = np.linspace(start, start + SLICE_END, STEPS)
        drop = signal(data, range_index, slice_index, time)
        if drop[-1] <= 0:
            raise ValueError(f"range {range_index} holds no signal in slice {slice_index}")
        short = np.nonzero(drop < SETTLED * drop[-1])[0]
        settled = time[short[-1] + 1] if len(short) else start
        figures[f"settle_{name}_ns"] = (settled - (start + PULSE_START + width + RAMP)) * 1e9
    return figures


def shape_figures(data):
    """Share of the slice's final signal on the capacitor at each time after the pulse starts, in %."""
    figures = {}
    for name in SHAPE_PULSES:
        slice_index, _, _, range_index = PULSES[name]
        start = slice_index * PERIOD
        final = signal(data, range_index, slice_index, start + SLICE_END)
        if final <= 0:
            raise ValueError(f"range {range_index} holds no signal in slice {slice_index}")
        for delay in SHAPE_TIMES:
            share = signal(data, range_index, slice_index, start + PULSE_START + delay) / final
            figures[f"shape_{name}_{delay * 1e9:.0f}ns_pct"] = share * 100
    return figures


def recovery_figures(data):
    """The slice after 9 pC on range 0 and on range 4, and the input nodes at its start.

    Range 0 is overloaded by the pulse and adds its output's step at the handover, while
    range 4 stays inside its window, so its reading holds the input side alone. Range 4's
    gain is taken from the pulse itself.
    """
    gain_slice, gain_charge, _, _ = PULSES[GAIN_PULSE]
    gain = signal(data, 0, gain_slice, gain_slice * PERIOD + SLICE_END) / gain_charge
    if gain <= 0:
        raise ValueError("range 0 shows no gain")
    slice_index, charge, _, range_index = PULSES[RECOVERY_PULSE]
    gain_top = signal(data, range_index, slice_index, slice_index * PERIOD + SLICE_END) / charge
    if gain_top <= 0:
        raise ValueError(f"range {range_index} shows no gain")
    after = slice_index + 1
    start = after * PERIOD
    read = signal(data, 0, after, start + SLICE_END) / gain
    read_top = signal(data, range_index, after, start + SLICE_END) / gain_top
    figures = {
        "gain_v_per_pc": gain * 1e-12,
        "after_large_fc": read * 1e15,
        "after_large_pct": read / charge * 100,
        f"after_large_range{range_index}_pct": read_top / charge * 100,
        "line_held_fc": LINE_CAPACITANCE * difference(data, "v(line)", after, start) * 1e15,
    }
    for name, column in (("in", "v(in)"), ("vg", "v(xcore.vg)"), ("vcas", "v(xcore.vcas)"),
                         ("mirror", "v(xbias.mirror)")):
        figures[f"after_large_{name}_mv"] = difference(data, column, after, start) * 1e3
    return figures


def lag_post(data):
    figures = shape_figures(data)
    figures.update(lag_figures(data))
    figures.update(settle_figures(data))
    figures.update(recovery_figures(data))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    figures = lag_post(load(os.path.join(folder, "front_end_lag.txt")))
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    main()
