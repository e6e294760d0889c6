import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import split_post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_record(path, signal, baseline=1e-6, drift=0.0):
    """Probe currents: a baseline that drifts by drift per second, and in slice 2 a 50 ns step of signal[k]."""
    time = np.arange(0, 505e-9, 0.5e-9)
    columns = []
    for k in range(5):
        current = baseline + drift * time
        active = (time >= 203e-9) & (time < 253e-9)
        current[active] += signal[k] / 50e-9
        columns.append(-current)
    with open(path, "w") as handle:
        handle.write("time i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)\n")
        np.savetxt(handle, np.column_stack([time] + columns))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "split_post.py")],
                          capture_output=True, text=True, env=environment)


class SplitErrors(unittest.TestCase):
    def test_ideal_split(self):
        errors = split_post.split_errors([0.5, 0.25, 0.125, 0.0625, 0.0625])
        self.assertTrue(np.allclose(errors, 0))

    def test_known_error(self):
        # range 3 low by 10 %: pair 2-3 reads 2/0.9 and pair 3-4 reads 0.9 x 2
        errors = split_post.split_errors([0.5, 0.25, 0.125, 0.05625, 0.0625])
        self.assertAlmostEqual(errors[2], (1 / 0.9 - 1) * 100, places=6)
        self.assertAlmostEqual(errors[3], 10, places=6)

    def test_ratio_of_one_is_fifty(self):
        errors = split_post.split_errors([0.25, 0.25, 0.125, 0.0625, 0.0625])
        self.assertAlmostEqual(errors[0], 50, places=6)

    def test_worst_in_either_order(self):
        first = split_post.split_errors([0.6, 0.25, 0.125, 0.0625, 0.07])
        second = split_post.split_errors([0.55, 0.25, 0.125, 0.0625, 0.05])
        self.assertAlmostEqual(first.max(), 20, places=6)
        self.assertEqual(first.argmax(), 0)
        self.assertAlmostEqual(second.max(), 25, places=6)
        self.assertEqual(second.argmax(), 3)

    def test_empty_range_fails(self):
        with self.assertRaises(ValueError):
            split_post.split_errors([0.5, 0.25, 0.125, 0.0, 0.0625])


class SplitRecord(unittest.TestCase):
    def test_record_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(os.path.join(folder, "split.txt"), [0.5e-12, 0.25e-12, 0.125e-12, 0.0625e-12, 0.05e-12])
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["error_pct"]), 25, delta=0.2)
            self.assertAlmostEqual(float(figures["charge_pc"]), 0.9875, delta=0.01)

    def test_linear_drift_cancels(self):
        # the baseline rises by 10 % a slice, which an empty slice on one side only would read as signal
        with tempfile.TemporaryDirectory() as folder:
            write_record(os.path.join(folder, "split.txt"), [0.5e-12, 0.25e-12, 0.125e-12, 0.0625e-12, 0.0625e-12],
                         drift=1e-6 * 0.1 / 100e-9)
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["error_pct"]), 0, delta=0.05)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
