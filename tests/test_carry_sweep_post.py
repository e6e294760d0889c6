import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import carry_sweep_post as post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PEDESTALS = [0.26, 0.27, 0.265, 0.275]
GAIN = 0.75e12


def record(carries, drift=0.0):
    """Held drops on range 0: CapID pedestal, plus gain times the pulse charge, plus gain times carries[charge]."""
    slices = post.empty_slices()[-1] + 1
    time = np.arange(0, (slices + 3) * post.PERIOD, 1e-9)
    columns = np.full((len(time), 4), 1.8)
    charge_of = dict(zip(post.pulse_slices(), post.CHARGES))
    for s in range(slices):
        drop = PEDESTALS[s % 4] + drift * s / slices
        drop += GAIN * charge_of.get(s, 0.0)
        previous = charge_of.get(s - 1)
        if previous is not None:
            drop += GAIN * carries.get(previous, 0.0)
        held = (time > (s + 1) * post.PERIOD + 5e-9) & (time < (s + 3) * post.PERIOD + 5e-9)
        columns[held, s % 4] = 1.8 - drop
    return np.column_stack([time, np.full_like(time, 1.8), columns])


def write(path, data):
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(cap00) v(cap01) v(cap02) v(cap03)\n")
        np.savetxt(handle, data)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "carry_sweep_post.py")],
                          capture_output=True, text=True, env=environment)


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
        figures = post.carry_figures(record({0.7e-12: 14e-15}, drift=0.01))
        self.assertAlmostEqual(figures["carry_ratio"], 14 / 10.5, places=3)
        self.assertGreater(figures["pedestal_span_mv"], 5)

    def test_short_record_fails(self):
        data = record({})
        with self.assertRaises(ValueError):
            post.carry_figures(data[: len(data) // 2])


class CarrySweepRecord(unittest.TestCase):
    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "carry_sweep.txt"), record({0.7e-12: 14e-15}))
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["carry_ratio"]), 1.333, places=3)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
