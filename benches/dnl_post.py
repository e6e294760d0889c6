#!/usr/bin/env python3
"""Mantissa DNL from the flash thresholds found by the dnl bench."""

import math
import os
import sys

CODES = 15


def read_thresholds(path):
    """Return the threshold drops and the supply from the bench's wrdata file."""
    thresholds = []
    supply = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}: expected 4 columns, got {len(fields)}")
            values = [float(field) for field in fields]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}: value is not finite")
            thresholds.append(values[1])
            supply = values[3]
    if len(thresholds) != CODES:
        raise ValueError(f"{path}: expected {CODES} thresholds, got {len(thresholds)}")
    if supply is None or supply <= 0:
        raise ValueError(f"{path}: no supply")
    return thresholds, supply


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
        thresholds, supply = read_thresholds(os.path.join(folder, "thresholds.txt"))
        errors, mean = dnl(thresholds)
    except (OSError, ValueError) as error:
        print(f"dnl_post: {error}", file=sys.stderr)
        return 1

    ideal = supply / 96
    for code, drop in enumerate(thresholds, start=1):
        print(f"threshold{code}_mv = {drop * 1e3:.3f}")
    print(f"mean_lsb_mv = {mean * 1e3:.4f}")
    print(f"lsb_gain = {mean / ideal:.4f}")
    print(f"dnl_lsb = {max(abs(error) for error in errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
