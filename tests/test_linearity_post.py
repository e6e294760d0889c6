import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity_post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
DROPS = np.array([0.30, 0.35, 0.40, 0.45, 0.50])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "linearity_post.py")],
                          capture_output=True, text=True, env=environment)


def write_record(path, bend=None):
    """Held drops that follow each charge on a straight line, with an optional (range, point, volts) bend."""
    plan = linearity_post.schedule()
    time = np.arange(0, (plan[-1][0] + 3) * 100e-9, 1e-9)
    columns = np.full((len(time), 20), 1.8)
    for n, r, charge in plan:
        low, high = linearity_post.SPANS[r]
        drop = 0.3 + 0.3 * (charge - low) / (high - low)
        if bend and bend[0] == r and bend[1] == plan.index((n, r, charge)) % 5:
            drop += bend[2]
        held = (time > (n + 1) * 100e-9) & (time < (n + 3) * 100e-9)
        columns[held, 4 * r + n % 4] = 1.8 - drop
    with open(path, "w") as handle:
        names = " ".join(f"v(cap{r}{c})" for r in range(5) for c in range(4))
        handle.write(f"time v(vdd) {names}\n")
        np.savetxt(handle, np.column_stack([time, np.full_like(time, 1.8), columns]))


class FitErrorRatio(unittest.TestCase):
    def test_straight_line(self):
        charges = 1e-12 + 2e-12 * DROPS
        self.assertLess(linearity_post.fit_error_ratio(charges, DROPS), 1e-6)

    def test_centre_point_off(self):
        # a centre point 20 fC off leaves 16 fC after the fit, against 1 % of 1 pC floored at 15 fC
        charges = 1e-12 + 2e-12 * (DROPS - 0.4)
        charges[2] += 20e-15
        self.assertAlmostEqual(linearity_post.fit_error_ratio(charges, DROPS), 16 / 15, places=6)

    def test_end_point_either_side(self):
        first = 1e-12 + 2e-12 * DROPS
        last = first.copy()
        first[0] += 50e-15
        last[-1] += 50e-15
        # an end point 50 fC off leaves 20 fC on itself and on its neighbour, and the smallest charge among them rules
        ratio_first = linearity_post.fit_error_ratio(first, DROPS)
        ratio_last = linearity_post.fit_error_ratio(last, DROPS)
        self.assertAlmostEqual(ratio_first, 0.4 * 50 / max(first[0] * 1e15 * 0.01, 15), places=6)
        self.assertAlmostEqual(ratio_last, 0.4 * 50 / (last[-2] * 1e15 * 0.01), places=6)
        self.assertGreater(ratio_first, ratio_last)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            linearity_post.fit_error_ratio([1e-12, 2e-12], [0.3, 0.4])


class LinearityRecord(unittest.TestCase):
    def test_end_to_end_picks_worst_range(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(os.path.join(folder, "linearity.txt"), bend=(3, 2, 0.003))
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            # 3 mV on range 3 is 25.9 fC at the input, 20.7 fC after the fit, against 35.7 fC
            expected = 0.8 * 0.003 * (4.86 - 2.27) / 0.3 / 0.01 / (2.27 + 0.5 * 2.59)
            self.assertAlmostEqual(float(figures["error_ratio_3"]), expected, places=3)
            self.assertAlmostEqual(float(figures["error_ratio"]), expected, places=3)
            self.assertLess(float(figures["error_ratio_0"]), 1e-3)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
