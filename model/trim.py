#!/usr/bin/env python3
"""Pedestal trim search: bisection over the five trim bits, one transient a code.

Usage: python3 model/trim.py FOLDER
"""

import argparse
import os
import subprocess
import sys

import parameters as blocks

BITS = 5
TOP_CODE = 2 ** BITS - 1
FIRST_TRIAL = 2 ** (BITS - 1)

# The pedestal takes about 3 us to follow a trim change (a time constant near 0.7 us at
# tt), so every code gets its own run from an operating point at that code. Each code
# is read early, on two slices, and scaled by the ratio of the late to the early read of
# the first code, because the reference, which no code touches, is still drifting then.
EARLY_SLICES = [8, 9]
LATE_SLICES = [20, 21]


def floor_drop(vdd):
    """Bottom of code 0 as the flash reads it."""
    return vdd / 6


def read_lines(slices, label):
    lines = []
    for k, s in enumerate(slices):
        time = s * blocks.PERIOD + blocks.READ_FLASH
        lines.append(f"meas tran {label}{k} find v(cap0{s % blocks.CAPIDS}) at={time * 1e9:.1f}n")
    mean = " + ".join(f"{label}{k}" for k in range(len(slices)))
    lines += [f"let {label}_pedestal = v(vdd)[0] - ({mean})/{len(slices)}", f"print {label}_pedestal"]
    return lines


def trim_deck(environment, code, late):
    slices = EARLY_SLICES + (LATE_SLICES if late else [])
    stop = max(slices) * blocks.PERIOD + blocks.READ_FLASH + 1e-9
    lines = [blocks.front_end(code), "* detector line, no signal", "cline line vss 10p", "rline line in 50",
             ".control", "set num_threads=1", "option klu reltol=1e-3",
             "save v(vdd) " + " ".join(f"v(cap0{c})" for c in range(blocks.CAPIDS)),
             f"tran 0.1n {stop * 1e9:.1f}n 0 2n"]
    lines += read_lines(EARLY_SLICES, "early")
    if late:
        lines += read_lines(LATE_SLICES, "late")
    lines += [".endc", ".end"]
    return blocks.deck(f"range 0 pedestal at trim code {code}", environment, "\n".join(lines))


def bisect(read, target):
    """Largest code whose pedestal is at most the target, then the nearer of it and the next code.

    read(code) gives the pedestal of a code, which rises with the code.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code + 2 ** bit
        if read(trial) <= target:
            code = trial
    candidates = [code] if code == TOP_CODE else [code, code + 1]
    pedestals = {c: read(c) for c in candidates}
    best = min(candidates, key=lambda c: (abs(pedestals[c] - target), c))
    return best, pedestals[best]


def search(folder, environment=None):
    """Run the trim search in FOLDER; returns the code, its pedestal and every read."""
    environment = blocks.corner_environment(environment)
    os.makedirs(folder, exist_ok=True)
    target = floor_drop(float(environment["SIGNOFF_VDD"]))

    log = blocks.run_ngspice(folder, f"trim{FIRST_TRIAL}", trim_deck(environment, FIRST_TRIAL, late=True))
    first = blocks.printed_values(log, ["early_pedestal", "late_pedestal"])
    if not 0 < first["early_pedestal"] < 1:
        raise blocks.SimulationError(f"pedestal of {first['early_pedestal']:.3f} V at code {FIRST_TRIAL}")
    drift = first["late_pedestal"] / first["early_pedestal"]
    reads = {FIRST_TRIAL: first["late_pedestal"]}
    order = [FIRST_TRIAL]

    def read(code):
        if code not in reads:
            log = blocks.run_ngspice(folder, f"trim{code}", trim_deck(environment, code, late=False))
            reads[code] = blocks.printed_values(log, ["early_pedestal"])["early_pedestal"] * drift
            order.append(code)
        return reads[code]

    code, pedestal = bisect(read, target)
    if len(reads) > 2 and not monotonic(reads):
        raise blocks.SimulationError("pedestal does not rise with the trim code")
    return {"trim_code": code, "trim_pedestal": pedestal, "floor": target, "drift": drift,
            "reads": [(c, reads[c]) for c in order]}


def monotonic(reads):
    codes = sorted(reads)
    return all(reads[b] > reads[a] for a, b in zip(codes, codes[1:]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="pedestal trim search")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        result = search(arguments.folder)
    except (blocks.SimulationError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for code, pedestal in result["reads"]:
        print(f"trim_read_{code}_mv = {pedestal * 1e3:.5g}")
    print(f"trim_code = {result['trim_code']}")
    print(f"trim_pedestal_mv = {result['trim_pedestal'] * 1e3:.5g}")
    print(f"trim_floor_mv = {result['floor'] * 1e3:.5g}")
    print(f"trim_drift_pct = {(result['drift'] - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
