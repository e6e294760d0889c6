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

# The pedestal takes about 3 us to follow a trim change (a time constant near 0.7 us at
# tt), so every code gets its own run from an operating point at that code. The
# reference, which no code touches, starts from one warm start at the corner, and each
# run is read in its second rotation; at code 20 slices 4 and 5 read 0.34 mV (ss_cold)
# and 0.15 mV (ff_hot) below slices 8 and 9, and those 0.1 to 0.15 mV below 12 and 13.
EARLY_SLICES = [4, 5]


def floor_drop(vdd):
    """Bottom of code 0 as the flash reads it."""
    return vdd / 6


def read_lines(slices, label):
    lines = []
    for kind, offset in (("held", blocks.READ_HELD), ("seen", blocks.READ_FLASH)):
        names = []
        for k, s in enumerate(slices):
            time = s * blocks.PERIOD + offset
            names.append(f"{label}_{kind}{k}")
            lines.append(f"meas tran {names[-1]} find v(cap0{s % blocks.CAPIDS}) at={time * 1e9:.1f}n")
        lines += [f"let {label}_{kind} = v(vdd)[0] - ({' + '.join(names)})/{len(slices)}",
                  f"print {label}_{kind}"]
    return lines


def trim_deck(environment, code, start):
    """Deck of one code, from the warm reference START, read on EARLY_SLICES."""
    stop = max(EARLY_SLICES) * blocks.PERIOD + blocks.READ_FLASH + 1e-9
    saved = ["v(vdd)"] + [f"v(cap0{c})" for c in range(blocks.CAPIDS)]
    lines = [blocks.front_end(code, start=start), "* detector line, no signal", "cline line vss 10p",
             "rline line in 50", ".control", "set num_threads=1", "option klu reltol=1e-3",
             "save " + " ".join(saved), f"tran 0.1n {stop * 1e9:.1f}n 0 2n"]
    lines += read_lines(EARLY_SLICES, "early")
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
    """Run the trim search in FOLDER; returns the code, its pedestal, every read and the warm reference."""
    environment = blocks.corner_environment(environment)
    os.makedirs(folder, exist_ok=True)
    target = floor_drop(float(environment["SIGNOFF_VDD"]))
    start = blocks.warm_start(folder, environment)
    reads = {}
    order = []

    def read(code):
        if code not in reads:
            log = blocks.run_ngspice(folder, f"trim{code}", trim_deck(environment, code, start))
            values = blocks.printed_values(log, ["early_held", "early_seen"])
            if not 0 < values["early_held"] < 1:
                raise blocks.SimulationError(f"held pedestal of {values['early_held']:.3f} V at code {code}")
            reads[code] = values["early_seen"]
            order.append(code)
        return reads[code]

    code, pedestal = bisect(read, target)
    if len(reads) > 2 and not monotonic(reads):
        raise blocks.SimulationError("pedestal does not rise with the trim code")
    return {"trim_code": code, "trim_pedestal": pedestal, "floor": target, "start": start,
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
