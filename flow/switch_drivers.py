"""Switch lines of the routed logic that are not driven straight from a flop."""

import os
import re
import sys

SWITCH_PORTS = {"integrate": 4, "reset_cap": 4, "compare": 4, "digitize": 4, "range_select": 5}

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}

# single-input cells pass a flop's edge on without a hazard
PASSING = re.compile(r"__(buf|bufbuf|clkbuf|inv|clkinv|clkinvlp|dlygate\w*|dlymetal\w*|dlyclkbuf\w*|clkdlybuf\w*)_\d+$")
FLOP = re.compile(r"__(df\w*|edf\w*|sdf\w*)_\d+$")

INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", re.M)


class InputError(Exception):
    pass


def net_name(text):
    return text.strip().lstrip("\\").strip()


def read_drivers(path):
    """Map of each net to the cell that drives it and that cell's input nets."""
    if not os.path.isfile(path):
        raise InputError("missing netlist %s" % path)
    with open(path) as handle:
        text = handle.read()
    if not re.search(r"^\s*module\s+\w+", text, re.M) or "endmodule" not in text:
        raise InputError("no module in %s" % path)
    drivers = {}
    for cell, _, body in INSTANCE.findall(text):
        pins = PIN.findall(body)
        if not pins:
            raise InputError("unparsed instance of %s in %s" % (cell, path))
        inputs = [net_name(net) for pin, net in pins if pin not in OUTPUT_PINS and net]
        for pin, net in pins:
            if pin in OUTPUT_PINS and net:
                drivers[net_name(net)] = (cell, inputs)
    for target, source in ASSIGN.findall(text):
        drivers[net_name(target)] = ("assign", [net_name(source)])
    if not drivers:
        raise InputError("no cells in %s" % path)
    return drivers


def from_flop(drivers, net, depth=0):
    if depth > 16 or net not in drivers:
        return False
    cell, inputs = drivers[net]
    if FLOP.search(cell):
        return True
    if (cell == "assign" or PASSING.search(cell)) and len(inputs) == 1:
        return from_flop(drivers, inputs[0], depth + 1)
    return False


def decoded_lines(drivers):
    decoded = []
    for port, width in SWITCH_PORTS.items():
        for bit in range(width):
            net = "%s[%d]" % (port, bit)
            if net not in drivers:
                raise InputError("no driver for %s" % net)
            if not from_flop(drivers, net):
                decoded.append(net)
    return decoded


def main(arguments):
    if len(arguments) != 1:
        print("usage: switch_drivers.py NETLIST", file=sys.stderr)
        return 2
    try:
        decoded = decoded_lines(read_drivers(arguments[0]))
    except InputError as error:
        print("switch_drivers: %s" % error, file=sys.stderr)
        return 1
    for net in decoded:
        print("decoded switch line: %s" % net)
    print("decoded_switch_lines = %d" % len(decoded))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
