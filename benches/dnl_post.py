#!/usr/bin/env python3
"""Mantissa DNL from the flash thresholds found by the dnl bench.

The bench writes, for each of the 15 thresholds, the held drop that it takes for
the threshold (the middle of its bracket), the supply, and the two drops that
bracket it: the highest drop that its latch did not decide and the lowest that it
did. A threshold counts only if its latch decisions bracket it within the
resolution, so a search that stopped early fails here rather than passing with a
guessed threshold.
"""

import math
import os
import sys

CODES = 15
IDEAL_CODES = 96          # the ladder has 96 units from vdd to vss; one code is one unit
BRACKET_LSB = 0.041       # the bench closes each bracket at 0.04 LSB


def read_thresholds(path):
    """Return the threshold drops, the supply and the brackets from the bench's wrdata file."""
    thresholds = []
    brackets = []
    supply = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 8:
                raise ValueError(f"{path}: expected 8 columns, got {len(fields)}")
            values = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}: value is not finite")
            thresholds.append(values[1])
            supply = values[3]
            brackets.append((values[5], values[7]))
    if len(thresholds) != CODES:
        raise ValueError(f"{path}: expected {CODES} thresholds, got {len(thresholds)}")
    if supply is None or supply <= 0:
        raise ValueError(f"{path}: no supply")
    return thresholds, supply, brackets


def check_brackets(thresholds, brackets, lsb):
    """Widest bracket in LSB; a bracket that is open, inverted or too wide is an error."""
    widest = 0.0
    for code, (threshold, (lower, upper)) in enumerate(zip(thresholds, brackets), start=1):
        if lower < 0 or upper > 5:
            raise ValueError(f"threshold {code}: no latch decision on one side")
        if not lower < upper:
            raise ValueError(f"threshold {code}: decided below {upper:.6f} V but not at {lower:.6f} V")
        width = (upper - lower) / lsb
        if width > BRACKET_LSB:
            raise ValueError(f"threshold {code}: bracket of {width:.3f} LSB, wider than {BRACKET_LSB}")
        if not lower <= threshold <= upper:
            raise ValueError(f"threshold {code}: {threshold:.6f} V outside its bracket")
        widest = max(widest, width)
    return widest


def code_widths(thresholds):
    return [upper - lower for lower, upper in zip(thresholds, thresholds[1:])]


def dnl(thresholds):
    """DNL of codes 1 to 14 against the mean code width."""
    widths = code_widths(thresholds)
    mean = (thresholds[-1] - thresholds[0]) / len(widths)
    if mean <= 0:
        raise ValueError("thresholds do not rise")
    return [width / mean - 1 for width in widths], mean


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dnl_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        thresholds, supply, brackets = read_thresholds(os.path.join(folder, "thresholds.txt"))
        ideal = supply / IDEAL_CODES
        widest = check_brackets(thresholds, brackets, ideal)
        errors, mean = dnl(thresholds)
    except (OSError, ValueError) as error:
        print(f"dnl_post: {error}", file=sys.stderr)
        return 1

    for code, drop in enumerate(thresholds, start=1):
        print(f"threshold{code}_mv = {drop * 1e3:.3f}")
    print(f"bracket_lsb = {widest:.4f}")
    print(f"mean_lsb_mv = {mean * 1e3:.4f}")
    print(f"lsb_gain = {mean / ideal:.4f}")
    print(f"dnl_lsb = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
