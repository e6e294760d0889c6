"""Main-sequence figures of the channel bench, from the waveforms that it writes."""

import os
import sys

import numpy as np

PERIOD = 100e-9
# first edge of the main sequence, after the counted start-up of the bench's logic build
# (8 periods from the release of reset at 0.25 us; model/model_run.sv takes the same edge)
FIRST_EDGE = 0.7e-6
SAMPLE_DELAY = 50e-9
PIPELINE = 3

# charge of each slice of the main sequence
SEQUENCE = [
    0.0, 0.0, 0.0, 0.0,
    20e-15, 150e-15, 310e-15, 600e-15, 1.5e-12, 2e-12, 0.0,
    3.2e-12, 4.8e-12, 6e-12, 9e-12, 0.0,
]

# drawn capacitors, and the share of the input that each range takes; two unit-sized
# diodes from the unit gates to the input take the remaining 2 of 18 shares
CAPACITANCE = [0.60e-12, 0.60e-12, 0.60e-12, 0.60e-12, 1.20e-12]
SHARE = [8 / 18, 4 / 18, 2 / 18, 1 / 18, 1 / 18]

OUTPUTS = (["capid%d" % k for k in range(2)] + ["exponent%d" % k for k in range(3)]
           + ["mantissa%d" % k for k in range(4)] + ["valid"])


class InputError(Exception):
    pass


# each held capacitor shares with two sensing paths precharged to the window top, of
# 25 fF each, which pulls its drop towards the top by this fraction
SENSING = 50e-15


def sharing(exponent):
    return SENSING / (CAPACITANCE[exponent] + SENSING)


def seen(vdd, exponent, drop):
    """Drop as the flash reads it after the charge sharing of both sensing paths."""
    share = sharing(exponent)
    return (1 - share) * drop + share * vdd / 3


def pedestals(vdd):
    """Drop of each range with no signal, range 0 trimmed so that the flash sees the floor."""
    share = sharing(0)
    floor_drop = (vdd / 6 - share * vdd / 3) / (1 - share)
    quiescent = floor_drop * CAPACITANCE[0] / SHARE[0]
    return [quiescent * SHARE[r] / CAPACITANCE[r] for r in range(5)]


def bin_charge(vdd, exponent):
    """Input charge of one mantissa step in a range."""
    return (vdd / 6 / 16) * CAPACITANCE[exponent] / SHARE[exponent] / (1 - sharing(exponent))


def nominal_code(vdd, charge):
    floor, top = vdd / 6, vdd / 3
    lsb = floor / 16
    pedestal = pedestals(vdd)
    for r in range(5):
        drop = pedestal[r] + charge * SHARE[r] / CAPACITANCE[r]
        if drop <= top or r == 4:
            mantissa = int(np.floor((seen(vdd, r, drop) - floor) / lsb))
            return r, min(max(mantissa, 0), 15)
    raise AssertionError


def decode(vdd, exponent, mantissa):
    """Charge at the centre of a code's bin on the nominal transfer function."""
    floor, top = vdd / 6, vdd / 3
    lsb = floor / 16
    share = sharing(exponent)
    drop = (floor + (mantissa + 0.5) * lsb - share * top) / (1 - share)
    return (drop - pedestals(vdd)[exponent]) * CAPACITANCE[exponent] / SHARE[exponent]


def normal_name(name):
    name = name.lower().replace("xdut.", "")
    if name in ("vdd#branch", "i(vdd)"):
        return "i(vdd)"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_waves(path):
    if not os.path.isfile(path):
        raise InputError("missing %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time" or not rows:
        raise InputError("no header or no data in %s" % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise InputError("unparsed line in %s: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] != len(header):
        raise InputError("ragged table in %s" % path)
    names = [normal_name(name) for name in header]
    return {name: data[:, column] for column, name in enumerate(names)}


def sample(waves, name, time):
    if name not in waves:
        raise InputError("no column %s" % name)
    if time > waves["time"][-1] or time < waves["time"][0]:
        raise InputError("sample at %g s lies outside the run" % time)
    return float(np.interp(time, waves["time"], waves[name]))


def read_codes(waves, vdd, count):
    """Output word of each slice, sampled mid-period after the pipeline delay."""
    slices = []
    for k in range(count):
        time = FIRST_EDGE + (k + PIPELINE) * PERIOD + SAMPLE_DELAY
        bits = {}
        undecided = False
        for name in OUTPUTS:
            level = sample(waves, name, time)
            if 0.2 * vdd < level < 0.8 * vdd:
                undecided = True
            bits[name] = level > vdd / 2
        slices.append({
            "capid": bits["capid0"] + 2 * bits["capid1"],
            "exponent": sum(bits["exponent%d" % k] << k for k in range(3)),
            "mantissa": sum(bits["mantissa%d" % k] << k for k in range(4)),
            "valid": bits["valid"] and not undecided,
        })
    return slices


def code_errors(vdd, slices, charges):
    """Slices decoded more than two bins (of the coarser range) from their charge."""
    errors = 0
    for word, charge in zip(slices, charges):
        exponent = min(word["exponent"], 4)
        coarser = max(exponent, nominal_code(vdd, charge)[0])
        if abs(decode(vdd, exponent, word["mantissa"]) - charge) > 2 * bin_charge(vdd, coarser):
            errors += 1
    return errors


def function_errors(vdd, slices, charges):
    errors = 0
    for k, (word, charge) in enumerate(zip(slices, charges)):
        if word["capid"] != k % 4:
            errors += 1
        if not word["valid"] or word["exponent"] > 4:
            errors += 1
        if charge == 0 and word["exponent"] != 0:
            errors += 1
    decoded = [(charge, decode(vdd, min(word["exponent"], 4), word["mantissa"]))
               for word, charge in zip(slices, charges)]
    decoded.sort(key=lambda pair: pair[0])
    for (charge_low, low), (charge_high, high) in zip(decoded, decoded[1:]):
        if charge_high > charge_low and high < low:
            errors += 1
    return errors


def capid_spread_lsb(waves, vdd):
    """Greatest difference of the held range 0 drops of the four empty slices."""
    lsb = vdd / 6 / 16
    drops = []
    for capid in range(4):
        time = FIRST_EDGE + (capid + 1) * PERIOD + 45e-9
        drops.append(vdd - sample(waves, "cap0%d" % capid, time))
    return (max(drops) - min(drops)) / lsb


def power_mw(waves, vdd):
    time = waves["time"]
    if "i(vdd)" not in waves:
        raise InputError("no supply current")
    start = FIRST_EDGE
    stop = FIRST_EDGE + (len(SEQUENCE) + PIPELINE) * PERIOD
    if time[-1] < stop:
        raise InputError("the run ends before the sequence does")
    mask = (time >= start) & (time <= stop)
    current = -np.trapezoid(waves["i(vdd)"][mask], time[mask]) / (time[mask][-1] - time[mask][0])
    return vdd * current * 1e3


def measure(folder, vdd):
    """Slices and figures of the run in folder; prints the slice lines and the figures."""
    waves = read_waves(os.path.join(folder, "channel_waves.txt"))
    slices = read_codes(waves, vdd, len(SEQUENCE))
    figures = {
        "code_errors": code_errors(vdd, slices, SEQUENCE),
        "function_errors": function_errors(vdd, slices, SEQUENCE),
        "capid_spread_lsb": capid_spread_lsb(waves, vdd),
        "power_mw": power_mw(waves, vdd),
    }
    for k, (word, charge) in enumerate(zip(slices, SEQUENCE)):
        print("slice %d: %7.1f fC  capid %d  code (%d, %2d)  decoded %7.1f fC%s" % (
            k, charge * 1e15, word["capid"], word["exponent"], word["mantissa"],
            decode(vdd, min(word["exponent"], 4), word["mantissa"]) * 1e15,
            "" if word["valid"] else "  invalid"))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return slices, figures


def write_table(path, slices):
    """Slice table of the model run's format: index, capid, exponent, mantissa, valid."""
    with open(path, "w") as handle:
        for k, word in enumerate(slices):
            handle.write("%d %d %d %d %d\n" % (
                k, word["capid"], word["exponent"], word["mantissa"], int(word["valid"])))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("channel_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        measure(folder, vdd)
    except InputError as error:
        print("channel_post: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
