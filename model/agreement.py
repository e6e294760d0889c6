"""Agreement of the model's and the transistors' codes over the main sequence."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import channel_post  # noqa: E402

RANGES = 5
CAPIDS = 4
FLASH = 15

# entries that a parameter file holds, with the shape of each
SHAPES = {
    "gain": (RANGES, CAPIDS),
    "pedestal": (RANGES, CAPIDS),
    "output_parasitic": (RANGES, 1),
    "output_idle": (RANGES, 1),
    "input_carry": (RANGES, 1),
    "capacitance": (RANGES, 1),
    "clamp_drop": (RANGES, 1),
    "sensing_capacitance": (RANGES, 1),
    "range_threshold": (RANGES, 1),
    "flash_threshold": (FLASH, 1),
}
DECODING = ("gain", "pedestal", "capacitance", "sensing_capacitance", "range_threshold", "flash_threshold")

LOG_SLICE = re.compile(r"^slice (\d+): +(-?[\d.]+) fC +capid (\d) +code \((\d), *(\d+)\) +decoded +(-?[\d.]+) fC( +invalid)?$")


class InputError(Exception):
    pass


def read_lines(path):
    if not os.path.isfile(path):
        raise InputError("missing %s" % path)
    with open(path) as handle:
        return [line.split() for line in handle if line.strip() and not line.startswith("#")]


def read_parameters(path):
    """Every entry that decoding needs, from lines of 'name index index value'."""
    values = {name: np.full(shape, np.nan) for name, shape in SHAPES.items()}
    for fields in read_lines(path):
        if len(fields) != 4 or fields[0] not in SHAPES:
            raise InputError("unparsed line in %s: %s" % (path, " ".join(fields)))
        try:
            first, second, value = int(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise InputError("unparsed line in %s: %s" % (path, " ".join(fields)))
        rows, columns = SHAPES[fields[0]]
        if not (0 <= first < rows and 0 <= second < columns) or not np.isfinite(value):
            raise InputError("entry out of range in %s: %s" % (path, " ".join(fields)))
        values[fields[0]][first, second] = value
    for name in DECODING:
        if np.isnan(values[name]).any():
            raise InputError("%s lacks entries of %s" % (path, name))
    if (values["gain"] <= 0).any():
        raise InputError("%s has a gain that is not positive" % path)
    return values


def flash_step(parameters):
    threshold = parameters["flash_threshold"][:, 0]
    return (threshold[-1] - threshold[0]) / (FLASH - 1)


def sharing(parameters, exponent):
    sensing = parameters["sensing_capacitance"][exponent, 0]
    return sensing / (parameters["capacitance"][exponent, 0] + sensing)


def decode(parameters, capid, exponent, mantissa):
    """Charge at the centre of a code's bin, with no carry."""
    threshold = parameters["flash_threshold"][:, 0]
    step = flash_step(parameters)
    lower = threshold[mantissa - 1] if mantissa > 0 else threshold[0] - step
    upper = threshold[mantissa] if mantissa < FLASH else threshold[-1] + step
    share = sharing(parameters, exponent)
    held = ((lower + upper) / 2 - share * parameters["range_threshold"][exponent, 0]) / (1 - share)
    return (held - parameters["pedestal"][exponent, capid]) / parameters["gain"][exponent, capid]


def bin_charge(parameters, capid, exponent):
    return flash_step(parameters) / (1 - sharing(parameters, exponent)) / parameters["gain"][exponent, capid]


def boundaries(parameters, capid):
    """Charges at which the drops of ranges 0 to 3 reach their range thresholds."""
    return [(parameters["range_threshold"][r, 0] - parameters["pedestal"][r, capid])
            / parameters["gain"][r, capid] for r in range(RANGES - 1)]


def read_charges(path):
    lines = read_lines(path)
    if not lines or any(len(fields) != 1 for fields in lines):
        raise InputError("no charges or an unparsed line in %s" % path)
    try:
        return [float(fields[0]) for fields in lines]
    except ValueError:
        raise InputError("unparsed charge in %s" % path)


def read_table(path):
    """Slice table: lines of 'index capid exponent mantissa valid'."""
    rows = {}
    for fields in read_lines(path):
        try:
            index, capid, exponent, mantissa, valid = (int(field) for field in fields)
        except ValueError:
            raise InputError("unparsed line in %s: %s" % (path, " ".join(fields)))
        if not (0 <= capid < CAPIDS and 0 <= exponent < 8 and 0 <= mantissa <= FLASH and valid in (0, 1)):
            raise InputError("field out of range in %s: %s" % (path, " ".join(fields)))
        if index in rows:
            raise InputError("slice %d given twice in %s" % (index, path))
        rows[index] = {"capid": capid, "exponent": exponent, "mantissa": mantissa, "valid": valid == 1}
    return rows


def table_from_log(path):
    """Slice table rows, with their charges, from the channel bench's slice lines."""
    if not os.path.isfile(path):
        raise InputError("missing %s" % path)
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith("slice"):
                continue
            match = LOG_SLICE.match(line.strip())
            if not match:
                raise InputError("unparsed line in %s: %s" % (path, line.strip()))
            fields = match.groups()
            rows.append((int(fields[0]), float(fields[1]) / 1e15, int(fields[2]), int(fields[3]),
                         int(fields[4]), 0 if fields[6] else 1))
    if not rows or [row[0] for row in rows] != list(range(len(rows))):
        raise InputError("no slice lines, or slices out of order, in %s" % path)
    return rows


def disagreements(parameters, charges, transistors, model):
    """Pulses whose codes differ by more than one bin of the coarser range, or whose
    ranges differ further than one such bin from a range boundary."""
    for name, table in (("transistor", transistors), ("model", model)):
        if sorted(table) != list(range(len(charges))):
            raise InputError("the %s table does not hold slices 0 to %d" % (name, len(charges) - 1))
    found = []
    for k, charge in enumerate(charges):
        ours, theirs = transistors[k], model[k]
        if ours["capid"] != theirs["capid"]:
            raise InputError("slice %d: CapID %d against %d, the tables are not aligned" % (k, ours["capid"], theirs["capid"]))
        capid = ours["capid"]
        if not (ours["valid"] and theirs["valid"]):
            found.append((k, "no valid code"))
            continue
        if ours["exponent"] >= RANGES or theirs["exponent"] >= RANGES:
            found.append((k, "exponent beyond range 4"))
            continue
        coarser = max(ours["exponent"], theirs["exponent"])
        step = bin_charge(parameters, capid, coarser)
        difference = (decode(parameters, capid, ours["exponent"], ours["mantissa"])
                      - decode(parameters, capid, theirs["exponent"], theirs["mantissa"]))
        margin = min(abs(charge - boundary) for boundary in boundaries(parameters, capid))
        # within one range the bin is a code step, since measured thresholds leave
        # neighbouring codes' centres up to a code's DNL more than a mean step apart
        if ours["exponent"] == theirs["exponent"]:
            if abs(ours["mantissa"] - theirs["mantissa"]) > 1:
                found.append((k, "codes %d steps apart on range %d" % (
                    abs(ours["mantissa"] - theirs["mantissa"]), coarser)))
        elif abs(difference) > step * (1 + 1e-9):
            found.append((k, "decoded %.1f fC apart, bin %.1f fC" % (difference * 1e15, step * 1e15)))
        elif ours["exponent"] != theirs["exponent"] and margin > step:
            found.append((k, "ranges differ %.1f fC from a boundary, bin %.1f fC" % (margin * 1e15, step * 1e15)))
    return found


def main(argv):
    try:
        if len(argv) == 2 and argv[1] == "sequence":
            for charge in channel_post.SEQUENCE:
                print("%.9e" % charge)
            return 0
        if len(argv) == 4 and argv[1] == "slices":
            rows = table_from_log(argv[2])
            charges = read_charges(argv[3])
            if len(rows) != len(charges) or any(abs(row[1] - charge) > 0.051e-15 for row, charge in zip(rows, charges)):
                raise InputError("the slices of %s do not hold the charges of %s" % (argv[2], argv[3]))
            for row in rows:
                print("%d %d %d %d %d" % ((row[0],) + row[2:]))
            return 0
        if len(argv) == 6 and argv[1] == "compare":
            parameters = read_parameters(argv[2])
            charges = read_charges(argv[3])
            transistors, model = read_table(argv[4]), read_table(argv[5])
            found = disagreements(parameters, charges, transistors, model)
            for k, reason in found:
                print("pulse %d: %.1f fC, CapID %d, transistors (%d, %d), model (%d, %d): %s" % (
                    k, charges[k] * 1e15, transistors[k]["capid"], transistors[k]["exponent"],
                    transistors[k]["mantissa"], model[k]["exponent"], model[k]["mantissa"], reason))
            print("model_disagree = %d" % len(found))
            return 0
    except InputError as error:
        print("agreement: %s" % error, file=sys.stderr)
        return 1
    print("usage: agreement.py sequence | slices CHANNEL_LOG CHARGES | "
          "compare PARAMETERS CHARGES TRANSISTOR_TABLE MODEL_TABLE", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
