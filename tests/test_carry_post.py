import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import carry_post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def record(reference_drop, carry_drop, out0_low=0.9, out0_high=1.1):
    time = np.arange(0, 600e-9, 0.5e-9)
    vdd = np.full_like(time, 1.8)
    cap00 = np.where(time > 500e-9, 1.8 - carry_drop, 1.8)
    cap02 = np.where(time > 300e-9, 1.8 - reference_drop, 1.8)
    out0 = np.where(time < 402e-9, out0_low, out0_high)
    return np.column_stack([time, vdd, cap00, cap02, out0])


def write(path, data):
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(cap00) v(cap02) v(out0)\n")
        np.savetxt(handle, data)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "carry_post.py")],
                          capture_output=True, text=True, env=environment)


class CarryFigures(unittest.TestCase):
    def test_known_carry(self):
        # 10 mV on range 0 is 13.5 fC at the input, 0.675 % of 2 pC
        figures = carry_post.carry_figures(record(0.3, 0.31))
        self.assertAlmostEqual(figures["carry_pct"], 0.675, places=6)
        self.assertAlmostEqual(figures["reference_drop_v"], 0.3, places=9)
        self.assertAlmostEqual(figures["out0_step_v"], 0.2, places=9)
        self.assertAlmostEqual(figures["out0_parasitic_ff"], 30.0, places=4)

    def test_sign(self):
        figures = carry_post.carry_figures(record(0.31, 0.3))
        self.assertAlmostEqual(figures["carry_pct"], -0.675, places=6)

    def test_short_record_fails(self):
        with self.assertRaises(ValueError):
            carry_post.carry_figures(record(0.3, 0.31)[:1000])


class CarryRecord(unittest.TestCase):
    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "carry.txt"), record(0.3, 0.32))
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["carry_pct"]), 1.35, places=3)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
