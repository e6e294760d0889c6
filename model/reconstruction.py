"""Calibration of the model's codes with two charges per range and CapID, and the reconstruction sweep."""

import os
import re
import resource
import subprocess
import sys

import numpy as np

RANGES = 5
CAPIDS = 4
LOW_MANTISSA = 4
HIGH_MANTISSA = 14
SWEEP_LOW = 20e-15
SWEEP_HIGH = 9e-12
SWEEP_STEP = 0.02

TRANSITION = re.compile(r"^transition (\d) (\d) (\d+) (\S+) (\d) (\d+) (\d) (\d+)$")
SLICE = re.compile(r"^slice (\d+) (\S+) (\d) (\d) (\d+) ([01])$")


class InputError(Exception):
    pass


def sweep_charges():
    """Geometric steps from SWEEP_LOW to SWEEP_HIGH, none wider than SWEEP_STEP."""
    count = int(np.ceil(np.log(SWEEP_HIGH / SWEEP_LOW) / np.log(1 + SWEEP_STEP))) + 1
    return list(np.geomspace(SWEEP_LOW, SWEEP_HIGH, count))


def sweep_slices(charges):
    """Each pulse between empty slices; a period of three slices turns the pulses over every CapID."""
    slices = []
    for charge in charges:
        slices += [0.0, charge, 0.0]
    return slices


def parse_run(text):
    transitions = {}
    slices = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("transition"):
            match = TRANSITION.match(line)
            if not match:
                raise InputError("unparsed line: %s" % line)
            fields = match.groups()
            key = tuple(int(field) for field in fields[:3])
            try:
                charge = float(fields[3])
            except ValueError:
                raise InputError("unparsed charge: %s" % line)
            below = (int(fields[4]), int(fields[5]))
            above = (int(fields[6]), int(fields[7]))
            if key in transitions:
                raise InputError("transition given twice: %s" % line)
            transitions[key] = (charge, below, above)
        elif line.startswith("slice"):
            match = SLICE.match(line)
            if not match:
                raise InputError("unparsed line: %s" % line)
            fields = match.groups()
            try:
                charge = float(fields[1])
            except ValueError:
                raise InputError("unparsed charge: %s" % line)
            slices.append({"index": int(fields[0]), "charge": charge, "capid": int(fields[2]),
                           "exponent": int(fields[3]), "mantissa": int(fields[4]),
                           "valid": fields[5] == "1"})
        elif "FATAL" in line or "ERROR" in line:
            raise InputError("the model run failed: %s" % line)
    if [s["index"] for s in slices] != list(range(len(slices))):
        raise InputError("slices missing or out of order")
    return transitions, slices


def calibrate(transitions):
    """Gain (codes per coulomb) and pedestal (codes) of every range and CapID.

    The code reaches mantissa m at the charge where pedestal + gain * charge = m.
    """
    constants = {}
    for r in range(RANGES):
        for c in range(CAPIDS):
            points = []
            for m in (LOW_MANTISSA, HIGH_MANTISSA):
                if (r, c, m) not in transitions:
                    raise InputError("no transition into mantissa %d of range %d, CapID %d" % (m, r, c))
                charge, below, above = transitions[(r, c, m)]
                if below != (r, m - 1) or above != (r, m):
                    raise InputError("range %d, CapID %d: the transition into mantissa %d lies between "
                                     "codes %s and %s" % (r, c, m, below, above))
                points.append((charge, m))
            (low_charge, low_code), (high_charge, high_code) = points
            if not high_charge > low_charge > 0:
                raise InputError("range %d, CapID %d: transitions out of order" % (r, c))
            gain = (high_code - low_code) / (high_charge - low_charge)
            constants[(r, c)] = (gain, low_code - gain * low_charge)
    return constants


def top_codes(transitions):
    """Centre and width of the top code of ranges 0 to 3 and every CapID, where it occurs.

    The range comparator, not the ladder, ends the top code, so its width comes from
    the charge at which it starts and the charge at which the next range takes over.
    """
    centres = {}
    for r in range(RANGES - 1):
        for c in range(CAPIDS):
            if (r, c, 15) not in transitions or (r + 1, c, 0) not in transitions:
                raise InputError("range %d, CapID %d: no top-code or hand-over transition" % (r, c))
            start, below, above = transitions[(r, c, 15)]
            handover, before, after = transitions[(r + 1, c, 0)]
            if below != (r, 14) or above != (r, 15) or before != (r, 15):
                continue
            if after[0] != r + 1 or not handover > start:
                raise InputError("range %d, CapID %d: hand-over at %g C after the top code at %g C"
                                 % (r, c, handover, start))
            centres[(r, c)] = ((start + handover) / 2, handover - start)
    return centres


def bin_charge(constants, exponent, capid):
    return 1 / constants[(exponent, capid)][0]


def reconstruct(constants, capid, exponent, mantissa, tops=None):
    """Charge at the centre of the code's bin."""
    if mantissa == 15 and exponent < RANGES - 1 and tops is not None:
        if (exponent, capid) not in tops:
            raise InputError("range %d, CapID %d: top code read but never calibrated" % (exponent, capid))
        return tops[(exponent, capid)][0]
    gain, pedestal = constants[(exponent, capid)]
    return (mantissa + 0.5 - pedestal) / gain


def error_ratio(constants, pulse, tops=None, own_bin=True):
    """Error over half the bin plus 1 % of the charge, or over one range 0 bin.

    The bin is the code's own: the top code of ranges 0 to 3 ends at the range
    comparator's trip and is as wide as its calibration finds it. With own_bin false
    every code counts the ladder's step.
    """
    exponent, capid, charge = pulse["exponent"], pulse["capid"], pulse["charge"]
    error = reconstruct(constants, capid, exponent, pulse["mantissa"], tops) - charge
    width = bin_charge(constants, exponent, capid)
    if own_bin and tops is not None and pulse["mantissa"] == 15 and (exponent, capid) in tops:
        width = tops[(exponent, capid)][1]
    allowed = max(width / 2 + 0.01 * charge, bin_charge(constants, 0, capid))
    return abs(error) / allowed


def worst_pulse(constants, slices, tops=None, own_bin=True):
    """Worst error ratio over the pulses, with its pulse."""
    worst = None
    for pulse in slices:
        if pulse["charge"] == 0:
            continue
        if not pulse["valid"] or pulse["exponent"] >= RANGES:
            raise InputError("slice %d has no valid code" % pulse["index"])
        ratio = error_ratio(constants, pulse, tops, own_bin)
        if worst is None or ratio > worst[0]:
            worst = (ratio, pulse)
    if worst is None:
        raise InputError("no pulse in the sweep")
    return worst


def write_sweep(path, constants, slices, tops=None):
    """Every pulse of the sweep with its code, reconstructed charge and error ratio."""
    with open(path, "w") as handle:
        handle.write("charge capid exponent mantissa reconstructed error_ratio\n")
        for pulse in slices:
            if pulse["charge"] == 0:
                continue
            handle.write("%.6e %d %d %d %.6e %.5f\n" % (
                pulse["charge"], pulse["capid"], pulse["exponent"], pulse["mantissa"],
                reconstruct(constants, pulse["capid"], pulse["exponent"], pulse["mantissa"], tops),
                error_ratio(constants, pulse, tops)))


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: reconstruction.py PARAMETERS MODEL_RUN [FOLDER]", file=sys.stderr)
        return 2
    parameters, program = argv[1], argv[2]
    folder = argv[3] if len(argv) == 4 else os.path.dirname(program)
    charges_path = os.path.join(folder, "sweep_charges.txt")
    try:
        if not os.path.isfile(parameters):
            raise InputError("missing %s" % parameters)
        with open(charges_path, "w") as handle:
            handle.write("".join("%.9e\n" % charge for charge in sweep_slices(sweep_charges())))
        start_usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        run = subprocess.run(["vvp", "-n", program, "+parameters=" + parameters, "+calibrate",
                              "+charges=" + charges_path], capture_output=True, text=True, timeout=600)
        if run.returncode != 0:
            raise InputError("the model run failed: %s" % (run.stderr or run.stdout).strip()[-400:])
        transitions, slices = parse_run(run.stdout)
        constants = calibrate(transitions)
        tops = top_codes(transitions)
        ratio, pulse = worst_pulse(constants, slices, tops)
        ladder_ratio, ladder_pulse = worst_pulse(constants, slices, tops, own_bin=False)
        write_sweep(os.path.join(folder, "sweep.txt"), constants, slices, tops)
    except (InputError, OSError, subprocess.TimeoutExpired) as error:
        print("reconstruction: %s" % error, file=sys.stderr)
        return 1

    print("range  capid  gain (codes/pC)  pedestal (codes)  bin (fC)")
    for (r, c), (gain, pedestal) in sorted(constants.items()):
        print("%5d  %5d  %15.4f  %16.4f  %8.2f" % (r, c, gain * 1e-12, pedestal, 1e15 / gain))
    print("worst pulse: %.2f fC on range %d, CapID %d, code %d, reconstructed %.2f fC" % (
        pulse["charge"] * 1e15, pulse["exponent"], pulse["capid"], pulse["mantissa"],
        reconstruct(constants, pulse["capid"], pulse["exponent"], pulse["mantissa"], tops) * 1e15))
    # the model bench calls this after its own simulations, so only this run's share counts
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("run_cpu_s = %.3f" % (usage.ru_utime + usage.ru_stime - start_usage.ru_utime - start_usage.ru_stime))
    for (r, c), (centre, width) in sorted(tops.items()):
        print("top code of range %d, CapID %d: centre %.2f fC, width %.2f fC, %.2f ladder steps" % (
            r, c, centre * 1e15, width * 1e15, width / bin_charge(constants, r, c)))
    print("recon_ratio_ladder_bin = %.6g" % ladder_ratio)
    print("recon_ratio = %.6g" % ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
