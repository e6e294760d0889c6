import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import parameters  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
SHARE = [8 / 18, 4 / 18, 2 / 18, 1 / 18, 1 / 18]
CAPACITANCE = [0.62e-12, 0.61e-12, 0.60e-12, 0.59e-12, 1.18e-12]
COMPRESSION = 0.02
PEDESTAL_0 = [0.260, 0.261, 0.262, 0.259]
CLAMP = 0.8
PARASITIC = 20e-15
IDLE = 0.5
INPUT_CARRY = -0.01
RANGE_SHARE = 0.02
RANGE_LEVEL = 0.61
# int switch opening, added 103 ns into a slice
OPENING = 0.01


def true_gain(r, c):
    return SHARE[r] / CAPACITANCE[r]


def compressed(r, c, charge):
    """Signal drop, compressed by COMPRESSION at 0.3 V."""
    signal = true_gain(r, c) * charge
    return signal * (1 - COMPRESSION * signal / 0.3)


def true_pedestal(r, c):
    return PEDESTAL_0[c] * SHARE[r] / SHARE[0] * CAPACITANCE[0] / CAPACITANCE[r]


def held_drops():
    """Drop of every range in every slice of the schedule, with carry and clamp."""
    charge = {parameters.pulse_slice(k): q for k, q in enumerate(parameters.PULSE_CHARGES)}
    drops = np.zeros((parameters.slice_count(), 5))
    for s in range(parameters.slice_count()):
        c = s % 4
        for r in range(5):
            drop = true_pedestal(r, c) + compressed(r, c, charge.get(s, 0.0))
            if s > 0:
                drop += PARASITIC * max(drops[s - 1, r] - IDLE, 0) / CAPACITANCE[r]
                drop += INPUT_CARRY * true_gain(r, c) * charge.get(s - 1, 0.0)
            drops[s, r] = min(drop, CLAMP)
    return drops


def synthetic_record(opening=OPENING, share=RANGE_SHARE):
    drops = held_drops() - OPENING + opening
    period = parameters.PERIOD
    time = np.arange(-4 * period, (parameters.slice_count() + 3) * period, 0.5e-9)
    caps = np.full((len(time), 20), VDD)
    probes = np.zeros((len(time), 5))
    for s in range(parameters.slice_count()):
        c = s % 4
        start = s * period
        for r in range(5):
            d0 = drops[s, r]
            d1 = (1 - share) * d0 + share * RANGE_LEVEL
            column = caps[:, r * 4 + c]
            ramp = (time >= start) & (time < start + period)
            column[ramp] = VDD - (d0 - opening) * (time[ramp] - start) / period
            column[(time >= start + period) & (time < start + 1.03 * period)] = VDD - d0 + opening
            column[(time >= start + 1.03 * period) & (time < start + 1.55 * period)] = VDD - d0
            column[(time >= start + 1.55 * period) & (time < start + 3 * period)] = VDD - d1
            window = (time >= start + parameters.WINDOW_START) & (time < start + period + parameters.WINDOW_START)
            probes[window, r] = -CAPACITANCE[r] * (d0 - opening) / period
    return parameters.Record(np.column_stack([time, np.full(len(time), VDD), caps, probes]))


class Schedule(unittest.TestCase):
    def test_every_range_on_every_capid(self):
        for r in range(5):
            capids = {parameters.pulse_slice(k) % 4 for k, q in enumerate(parameters.PULSE_CHARGES)
                      if parameters.window_range(q) == r}
            self.assertEqual(capids, {0, 1, 2, 3})

    def test_range_zero_last(self):
        self.assertEqual(parameters.window_range(parameters.PULSE_CHARGES[-1]), 0)
        self.assertEqual(parameters.window_range(0.08e-12), 0)
        self.assertEqual(parameters.window_range(9e-12), 4)

    def test_empty_slices_follow_no_pulse(self):
        pulses = {parameters.pulse_slice(k) for k in range(len(parameters.PULSE_CHARGES))}
        for s in parameters.empty_slices():
            self.assertNotIn(s, pulses)
            self.assertNotIn(s - 1, pulses)
        self.assertEqual(parameters.empty_slices()[:4], [0, 1, 2, 3])

    def test_pulse_charge(self):
        text = parameters.pulse_source([(0, 1e-12)], 1e-6)
        self.assertIn("1002.5n 0 1003.5n 2e-05", text)
        self.assertIn("1052.5n 2e-05 1053.5n 0", text)


class FrontEnd(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.values = parameters.front_end_parameters(synthetic_record())

    def test_gain(self):
        for r in range(5):
            charges = np.array(parameters.WINDOW_CHARGES[r])
            signals = np.array([compressed(r, 0, q) for q in charges])
            expected = np.dot(signals, charges) / np.dot(charges, charges)
            for c in range(4):
                self.assertAlmostEqual(self.values["gain"][r][c] / expected, 1, delta=0.002)
            self.assertLess(self.values["gain"][r][0], true_gain(r, 0))
            self.assertGreater(self.values["gain"][r][0], true_gain(r, 0) * (1 - COMPRESSION * 2))

    def test_window_spread(self):
        figures = parameters.figures(dict(self.values, range_threshold=[0.61] * 5,
                                          flash_threshold=[0.3 + 0.02 * k for k in range(15)]))
        self.assertGreater(figures["gain_0_window_spread_pct"], 0.5)
        self.assertLess(figures["gain_0_window_spread_pct"], 2 * COMPRESSION * 100)

    def test_pedestal(self):
        for r in range(5):
            for c in range(4):
                self.assertAlmostEqual(self.values["pedestal"][r][c], true_pedestal(r, c), delta=1e-4)

    def test_capacitance(self):
        for r in range(5):
            self.assertAlmostEqual(self.values["capacitance"][r] / CAPACITANCE[r], 1, delta=0.01)

    def test_clamp(self):
        self.assertEqual(self.values["clamped_ranges"][:3], [0, 1, 2])
        for r in range(5):
            self.assertAlmostEqual(self.values["clamp_drop"][r], CLAMP, delta=1e-3)

    def test_carry(self):
        self.assertEqual(self.values["output_parasitic"][4], 0.0)
        for r in range(3):
            self.assertAlmostEqual(self.values["output_parasitic"][r] / PARASITIC, 1, delta=0.1)
            self.assertAlmostEqual(self.values["output_idle"][r], IDLE, delta=0.01)
        for r in range(5):
            self.assertAlmostEqual(self.values["input_carry"][r] / INPUT_CARRY, 1, delta=0.05)
            self.assertLess(self.values["carry_error"][r], 1e-15)

    def test_range_share(self):
        self.assertAlmostEqual(self.values["range_share"], RANGE_SHARE, delta=1e-3)
        self.assertAlmostEqual(self.values["range_share_offset"], RANGE_SHARE * RANGE_LEVEL, delta=2e-4)

    def test_held_after_opening(self):
        self.assertAlmostEqual(np.mean(self.values["pedestal"][0]), np.mean(PEDESTAL_0), delta=1e-4)

    def test_path_above_unity(self):
        values = parameters.front_end_parameters(synthetic_record(share=-0.005))
        self.assertAlmostEqual(values["range_share"], -0.005, delta=1e-4)
        self.assertAlmostEqual(values["range_share_offset"], -0.005 * RANGE_LEVEL, delta=1e-4)

    def test_path_losing_half_fails(self):
        with self.assertRaises(parameters.SimulationError):
            parameters.front_end_parameters(synthetic_record(share=0.5))

    def test_split_ratio(self):
        ratios = parameters.split_ratios(self.values["gain"])
        gains = []
        for r in range(5):
            charges = np.array(parameters.WINDOW_CHARGES[r])
            signals = np.array([compressed(r, 0, q) for q in charges])
            gains.append(np.dot(signals, charges) / np.dot(charges, charges))
        for r, ratio in enumerate(ratios):
            self.assertAlmostEqual(ratio, gains[r] / gains[r + 1], delta=0.005)
        self.assertAlmostEqual(ratios[0], 2 * CAPACITANCE[1] / CAPACITANCE[0], delta=0.05)

    def test_missing_time_fails(self):
        record = synthetic_record()
        keep = record.time < 2e-6
        record.time, record.vdd = record.time[keep], record.vdd[keep]
        record.caps, record.probes = record.caps[keep], record.probes[keep]
        with self.assertRaises(parameters.SimulationError):
            parameters.front_end_parameters(record)


class CarryFit(unittest.TestCase):
    def test_known_answer(self):
        previous = np.linspace(0.2, 0.8, 13)
        read = np.linspace(0.0, 0.5, 13)
        carry = [parameters.model_carry(p, q, 15e-15, 0.45, 0.02, 0.6e-12) for p, q in zip(previous, read)]
        parasitic, idle, input_carry = parameters.fit_carry(previous, read, carry, 0.6e-12)
        self.assertAlmostEqual(parasitic / 15e-15, 1, delta=0.02)
        self.assertAlmostEqual(idle, 0.45, delta=0.002)
        self.assertAlmostEqual(input_carry, 0.02, delta=0.001)

    def test_negative_parasitic(self):
        previous = np.linspace(0.2, 0.8, 13)
        read = np.linspace(0.5, 0.0, 13)
        carry = [parameters.model_carry(p, q, -15e-15, 0.6, -0.01, 0.6e-12) for p, q in zip(previous, read)]
        parasitic, idle, _ = parameters.fit_carry(previous, read, carry, 0.6e-12)
        self.assertAlmostEqual(parasitic / -15e-15, 1, delta=0.05)
        self.assertAlmostEqual(idle, 0.6, delta=0.01)

    def test_without_hinge(self):
        previous = np.linspace(0.2, 0.45, 13)
        read = np.linspace(0.01, 0.5, 13)
        parasitic, idle, input_carry = parameters.fit_carry(previous, read, -0.01 * read, 1.2e-12, hinge=False)
        self.assertEqual(parasitic, 0.0)
        self.assertAlmostEqual(idle, 0.45)
        self.assertAlmostEqual(input_carry, -0.01)

    def test_too_few_points(self):
        with self.assertRaises(ValueError):
            parameters.fit_carry([0.5, 0.6], [0, 0], [0, 0], 0.6e-12)


class Thresholds(unittest.TestCase):
    def test_shared_threshold(self):
        self.assertAlmostEqual(parameters.held_threshold(0.3, 0.1, 0.06), 0.2666667, places=6)
        self.assertAlmostEqual(parameters.held_threshold(0.3, 0.0, 0.0), 0.3)
        self.assertAlmostEqual(parameters.held_threshold(0.3, 0.0, 0.01), 0.29)
        self.assertAlmostEqual(parameters.held_threshold(0.3, 0.0, -0.01), 0.31)
        self.assertAlmostEqual(parameters.held_threshold(0.3, -0.01, 0.0), 0.3 / 1.01)

    def test_range_log(self):
        log = "\n".join([f"range_threshold{r} = {0.61 + r * 1e-3:.6e}" for r in range(5)]
                        + ["range_width = 3.9e-05", "wrong = 0.000000e+00"])
        self.assertEqual(parameters.range_thresholds(log)[4], 0.614)

    def test_range_log_wrong_decision(self):
        log = "\n".join([f"range_threshold{r} = 0.61" for r in range(5)] + ["range_width = 3.9e-05", "wrong = 1"])
        with self.assertRaises(parameters.SimulationError):
            parameters.range_thresholds(log)

    def test_range_log_missing(self):
        log = "\n".join([f"range_threshold{r} = 0.61" for r in range(4)] + ["range_width = 3.9e-05", "wrong = 0"])
        with self.assertRaises(parameters.SimulationError):
            parameters.range_thresholds(log)

    def write_flash(self, folder, rows):
        path = os.path.join(folder, "thresholds.txt")
        with open(path, "w") as handle:
            for k, (threshold, lower, upper) in enumerate(rows):
                handle.write(f" {k} {threshold:.6e} {k} 1.8 {k} {lower:.6e} {k} {upper:.6e}\n")
        return path

    def flash_rows(self):
        lsb = 1.8 / 96
        return [(0.29 + k * lsb, 0.29 + k * lsb - 0.0003, 0.29 + k * lsb + 0.0003) for k in range(15)]

    def test_flash_file(self):
        with tempfile.TemporaryDirectory() as folder:
            thresholds = parameters.read_flash_thresholds(self.write_flash(folder, self.flash_rows()))
        self.assertEqual(len(thresholds), 15)
        self.assertAlmostEqual(thresholds[14] - thresholds[0], 14 * 1.8 / 96)

    def test_flash_short(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(parameters.SimulationError):
                parameters.read_flash_thresholds(self.write_flash(folder, self.flash_rows()[:14]))

    def test_flash_open_bracket(self):
        rows = self.flash_rows()
        rows[3] = (rows[3][0], -1, rows[3][2])
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(parameters.SimulationError):
                parameters.read_flash_thresholds(self.write_flash(folder, rows))

    def test_flash_wide_bracket(self):
        rows = self.flash_rows()
        rows[3] = (rows[3][0], rows[3][0] - 0.01, rows[3][0] + 0.01)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(parameters.SimulationError):
                parameters.read_flash_thresholds(self.write_flash(folder, rows))

    def test_flash_garbled(self):
        with self.assertRaises(parameters.SimulationError):
            parameters.read_flash_thresholds(os.path.join(CASES, "dnl_garbled.txt"))


class Decks(unittest.TestCase):
    def test_nominal_trim_unchanged(self):
        text = parameters.front_end(16)
        self.assertIn("rtrim4 logic_high trim4 200", text)
        self.assertIn("rtrim0 vss trim0 200", text)
        self.assertNotIn("$ROOT", text)

    def test_trim_code(self):
        text = parameters.front_end(5)
        self.assertIn("rtrim0 logic_high trim0 200", text)
        self.assertIn("rtrim1 vss trim1 200", text)
        self.assertIn("rtrim2 logic_high trim2 200", text)
        self.assertIn("rtrim4 vss trim4 200", text)
        with self.assertRaises(ValueError):
            parameters.front_end(32)

    def test_deck_includes(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            netlist = os.path.join(folder, "cells.spice")
            for path in (header, netlist):
                open(path, "w").close()
            environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.8"}
            start = {node: 0.5 + k * 0.01 for k, node in enumerate(parameters.REFERENCE_NODES)}
            lines = parameters.front_end_deck(parameters.corner_environment(environment), 16, start).splitlines()
            warm = parameters.warm_deck(parameters.corner_environment(environment))
        self.assertEqual(lines[1], f".include {header}")
        self.assertEqual(lines[2], f".include {netlist}")
        self.assertFalse(lines[0].startswith("."))
        self.assertIn(".ic v(xbias.held)=0.500000 v(xbias.xloop.amp)=0.510000", "\n".join(lines))
        self.assertIn("tran 0.1n 6651.0n 0 2n", lines)
        # the warm start restarts once from its own reading and prints every reference node
        self.assertIn("foreach length 1.2u 0.8u", warm)
        self.assertIn("  alterparam reference_diode = $&diode", warm)
        self.assertIn("print reference_held reference_xloop_amp reference_xloop_gate reference_diode"
                      " reference_mirror", warm)
        self.assertNotIn("iin", warm)

    def test_start_reference(self):
        start = {node: 0.5 + k * 0.01 for k, node in enumerate(parameters.REFERENCE_NODES)}
        with open(os.path.join(parameters.ROOT, "benches", "channel.sp")) as handle:
            text = parameters.start_reference(handle.read(), start, "xdut.")
        initial = [line for line in text.splitlines() if line.startswith(".ic")]
        self.assertEqual(len(initial), 1)
        self.assertIn("v(xdut.xbias.held)=0.500000", initial[0])
        self.assertIn("v(xdut.xbias.mirror)=0.540000", initial[0])
        self.assertNotIn("+ v(xdut.xbias.xloop.gate)=0.52", text)
        # the channel deck's .ic is not front_end.inc's, and a missing node fails
        with self.assertRaises(parameters.SimulationError):
            parameters.start_reference(text, start)
        with self.assertRaises(parameters.SimulationError):
            parameters.start_reference(parameters.front_end(16), dict(list(start.items())[:4]))

    def test_warm_start_reads(self):
        names = [parameters.reference_name(node) for node in parameters.REFERENCE_NODES]
        log = "\n".join(f"{name} = {0.4 + k * 0.1}" for k, name in enumerate(names))
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            open(header, "w").close()
            environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header, "SIGNOFF_VDD": "1.8"}
            original = parameters.run_ngspice
            try:
                parameters.run_ngspice = lambda folder, name, text: log
                start = parameters.warm_start(folder, environment)
                self.assertAlmostEqual(start["xbias.held"], 0.4)
                self.assertAlmostEqual(start["xbias.mirror"], 0.8)
                # a reading outside the supply, or a missing one, fails
                parameters.run_ngspice = lambda folder, name, text: log.replace("0.8", "1.9")
                with self.assertRaises(parameters.SimulationError):
                    parameters.warm_start(folder, environment)
                parameters.run_ngspice = lambda folder, name, text: log.split("\n", 1)[1]
                with self.assertRaises(parameters.SimulationError):
                    parameters.warm_start(folder, environment)
            finally:
                parameters.run_ngspice = original

    def test_missing_environment(self):
        with self.assertRaises(parameters.SimulationError):
            parameters.corner_environment({"SIGNOFF_VDD": "1.8"})

    def test_threshold_decks(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            open(header, "w").close()
            environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header, "SIGNOFF_VDD": "1.8"}
            self.assertIn("print range_threshold0", parameters.range_trip_deck(environment))
            self.assertIn("let width = 0.04*lsb", parameters.dnl_deck(environment))


class Simulator(unittest.TestCase):
    def test_failed_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(parameters.SimulationError):
                parameters.run_ngspice(folder, "fails", "failing deck\nr1 a 0 1k\n.control\nquit 1\n.endc\n.end\n")

    def test_printed_values(self):
        self.assertEqual(parameters.printed_values("a = 1.5e-03\nb = 2\n", ["a"]), {"a": 1.5e-3})
        with self.assertRaises(parameters.SimulationError):
            parameters.printed_values("a = 1.5e-03\n", ["a", "b"])
        with self.assertRaises(parameters.SimulationError):
            parameters.printed_values("a = nan\n", ["a"])


class ParameterFile(unittest.TestCase):
    def values(self):
        return {"gain": [[0.7e12 * (1 + 0.01 * c) for c in range(4)] for _ in range(5)],
                "pedestal": [[0.26] * 4 for _ in range(5)],
                "output_parasitic": [15e-15] * 5, "output_idle": [0.45] * 5, "input_carry": [-0.01] * 5,
                "capacitance": [0.6e-12] * 5, "clamp_drop": [0.82] * 5, "range_threshold": [0.61] * 5,
                "flash_threshold": [0.3 + 0.02 * k for k in range(15)]}

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.txt")
            parameters.write_parameters(path, self.values())
            table = parameters.read_parameter_file(path)
        self.assertEqual(len(table["gain"]), 20)
        self.assertEqual(len(table["flash_threshold"]), 15)
        self.assertEqual(table["range_threshold"][(4, 0)], 0.61)
        self.assertAlmostEqual(table["gain"][(2, 3)] / 0.721e12, 1, places=6)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.txt")
            with open(path, "w") as handle:
                handle.write("gain 0 0 7e11\ngain 0 1\n")
            with self.assertRaises(ValueError):
                parameters.read_parameter_file(path)

    def test_cases_are_complete(self):
        for corner in ("tt", "ss_cold", "ff_hot"):
            path = os.path.join(CASES, f"model_parameters_{corner}.txt")
            table = parameters.read_parameter_file(path)
            self.assertEqual(len(table["pedestal"]), 20)
            self.assertEqual(len(table["flash_threshold"]), 15)


class Command(unittest.TestCase):
    def test_bench_without_folder_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_bench.py")],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_parameters_without_corner_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "parameters.py"), folder],
                                    env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
