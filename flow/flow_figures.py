"""Routing violations and worst slack of the logic's flow run."""

import math
import os
import re
import sys


class InputError(Exception):
    pass


def count_violations(path):
    if not os.path.isfile(path):
        raise InputError("missing route report %s" % path)
    with open(path) as handle:
        return sum(1 for line in handle if line.lstrip().lower().startswith("violation type"))


def read_slacks(path):
    """Setup and hold slack in ns from one corner's timing log."""
    if not os.path.isfile(path):
        raise InputError("missing timing log %s" % path)
    slacks = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(setup|hold)_ns (\S+)$", line.strip())
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise InputError("unparsed slack in %s: %s" % (path, line.strip()))
                slacks[match.group(1)] = value
    if set(slacks) != {"setup", "hold"}:
        raise InputError("no setup or hold slack in %s" % path)
    return slacks


def main(arguments):
    if len(arguments) < 2:
        print("usage: flow_figures.py ROUTE_REPORT TIMING_LOG...", file=sys.stderr)
        return 2
    try:
        violations = count_violations(arguments[0])
        slacks = [read_slacks(path) for path in arguments[1:]]
    except InputError as error:
        print("flow_figures: %s" % error, file=sys.stderr)
        return 1
    for path, corner in zip(arguments[1:], slacks):
        print("%s: setup %.3f ns, hold %.3f ns" % (os.path.basename(path), corner["setup"], corner["hold"]))
    print("violations = %d" % violations)
    print("worst_slack_ns = %.4f" % min(min(corner.values()) for corner in slacks))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
