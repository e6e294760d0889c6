import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import carry_post as post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PEDESTALS = [0.26, 0.27, 0.265, 0.275]
GAIN = 0.75e12
# range 2
PEDESTALS2 = [0.070, 0.075, 0.072, 0.078]
GAIN2 = 0.185e12
# slice that the 2 pC pulse carries into
CARRY_SLICE = post.pulse_slices()[post.CHARGES.index(2e-12)] + 1


def record(carries, drift=0.0, out0_step=0.2, straddle=(1.0e-12, 1.0e-12)):
    """Held drops on range 0: CapID pedestal, plus gain times the pulse charge, plus gain
    times carries[charge] in the next slice; out0 steps up by out0_step at the 2 pC
    pulse's handover. Range 2 holds its pedestal plus its gain times the aligned charges,
    and the two halves of the straddling pulse in STRADDLE_FIRST and the slice after."""
    slices = post.STRADDLE_EMPTY[-1] + 1
    time = np.arange(0, (slices + 3) * post.PERIOD, 1e-9)
    columns = np.full((len(time), 4), 1.8)
    columns2 = np.full((len(time), 4), 1.8)
    charge_of = dict(zip(post.pulse_slices(), post.CHARGES))
    charge2 = dict(charge_of)
    charge2[post.STRADDLE_FIRST], charge2[post.STRADDLE_FIRST + 1] = straddle
    for s in range(slices):
        drop = PEDESTALS[s % 4] + drift * s / slices
        drop += GAIN * charge_of.get(s, 0.0)
        previous = charge_of.get(s - 1)
        if previous is not None:
            drop += GAIN * carries.get(previous, 0.0)
        held = (time > (s + 1) * post.PERIOD + 5e-9) & (time < (s + 3) * post.PERIOD + 5e-9)
        columns[held, s % 4] = 1.8 - drop
        columns2[held, s % 4] = 1.8 - PEDESTALS2[s % 4] - drift * s / slices - GAIN2 * charge2.get(s, 0.0)
    out0 = np.where(time < CARRY_SLICE * post.PERIOD + 2e-9, 1.1 - out0_step, 1.1)
    return np.column_stack([time, np.full_like(time, 1.8), columns, out0, columns2])


def write(path, data):
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0) v(cap20) v(cap21) v(cap22) v(cap23)\n")
        np.savetxt(handle, data)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "carry_post.py")],
                          capture_output=True, text=True, env=environment)


class CarryAtTwoPicocoulombs(unittest.TestCase):
    def test_known_carry(self):
        # 13.5 fC is 0.675 % of 2 pC; on range 0 it is 6 fC, which a 0.2 V step charges to 30 fF
        figures = post.carry_figures(record({2e-12: 13.5e-15}))
        self.assertAlmostEqual(figures["carry_pct"], 0.675, places=4)
        self.assertAlmostEqual(figures["gain_v_per_pc"], 0.75, places=6)
        self.assertAlmostEqual(figures["reference_drop_v"], PEDESTALS[CARRY_SLICE % 4], places=9)
        self.assertAlmostEqual(figures["out0_step_v"], 0.2, places=9)
        self.assertAlmostEqual(figures["out0_parasitic_ff"], 30.0, places=3)

    def test_negative_carry(self):
        figures = post.carry_figures(record({2e-12: -13.5e-15}))
        self.assertAlmostEqual(figures["carry_pct"], 0.675, places=4)
        self.assertAlmostEqual(figures["carry_fc"], -13.5, places=3)

    def test_other_charges_leave_it(self):
        figures = post.carry_figures(record({0.7e-12: 14e-15, 4e-12: 80e-15}))
        self.assertLess(figures["carry_pct"], 1e-6)


class CarrySweep(unittest.TestCase):
    def test_no_carry(self):
        figures = post.carry_figures(record({}))
        self.assertAlmostEqual(figures["gain_v_per_pc"], 0.75, places=6)
        self.assertLess(figures["carry_ratio"], 1e-6)

    def test_known_carry(self):
        # 14 fC after 0.7 pC against 1.5 % of 0.7 pC (10.5 fC)
        figures = post.carry_figures(record({0.7e-12: 14e-15}))
        self.assertAlmostEqual(figures["carry_ratio"], 14 / 10.5, places=4)
        self.assertAlmostEqual(figures["carry_pct_q700"], 2.0, places=4)
        self.assertAlmostEqual(figures["worst_charge_pc"], 0.7, places=9)

    def test_floor_of_small_charges(self):
        # 3.5 fC after 0.1 pC is judged against 7 fC, not 1.5 fC
        figures = post.carry_figures(record({0.1e-12: 3.5e-15}))
        self.assertAlmostEqual(figures["carry_ratio"], 0.5, places=3)

    def test_negative_carry(self):
        figures = post.carry_figures(record({2.0e-12: -60e-15}))
        self.assertAlmostEqual(figures["carry_ratio"], 2.0, places=4)
        self.assertAlmostEqual(figures["carry_pct_q2000"], -3.0, places=4)

    def test_worst_in_either_order(self):
        first = post.carry_figures(record({0.5e-12: 15e-15, 1.0e-12: 10e-15}))
        second = post.carry_figures(record({0.5e-12: 5e-15, 1.0e-12: 30e-15}))
        self.assertAlmostEqual(first["carry_ratio"], 2.0, places=3)
        self.assertAlmostEqual(first["worst_charge_pc"], 0.5, places=9)
        self.assertAlmostEqual(second["carry_ratio"], 2.0, places=3)
        self.assertAlmostEqual(second["worst_charge_pc"], 1.0, places=9)

    def test_linear_drift_cancels(self):
        figures = post.carry_figures(record({0.7e-12: 14e-15, 2e-12: 13.5e-15}, drift=0.01))
        self.assertAlmostEqual(figures["carry_ratio"], 14 / 10.5, places=3)
        self.assertAlmostEqual(figures["carry_pct"], 0.675, places=3)
        self.assertGreater(figures["pedestal_span_mv"], 5)

    def test_short_record_fails(self):
        data = record({})
        with self.assertRaises(ValueError):
            post.carry_figures(data[: len(data) // 2])


class Straddle(unittest.TestCase):
    def test_whole_charge(self):
        figures = post.carry_figures(record({}, straddle=(1.1e-12, 0.9e-12)))
        self.assertAlmostEqual(figures["straddle_gain_v_per_pc"], 0.185, places=6)
        self.assertAlmostEqual(figures["straddle_first_pc"], 1.1, places=6)
        self.assertLess(figures["straddle_ratio"], 1e-6)

    def test_known_loss(self):
        # 0.3 V over 16 bins at 0.185 V/pC is 101.35 fC, so the limit is 50.68 + 20 fC
        figures = post.carry_figures(record({}, straddle=(1.0e-12, 0.95e-12)))
        self.assertAlmostEqual(figures["straddle_bin_fc"], 0.3 / 16 / 0.185 * 1e3, places=3)
        self.assertAlmostEqual(figures["straddle_error_fc"], -50.0, places=3)
        self.assertAlmostEqual(figures["straddle_ratio"], 50 / (0.3 / 32 / 0.185 * 1e3 + 20), places=4)

    def test_error_either_way(self):
        low = post.carry_figures(record({}, straddle=(0.9e-12, 1.0e-12)))
        high = post.carry_figures(record({}, straddle=(1.0e-12, 1.1e-12)))
        self.assertAlmostEqual(low["straddle_ratio"], high["straddle_ratio"], places=6)
        self.assertLess(low["straddle_error_fc"], 0)
        self.assertGreater(high["straddle_error_fc"], 0)

    def test_drift_cancels(self):
        figures = post.carry_figures(record({}, drift=0.01, straddle=(1.0e-12, 0.9e-12)))
        self.assertAlmostEqual(figures["straddle_error_fc"], -100.0, places=1)


class CarryDeck(unittest.TestCase):
    def test_pulses_on_the_slices_read(self):
        with open(os.path.join(ROOT, "benches", "carry.sp")) as handle:
            deck = handle.read()
        start = float(re.search(r"let time = time - ([\d.]+)n", deck).group(1)) * 1e-9
        source = re.search(r"iin line vss pwl\(0 0\n(.*?)\)", deck, re.S).group(1)
        lines = source.splitlines()
        rises = [float(line.split()[1][:-1]) * 1e-9 - start for line in lines]
        amplitudes = [float(line.split()[4][:-1]) * 1e-6 for line in lines]
        self.assertEqual(len(rises), len(post.CHARGES) + 1)
        for rise, amplitude, slice_index, charge in zip(rises, amplitudes, post.pulse_slices(), post.CHARGES):
            self.assertAlmostEqual(rise, slice_index * post.PERIOD + 2.5e-9, places=12)
            self.assertAlmostEqual(amplitude * 50e-9, charge, places=18)
        # a 50 ns pulse centred 2.5 ns after the boundary, as the aligned ones start
        self.assertAlmostEqual(rises[-1] + 25e-9, (post.STRADDLE_FIRST + 1) * post.PERIOD + 2.5e-9, places=12)
        self.assertAlmostEqual(amplitudes[-1] * 50e-9, post.STRADDLE_CHARGE, places=18)
        # the record reaches the last empty slice's reading
        stop = float(re.search(r"^tran 0.1n (\d+)n 0 2n$", deck, re.M).group(1)) * 1e-9 - start
        self.assertGreater(stop, post.STRADDLE_EMPTY[-1] * post.PERIOD + post.READ_OFFSET)


class CarryRecord(unittest.TestCase):
    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "carry.txt"), record({0.7e-12: 14e-15, 2e-12: 27e-15}))
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["carry_ratio"]), 1.333, places=3)
            self.assertAlmostEqual(float(figures["carry_pct"]), 1.35, places=3)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
