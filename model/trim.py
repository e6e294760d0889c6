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
# tt), so every code gets its own run from an operating point at that code. The
# reference, which no code touches, needs about 4 us to settle at ss_cold from the .ic
# of front_end.inc, so the first code runs on until it has settled, and the other runs
# start from its reference voltages and are read early. A run of the first code from
# those voltages reads 0.5 mV above its own settled reading at ss_cold.
EARLY_SLICES = [8, 9]
SETTLED_SLICES = [44, 45]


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


def reference_name(node):
    return "reference_" + node.replace("xbias.", "").replace(".", "_")


def trim_deck(environment, code, start=None):
    """Deck of one code; with no start it also reads the settled pedestal and reference."""
    settled = start is None
    slices = EARLY_SLICES + (SETTLED_SLICES if settled else [])
    stop = max(slices) * blocks.PERIOD + blocks.READ_FLASH + 1e-9
    saved = ["v(vdd)"] + [f"v(cap0{c})" for c in range(blocks.CAPIDS)]
    if settled:
        saved += [f"v({node})" for node in blocks.REFERENCE_NODES]
    lines = [blocks.front_end(code, start=start), "* detector line, no signal", "cline line vss 10p",
             "rline line in 50", ".control", "set num_threads=1", "option klu reltol=1e-3",
             "save " + " ".join(saved), f"tran 0.1n {stop * 1e9:.1f}n 0 2n"]
    lines += read_lines(EARLY_SLICES, "early")
    if settled:
        lines += read_lines(SETTLED_SLICES, "settled")
        # at a clock edge, the phase of time zero, because the reference ripples with the clock
        time = (SETTLED_SLICES[-1] + 1) * blocks.PERIOD
        for node in blocks.REFERENCE_NODES:
            lines += [f"meas tran {reference_name(node)} find v({node}) at={time * 1e9:.1f}n",
                      f"print {reference_name(node)}"]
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

    log = blocks.run_ngspice(folder, f"trim{FIRST_TRIAL}", trim_deck(environment, FIRST_TRIAL))
    first = blocks.printed_values(log, ["early_held", "settled_held", "settled_seen"])
    if not 0 < first["settled_held"] < 1:
        raise blocks.SimulationError(f"held pedestal of {first['settled_held']:.3f} V at code {FIRST_TRIAL}")
    names = [reference_name(node) for node in blocks.REFERENCE_NODES]
    reference = blocks.printed_values(log, names)
    start = {node: reference[name] for node, name in zip(blocks.REFERENCE_NODES, names)}
    reads = {FIRST_TRIAL: first["settled_seen"]}
    order = [FIRST_TRIAL]

    def read(code):
        if code not in reads:
            log = blocks.run_ngspice(folder, f"trim{code}", trim_deck(environment, code, start))
            reads[code] = blocks.printed_values(log, ["early_seen"])["early_seen"]
            order.append(code)
        return reads[code]

    code, pedestal = bisect(read, target)
    if len(reads) > 2 and not monotonic(reads):
        raise blocks.SimulationError("pedestal does not rise with the trim code")
    drift = first["settled_held"] / first["early_held"]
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
