#!/usr/bin/env python3
"""Parameters of the real-number channel model from block simulations at one corner.

Usage: python3 model/parameters.py FOLDER [--code N] [--out FILE]

The corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, as a command
bench of signoff sets them.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dnl_post  # noqa: E402

PERIOD = 100e-9
RANGES = 5
CAPIDS = 4
FLASH_CODES = 15
NOMINAL_CODE = 16
DRAWN_CAPACITANCE = [0.60e-12, 0.60e-12, 0.60e-12, 0.60e-12, 1.20e-12]
TIMEOUT = 3600

# CPU seconds of each simulation, by deck name
cpu_seconds = {}

# record start; the reference starts warm (warm_start below), and the ranges come in
# falling order, so that range 0's small signals, the most sensitive to a drifting
# pedestal, come last
SETTLE = 0.8e-6

# warm start of the reference: idle runs of these lengths, each restarted from the one
# before, as in the front-end benches; the reference is read at the end of each run and
# the diode as its mean over the last WARM_WINDOW. Their tolerances are loose, because
# only the settled reference is taken from them.
WARM_RUNS = ["1.2u", "0.8u"]
WARM_WINDOW = "0.4u"
WARM_OPTIONS = "option klu reltol=5e-2"

# drop of a slice as the range comparators decide; before the flash mux closes; as the
# flash reads it
# The int switch opens about 3 ns after the edge, when the range switch is already closed,
# and the idle current until then and the switch's injection add about 16 mV on range 0
# and 2 mV on range 3 (ss_cold), so the held drop is read after both.
READ_HELD = 110e-9
READ_SHARED = 190e-9
READ_FLASH = 249e-9

# charge window of a slice for the probe currents
WINDOW_START = 2e-9

# pulse charges, four a range, each range's on the four CapIDs; the schedule repeats
# pulse, carry slice, pulse, carry slice, empty slice
WINDOW_CHARGES = [
    [0.08e-12, 0.15e-12, 0.22e-12, 0.29e-12],
    [0.55e-12, 0.70e-12, 0.85e-12, 1.00e-12],
    [1.5e-12, 1.8e-12, 2.1e-12, 2.4e-12],
    [3.2e-12, 3.8e-12, 4.4e-12, 5.0e-12],
    [6.5e-12, 7.3e-12, 8.1e-12, 9.0e-12],
]
PULSE_CHARGES = [charge for r in reversed(range(5)) for charge in WINDOW_CHARGES[r]]
LEADING_EMPTY = 4
TRAILING_EMPTY = 3

# a range counts as clamped when a larger pulse leaves its drop within this
CLAMP_FLAT = 0.01
# no useful drop above this; the int switch leaves saturation past the window top
LINEAR_TOP = 0.62

# the range bisection stops at 0.3 mV in place of 0.04 mV to save CPU; the flash keeps
# the dnl bench's 0.04 LSB brackets, because a coarser bracket reads as DNL in the
# calibrated reconstruction
RANGE_STEPS = 7
LADDER_UNITS = 96


class SimulationError(Exception):
    pass


# schedule

def pulse_slice(index):
    return LEADING_EMPTY + 5 * (index // 2) + 2 * (index % 2)


def slice_count():
    return pulse_slice(len(PULSE_CHARGES) - 1) + 3 + TRAILING_EMPTY


def empty_slices():
    """Slices with no pulse in them or in the slice before."""
    pulses = {pulse_slice(k) for k in range(len(PULSE_CHARGES))}
    return [s for s in range(slice_count()) if s not in pulses and s - 1 not in pulses]


def window_range(charge):
    for r, charges in enumerate(WINDOW_CHARGES):
        if charge in charges:
            return r
    raise ValueError(f"no range window holds {charge:.3g} C")


def pulse_source(charges, first_slice_time):
    """PWL of the line current: one 50 ns pulse at the start of each given slice."""
    points = ["0 0"]
    for slice_index, charge in charges:
        start = first_slice_time + slice_index * PERIOD + 2.5e-9
        current = charge / 50e-9
        points.append(f"{start * 1e9:.1f}n 0 {(start + 1e-9) * 1e9:.1f}n {current:.6g}")
        points.append(f"{(start + 50e-9) * 1e9:.1f}n {current:.6g} {(start + 51e-9) * 1e9:.1f}n 0")
    return "iin line vss pwl(" + "\n+ ".join(points) + ")\n"


# decks

def corner_environment(environment=None):
    environment = dict(os.environ if environment is None else environment)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not environment.get(name):
            raise SimulationError(f"{name} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise SimulationError(f"{name}: no file {environment[name]}")
    return environment


def deck(title, environment, body):
    header = os.path.abspath(environment["SIGNOFF_HEADER"])
    netlist = os.path.abspath(environment["SIGNOFF_NETLIST"])
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def trim_lines(code, sources=False):
    """Trim pins through 200 ohm, from the rails or from one source each."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is out of 0 to 31")
    lines = []
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        if sources:
            lines.append(f"vtrim{bit} trim{bit}_source vss dc {level}")
            lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 200")
        else:
            rail = "logic_high" if code >> bit & 1 else "vss"
            lines.append(f"rtrim{bit} {rail} trim{bit} 200")
    return "\n".join(lines)


# reference nodes that front_end.inc starts from .ic
REFERENCE_NODES = ["xbias.held", "xbias.xloop.amp", "xbias.xloop.gate", "xbias.diode", "xbias.mirror"]


def start_reference(text, start, instance=""):
    """Deck text with its two-line reference .ic replaced by the voltages of START.

    instance is the path of the trim DAC's parent in the deck, such as "xdut.".
    """
    initial = re.compile(r"^\.ic v\(" + re.escape(instance) + r"xbias\.held\).*\n\+ .*$", re.MULTILINE)
    if len(initial.findall(text)) != 1 or sorted(start) != sorted(REFERENCE_NODES):
        raise SimulationError("reference .ic not found")
    line = ".ic " + " ".join(f"v({instance}{node})={start[node]:.6f}" for node in REFERENCE_NODES)
    return initial.sub(line, text)


def front_end(code, sources=False, start=None):
    """benches/front_end.inc with its trim set and its block includes left to the netlist.

    start maps reference nodes to the voltages that replace the .ic of the file.
    """
    with open(os.path.join(ROOT, "benches", "front_end.inc")) as handle:
        text = handle.read()
    if start is not None:
        text = start_reference(text, start)
    trim = re.compile(r"^rtrim[0-4] .*$", re.MULTILINE)
    if len(trim.findall(text)) != 5:
        raise SimulationError("front_end.inc: trim lines not found")
    text = trim.sub("", text)
    text = re.sub(r"^\* trim at 16$", trim_lines(code, sources), text, count=1, flags=re.MULTILINE)
    blocks = re.compile(r"^\.include \$ROOT/blocks/.*$", re.MULTILINE)
    text = blocks.sub("", text)
    if "$ROOT" in text or "rtrim" not in text and "vtrim" not in text:
        raise SimulationError("front_end.inc: unexpected layout")
    return text


def run_ngspice(folder, name, text, timeout=TIMEOUT):
    """Write NAME.sp in FOLDER, run it on one thread and return its log."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(log_path) as handle:
        log_text = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in log_text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    return log_text


def printed_values(log_text, names):
    """Values printed as 'name = number'; every name must be there, finite."""
    values = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SimulationError("missing values: " + " ".join(missing))
    return {name: values[name] for name in names}


# front end run

def warm_deck(environment):
    """Idle front end that measures the settled reference and prints it."""
    names = [reference_name(node) for node in REFERENCE_NODES]
    body = [front_end(NOMINAL_CODE), "* detector line, no signal", "cline line vss 10p", "rline line in 50",
            ".control", "set num_threads=1",
            "save " + " ".join(f"v({node})" for node in REFERENCE_NODES[:4]),
            f"foreach length {' '.join(WARM_RUNS)}",
            f"  {WARM_OPTIONS}",
            "  tran 0.1n $length 0 10n",
            "  let last = length(time) - 1",
            f"  let window = $length - {WARM_WINDOW}",
            "  let first = mean(time lt window) * length(time)",
            "  let area = integ(v(xbias.diode))",
            "  let diode = (area[last] - area[first]) / (time[last] - time[first])",
            "  let held = v(xbias.held)[last]",
            "  let amp = v(xbias.xloop.amp)[last]",
            "  let gate = v(xbias.xloop.gate)[last]",
            "  alterparam reference_held = $&held",
            "  alterparam reference_amp = $&amp",
            "  alterparam reference_gate = $&gate",
            "  alterparam reference_diode = $&diode",
            "  alterparam reference_mirror = $&diode",
            "  reset",
            "end",
            f"let {names[0]} = held",
            f"let {names[1]} = amp",
            f"let {names[2]} = gate",
            f"let {names[3]} = diode",
            f"let {names[4]} = diode",
            "print " + " ".join(names),
            ".endc", ".end"]
    return deck("model parameters: warm start of the reference", environment, "\n".join(body))


def reference_name(node):
    return "reference_" + node.replace("xbias.", "").replace(".", "_")


def warm_start(folder, environment):
    """Settled reference voltages at this corner, by node, for front_end(start=...)."""
    log = run_ngspice(folder, "warm_start", warm_deck(environment))
    names = [reference_name(node) for node in REFERENCE_NODES]
    values = printed_values(log, names)
    if not all(0 < values[name] < float(environment["SIGNOFF_VDD"]) for name in names):
        raise SimulationError("warm start: reference voltages out of the supply")
    return {node: values[name] for node, name in zip(REFERENCE_NODES, names)}


def cap_names():
    return [f"cap{r}{c}" for r in range(RANGES) for c in range(CAPIDS)]


def front_end_deck(environment, code, start):
    first = SETTLE
    charges = [(pulse_slice(k), q) for k, q in enumerate(PULSE_CHARGES)]
    stop = first + (slice_count() - 1) * PERIOD + READ_FLASH + 2e-9
    vectors = "v(vdd) " + " ".join(f"v({name})" for name in cap_names())
    vectors += " " + " ".join(f"i(vprobe{r})" for r in range(RANGES))
    body = [front_end(code, start=start),
            "* detector line", pulse_source(charges, first), "cline line vss 10p", "rline line in 50",
            ".control", "set num_threads=1", "option klu reltol=1e-3",
            "save " + vectors,
            f"tran 0.1n {stop * 1e9:.1f}n 0 2n",
            f"let time = time - {first * 1e9:.1f}n",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata front_end.txt " + vectors,
            ".endc", ".end"]
    return deck("model parameters: front end with pulses on every range and CapID", environment,
                "\n".join(body))


def load_record(path, columns):
    with open(path) as handle:
        names = handle.readline().split()
    if names[1:] != columns:
        raise SimulationError(f"{path}: unexpected columns")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(columns) + 1 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: garbled record")
    return data


class Record:
    """Held drops and probe charges of the front-end record, time zero at slice 0."""

    def __init__(self, data):
        self.time = data[:, 0]
        self.vdd = data[:, 1]
        self.caps = data[:, 2:2 + RANGES * CAPIDS]
        self.probes = data[:, 2 + RANGES * CAPIDS:]

    def at(self, column, time):
        if time < self.time[0] or time > self.time[-1]:
            raise SimulationError(f"record does not reach {time * 1e9:.1f} ns")
        return float(np.interp(time, self.time, column))

    def drop(self, r, slice_index, offset=READ_HELD):
        time = slice_index * PERIOD + offset
        column = self.caps[:, r * CAPIDS + slice_index % CAPIDS]
        return self.at(self.vdd, time) - self.at(column, time)

    def charge(self, r, slice_index):
        start = slice_index * PERIOD + WINDOW_START
        stop = start + PERIOD
        if start < self.time[0] or stop > self.time[-1]:
            raise SimulationError(f"record does not hold slice {slice_index}")
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate([[start], self.time[inside], [stop]])
        current = np.interp(time, self.time, self.probes[:, r])
        # the probes carry current from the core into the bank, which is negative
        return -float(np.trapezoid(current, time))


def interpolated(values, slice_index):
    """Value of the same CapID at a slice, interpolated between the nearest empty slices."""
    same = sorted(s for s in values if s % CAPIDS == slice_index % CAPIDS)
    before = [s for s in same if s <= slice_index]
    after = [s for s in same if s >= slice_index]
    if not before or not after:
        raise SimulationError(f"no empty slice on CapID {slice_index % CAPIDS} around slice {slice_index}")
    s0, s1 = before[-1], after[0]
    if s0 == s1:
        return values[s0]
    return values[s0] + (values[s1] - values[s0]) * (slice_index - s0) / (s1 - s0)


def fit_carry(previous, read_charge, carry, capacitance, hinge=True):
    """output_parasitic, output_idle and input_carry of one range, least squares over a grid of idle drops.

    The model's carry is parasitic * max(previous - idle, 0) / capacitance plus
    input_carry times the drop that the previous slice's charge gives on this slice's
    CapID (read_charge, gain times charge). With no hinge, the parasitic is zero and
    the idle drop is the deepest previous drop.
    """
    previous = np.asarray(previous, dtype=float)
    read_charge = np.asarray(read_charge, dtype=float)
    carry = np.asarray(carry, dtype=float)
    if len(previous) < 3 or not len(previous) == len(read_charge) == len(carry):
        raise ValueError("carry fit needs three points or more")
    if not hinge:
        norm = float(np.dot(read_charge, read_charge))
        if norm == 0.0:
            raise ValueError("carry fit has no charge")
        return 0.0, float(previous.max()), float(np.dot(read_charge, carry)) / norm
    best = None
    for idle in np.arange(0.0, previous.max(), 0.001):
        step = np.maximum(previous - idle, 0.0) / capacitance
        if not np.any(step > 0):
            continue
        basis = np.column_stack([step, read_charge])
        solution, _, rank, _ = np.linalg.lstsq(basis, carry, rcond=None)
        if rank < 2:
            continue
        error = float(np.sum((basis @ solution - carry) ** 2))
        if best is None or error < best[0] - 1e-18:
            best = (error, float(solution[0]), float(idle), float(solution[1]))
    if best is None:
        raise ValueError("carry fit has no drop above zero")
    return best[1], best[2], best[3]


def model_carry(previous, read_charge, parasitic, idle, input_carry, capacitance):
    return parasitic * max(previous - idle, 0.0) / capacitance + input_carry * read_charge


def fit_line(x, y):
    """Slope and intercept by least squares."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise ValueError("line fit needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def front_end_parameters(record):
    """Gain, pedestal, capacitance, carry, clamp and sensing share from the front-end record."""
    empty = empty_slices()
    pedestal_held = {r: {s: record.drop(r, s) for s in empty} for r in range(RANGES)}
    charge_empty = {r: {s: record.charge(r, s) for s in empty} for r in range(RANGES)}

    result = {"gain": [[0.0] * CAPIDS for _ in range(RANGES)],
              "pedestal": [[0.0] * CAPIDS for _ in range(RANGES)]}

    # pedestals from the last empty slice of each CapID, the most settled
    for r in range(RANGES):
        for c in range(CAPIDS):
            last = max(s for s in empty if s % CAPIDS == c)
            result["pedestal"][r][c] = pedestal_held[r][last]

    # every pulse: signal drop and charge of each range, and the carry after it
    pulses = []
    for k, charge in enumerate(PULSE_CHARGES):
        s = pulse_slice(k)
        entry = {"charge": charge, "slice": s, "signal": [], "drop": [], "collected": [], "carry": []}
        for r in range(RANGES):
            held = record.drop(r, s)
            entry["drop"].append(held)
            entry["signal"].append(held - interpolated(pedestal_held[r], s))
            entry["collected"].append(record.charge(r, s) - interpolated(charge_empty[r], s))
            entry["carry"].append(record.drop(r, s + 1) - interpolated(pedestal_held[r], s + 1))
        pulses.append(entry)

    # gains, one a range: the four window pulses fall on the four CapIDs, so one point a
    # CapID cannot tell a CapID's gain from the range's compression across its window
    # (2 to 3 % at ss_cold), and the CapIDs are equal circuits
    capacitance = []
    result["window_gains"] = []
    for r in range(RANGES):
        charges, signals, estimates, capids = [], [], [], set()
        for entry in pulses:
            if window_range(entry["charge"]) != r:
                continue
            if entry["drop"][r] > LINEAR_TOP:
                raise SimulationError(f"range {r} leaves its window at {entry['charge'] * 1e12:.2f} pC")
            charges.append(entry["charge"])
            signals.append(entry["signal"][r])
            estimates.append(entry["collected"][r] / entry["signal"][r])
            capids.add(entry["slice"] % CAPIDS)
        if len(capids) != CAPIDS:
            raise SimulationError(f"range {r} lacks a window pulse on some CapID")
        charges = np.array(charges)
        gain = float(np.dot(signals, charges) / np.dot(charges, charges))
        if gain <= 0:
            raise SimulationError(f"range {r} shows no gain")
        result["gain"][r] = [gain] * CAPIDS
        result["window_gains"].append([s / q for s, q in zip(signals, charges)])
        capacitance.append(float(np.mean(estimates)))
        if not 0.5 < capacitance[r] / DRAWN_CAPACITANCE[r] < 2:
            raise SimulationError(f"range {r}: capacitance {capacitance[r]:.3g} F is not plausible")
    result["capacitance"] = capacitance

    # clamp: the deepest drop where a larger pulse no longer moves it
    clamp = []
    for r in range(RANGES):
        ordered = sorted(pulses, key=lambda e: e["charge"])
        drops = [e["drop"][r] for e in ordered]
        clamped = len(drops) >= 3 and drops[-1] > LINEAR_TOP and max(drops[-3:]) - min(drops[-3:]) < CLAMP_FLAT
        clamp.append(max(drops) if clamped else None)
    found = [value for value in clamp if value is not None]
    if not found:
        raise SimulationError("no range reached its clamp")
    # one clamp device per range output, so a range that never clamps takes the others' mean
    result["clamp_drop"] = [value if value is not None else float(np.mean(found)) for value in clamp]
    result["clamped_ranges"] = [r for r in range(RANGES) if clamp[r] is not None]

    # carry of each range against the drop that it held and the charge of the pulse slice
    result["output_parasitic"] = []
    result["output_idle"] = []
    result["input_carry"] = []
    result["carry_error"] = []
    for r in range(RANGES):
        previous = [min(e["drop"][r], result["clamp_drop"][r]) for e in pulses]
        read_charge = [result["gain"][r][(e["slice"] + 1) % CAPIDS] * e["charge"] for e in pulses]
        carry = [e["carry"][r] for e in pulses]
        # a range that never leaves its window has no output step to fit, and a hinge
        # there only trades against the charge term
        hinge = max(e["drop"][r] for e in pulses) > LINEAR_TOP
        parasitic, idle, input_carry = fit_carry(previous, read_charge, carry, capacitance[r], hinge)
        result["output_parasitic"].append(parasitic)
        result["output_idle"].append(idle)
        result["input_carry"].append(input_carry)
        gain = float(np.mean(result["gain"][r]))
        errors = [(model_carry(p, q, parasitic, idle, input_carry, capacitance[r]) - m) / gain
                  for p, q, m in zip(previous, read_charge, carry)]
        result["carry_error"].append(max(abs(e) for e in errors))
    gain0 = float(np.mean(result["gain"][0]))
    result["carry_measured"] = [(e["charge"], e["carry"][0] / gain0) for e in pulses]

    # range sharing of range 0: drop after the range path against the held drop
    held = []
    shared = []
    for s in range(slice_count()):
        value = record.drop(0, s)
        if value < LINEAR_TOP:
            held.append(value)
            shared.append(record.drop(0, s, READ_SHARED))
    slope, intercept = fit_line(held, shared)
    # the range switch's own injection as it opens can leave the slope just above 1
    if not 0.8 < slope < 1.02:
        raise SimulationError(f"range path keeps {slope:.3f} of the held drop")
    result["range_share"] = 1 - slope
    result["range_share_offset"] = intercept

    # flash reading of every empty slice on range 0
    result["flash_pedestal"] = float(np.mean([record.drop(0, s, READ_FLASH) for s in empty[-CAPIDS:]]))
    return result


def split_ratios(gain):
    """Adjacent-range ratio of drop per unit charge, CapIDs averaged."""
    mean = [float(np.mean(row)) for row in gain]
    return [mean[r] / mean[r + 1] for r in range(RANGES - 1)]


# thresholds

def control_block(text):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError("deck has no control block")
    return match


def range_trip_deck(environment):
    """benches/range_trip.sp, printing each range's trip point as a held drop."""
    with open(os.path.join(ROOT, "benches", "range_trip.sp")) as handle:
        text = handle.read()
    body = text.split("\n", 1)[1]
    match = control_block(body)
    control = match.group(1)
    if "save vdd" not in control or "let trip_offset" not in control:
        raise SimulationError("range_trip.sp: unexpected control block")
    control = control.replace("set num_threads=1", "set num_threads=1\noption klu", 1)
    if control.count("while step lt 10") != 1:
        raise SimulationError("range_trip.sp: bisection loop not found")
    control = control.replace("while step lt 10", f"while step lt {RANGE_STEPS}")
    lines = ["let trip_drop = supply - held"]
    lines += [f"let range_threshold{r} = trip_drop[{r}]" for r in range(RANGES)]
    lines.append("let range_width = vecmax(upper - lower)")
    lines.append("print " + " ".join(f"range_threshold{r}" for r in range(RANGES)) + " range_width wrong")
    control += "\n".join(lines) + "\n"
    body = body[:match.start(1)] + control + body[match.end(1):]
    return deck("model parameters: range comparator trip points", environment, body)


def range_thresholds(log_text):
    names = [f"range_threshold{r}" for r in range(RANGES)] + ["range_width", "wrong"]
    values = printed_values(log_text, names)
    if values["wrong"] != 0:
        raise SimulationError("range comparators decide wrongly at no drop or at 1 V")
    if values["range_width"] > 1e-3:
        raise SimulationError("range trip search did not close")
    thresholds = [values[f"range_threshold{r}"] for r in range(RANGES)]
    if not all(0.1 < value < 1.0 for value in thresholds):
        raise SimulationError("range trip points out of place")
    return thresholds


def dnl_deck(environment):
    """benches/dnl.sp as it is, under the corner's models and cells."""
    with open(os.path.join(ROOT, "benches", "dnl.sp")) as handle:
        text = handle.read()
    body = text.split("\n", 1)[1]
    if "wrdata thresholds.txt" not in body:
        raise SimulationError("dnl.sp: unexpected control block")
    # the corner's netlist already holds the trim dac's file
    include = ".include $ROOT/blocks/trim_dac.sp\n"
    if body.count(include) != 1 or "$ROOT" in body.replace(include, ""):
        raise SimulationError("dnl.sp: unexpected includes")
    return deck("model parameters: flash thresholds", environment, body.replace(include, ""))


def read_flash_thresholds(path):
    """Threshold drops of the dnl search's wrdata file, each checked against its bracket."""
    try:
        thresholds, supply, brackets = dnl_post.read_thresholds(path)
        dnl_post.check_brackets(thresholds, brackets, supply / LADDER_UNITS)
    except (OSError, ValueError) as error:
        raise SimulationError(str(error)) from None
    if any(b <= a for a, b in zip(thresholds, thresholds[1:])):
        raise SimulationError(f"{path}: thresholds do not rise")
    return thresholds


def held_threshold(threshold, share, offset):
    """Held drop that reaches a threshold after the range path, whose line is (1 - share) * held + offset."""
    return (threshold - offset) / (1 - share)


# parameter file

def parameter_lines(values):
    lines = []
    for r in range(RANGES):
        for c in range(CAPIDS):
            lines.append(f"gain {r} {c} {values['gain'][r][c]:.6e}")
    for r in range(RANGES):
        for c in range(CAPIDS):
            lines.append(f"pedestal {r} {c} {values['pedestal'][r][c]:.6e}")
    for name in ("output_parasitic", "output_idle", "input_carry", "capacitance", "clamp_drop",
                 "range_threshold"):
        for r in range(RANGES):
            lines.append(f"{name} {r} 0 {values[name][r]:.6e}")
    # the thresholds are held drops, so the model shares nothing before its comparators
    for r in range(RANGES):
        lines.append(f"sensing_capacitance {r} 0 0")
    for k in range(FLASH_CODES):
        lines.append(f"flash_threshold {k} 0 {values['flash_threshold'][k]:.6e}")
    return lines


def read_parameter_file(path):
    """Parameter file as a dict of name to {(index, index): value}; garbled lines raise."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected name index index value")
            name, first, second, value = fields
            table.setdefault(name, {})[(int(first), int(second))] = float(value)
    return table


def figures(values):
    result = {}
    ratios = split_ratios(values["gain"])
    for r, ratio in enumerate(ratios):
        result[f"split_ratio_{r}{r + 1}"] = ratio
    result["split_error_pct"] = max(abs(ratio / 2 - 1) for ratio in ratios) * 100
    for r in range(RANGES):
        result[f"gain_{r}_v_per_pc"] = float(np.mean(values["gain"][r])) * 1e-12
    for r in range(RANGES):
        row = values["window_gains"][r]
        result[f"gain_{r}_window_spread_pct"] = (max(row) - min(row)) / float(np.mean(row)) * 100
    for r in range(RANGES):
        result[f"pedestal_{r}_mv"] = float(np.mean(values["pedestal"][r])) * 1e3
    result["pedestal_0_capid_spread_mv"] = (max(values["pedestal"][0]) - min(values["pedestal"][0])) * 1e3
    result["flash_pedestal_mv"] = values["flash_pedestal"] * 1e3
    for r in range(RANGES):
        result[f"capacitance_{r}_pf"] = values["capacitance"][r] * 1e12
    for r in range(RANGES):
        result[f"output_parasitic_{r}_ff"] = values["output_parasitic"][r] * 1e15
        result[f"output_idle_{r}_mv"] = values["output_idle"][r] * 1e3
        result[f"input_carry_{r}_pct"] = values["input_carry"][r] * 100
    for r in range(RANGES):
        result[f"carry_fit_{r}_fc"] = values["carry_error"][r] * 1e15
    result["carry_fit_fc"] = max(values["carry_error"]) * 1e15
    peak_charge, peak = max(values["carry_measured"], key=lambda pair: pair[1])
    result["carry_peak_fc"] = peak * 1e15
    result["carry_peak_charge_pc"] = peak_charge * 1e12
    for r in range(RANGES):
        result[f"clamp_drop_{r}_mv"] = values["clamp_drop"][r] * 1e3
    for r in range(RANGES):
        result[f"range_threshold_{r}_mv"] = values["range_threshold"][r] * 1e3
    result["range_share_pct"] = values["range_share"] * 100
    result["range_share_offset_mv"] = values["range_share_offset"] * 1e3
    flash = values["flash_threshold"]
    result["flash_threshold_first_mv"] = flash[0] * 1e3
    result["flash_threshold_last_mv"] = flash[-1] * 1e3
    widths = np.diff(flash)
    result["flash_lsb_mv"] = float(np.mean(widths)) * 1e3
    result["flash_dnl_lsb"] = float(np.max(np.abs(widths / np.mean(widths) - 1)))
    return result


def measure(folder, environment=None, code=NOMINAL_CODE, start=None):
    """Run the block simulations in FOLDER and return the model's parameters.

    start is the reference of a warm start at this corner; without it the front end
    makes its own.
    """
    environment = corner_environment(environment)
    os.makedirs(folder, exist_ok=True)
    if start is None:
        start = warm_start(folder, environment)

    run_ngspice(folder, "front_end", front_end_deck(environment, code, start))
    columns = ["v(vdd)"] + [f"v({name})" for name in cap_names()] + [f"i(vprobe{r})" for r in range(RANGES)]
    record = Record(load_record(os.path.join(folder, "front_end.txt"), columns))
    values = front_end_parameters(record)

    values["range_threshold"] = range_thresholds(run_ngspice(folder, "range_trip", range_trip_deck(environment)))

    run_ngspice(folder, "flash_thresholds", dnl_deck(environment))
    flash = read_flash_thresholds(os.path.join(folder, "thresholds.txt"))
    values["flash_threshold_shared"] = flash
    values["flash_threshold"] = [held_threshold(t, values["range_share"], values["range_share_offset"]) for t in flash]
    values["trim_code"] = code
    return values


def write_parameters(path, values):
    with open(path, "w") as handle:
        handle.write("\n".join(parameter_lines(values)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block simulations")
    parser.add_argument("folder")
    parser.add_argument("--code", type=int, default=NOMINAL_CODE)
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args(argv)
    try:
        values = measure(arguments.folder, code=arguments.code)
    except (SimulationError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"parameters: {error}", file=sys.stderr)
        return 1
    out = arguments.out or os.path.join(arguments.folder, "model_parameters.txt")
    write_parameters(out, values)
    for name, value in figures(values).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
