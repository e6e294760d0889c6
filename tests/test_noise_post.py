import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.geomspace(1e3, 1e9, 241)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise_post.py")],
                          capture_output=True, text=True, env=environment)


class EquivalentCharge(unittest.TestCase):
    def test_white_noise(self):
        # a flat density S through a share of 1/2 gives sqrt((2 S)^2 T / 2)
        density = np.full_like(FREQUENCY, 1e-12)
        expected = 2e-12 * np.sqrt(100e-9 / 2)
        self.assertAlmostEqual(noise_post.equivalent_charge(FREQUENCY, density, 0.5) / expected, 1, delta=0.005)

    def test_share_scales(self):
        density = np.full_like(FREQUENCY, 1e-12)
        half = noise_post.equivalent_charge(FREQUENCY, density, share=0.5)
        quarter = noise_post.equivalent_charge(FREQUENCY, density, share=0.25)
        self.assertAlmostEqual(quarter / half, 2, places=6)

    def test_high_band_counts_less(self):
        # a flat density only above 100 MHz sits under the 1/f^2 skirt of the window
        density = np.where(FREQUENCY > 1e8, 1e-12, 1e-20)
        full = noise_post.equivalent_charge(FREQUENCY, np.full_like(FREQUENCY, 1e-12), 0.5)
        self.assertLess(noise_post.equivalent_charge(FREQUENCY, density, 0.5), 0.1 * full)

    def test_narrow_span_fails(self):
        with self.assertRaises(ValueError):
            noise_post.equivalent_charge(FREQUENCY[:200], np.full(200, 1e-12), 0.5)


class NoiseRecord(unittest.TestCase):
    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "noise.txt"), "w") as handle:
                handle.write("frequency onoise_spectrum\n")
                np.savetxt(handle, np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 1e-12)]))
            with open(os.path.join(folder, "share.txt"), "w") as handle:
                handle.write("frequency share\n1000 0.5\n")
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["enc_fc"]), 0.4472, delta=0.003)

    def test_missing_share_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "noise.txt"), "w") as handle:
                handle.write("frequency onoise_spectrum\n")
                np.savetxt(handle, np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 1e-12)]))
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
