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
PEDESTALS = [0.26, 0.27, 0.265, 0.275]
GAIN = 0.75e12


def record(carry, out0_step=0.2, drift=0.0):
    """Held drops on range 0: CapID pedestal, gain times each pulse, and gain times carry in slice 11."""
    charge = dict(carry_post.GAIN_PULSES)
    charge[carry_post.PULSE_SLICE] = carry_post.PULSE_CHARGE
    slices = 16
    time = np.arange(0, (slices + 3) * 100e-9, 1e-9)
    columns = np.full((len(time), 4), 1.8)
    for s in range(slices):
        drop = PEDESTALS[s % 4] + drift * s + GAIN * charge.get(s, 0.0)
        if s == carry_post.PULSE_SLICE + 1:
            drop += GAIN * carry
        held = (time > (s + 1) * 100e-9 + 5e-9) & (time < (s + 3) * 100e-9 + 5e-9)
        columns[held, s % 4] = 1.8 - drop
    out0 = np.where(time < 1102e-9, 1.1 - out0_step, 1.1)
    return np.column_stack([time, np.full_like(time, 1.8), columns, out0])


def write(path, data):
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0)\n")
        np.savetxt(handle, data)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "carry_post.py")],
                          capture_output=True, text=True, env=environment)


class CarryFigures(unittest.TestCase):
    def test_known_carry(self):
        # 13.5 fC is 0.675 % of 2 pC; on range 0 it is 6 fC, which a 0.2 V step charges to 30 fF
        figures = carry_post.carry_figures(record(13.5e-15))
        self.assertAlmostEqual(figures["carry_pct"], 0.675, places=4)
        self.assertAlmostEqual(figures["gain_v_per_pc"], 0.75, places=6)
        self.assertAlmostEqual(figures["reference_drop_v"], 0.275, places=9)
        self.assertAlmostEqual(figures["out0_step_v"], 0.2, places=9)
        self.assertAlmostEqual(figures["out0_parasitic_ff"], 30.0, places=3)

    def test_negative_carry(self):
        figures = carry_post.carry_figures(record(-13.5e-15))
        self.assertAlmostEqual(figures["carry_pct"], 0.675, places=4)
        self.assertAlmostEqual(figures["carry_fc"], -13.5, places=3)

    def test_drift_cancels(self):
        figures = carry_post.carry_figures(record(13.5e-15, drift=0.002))
        self.assertAlmostEqual(figures["carry_pct"], 0.675, places=3)

    def test_short_record_fails(self):
        with self.assertRaises(ValueError):
            carry_post.carry_figures(record(13.5e-15)[:1000])


class CarryRecord(unittest.TestCase):
    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "carry.txt"), record(27e-15))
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
