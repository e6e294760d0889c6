import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dnl_post  # noqa: E402

LSB = 0.01875


def run_post(case):
    folder = tempfile.mkdtemp()
    if case is not None:
        with open(os.path.join(CASES, case)) as source:
            text = source.read()
        with open(os.path.join(folder, "thresholds.txt"), "w") as target:
            target.write(text)
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dnl_post.py")],
                          capture_output=True, text=True, env=environment)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


class DnlTest(unittest.TestCase):
    def test_uniform_ladder_has_no_dnl(self):
        result = run_post("dnl_uniform.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["dnl_lsb"], 0.0, places=3)
        self.assertAlmostEqual(values["lsb_gain"], 1.0, places=3)
        self.assertAlmostEqual(values["threshold1_mv"], 318.75, places=2)

    def test_narrow_code_is_the_worst(self):
        result = run_post("dnl_narrow_code.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["dnl_lsb"], 0.6, places=3)

    def test_sign_and_order(self):
        thresholds = [k * LSB for k in range(15)]
        thresholds[3] += 0.3 * LSB
        errors, mean = dnl_post.dnl(thresholds)
        self.assertAlmostEqual(mean, LSB)
        self.assertAlmostEqual(errors[2], 0.3)
        self.assertAlmostEqual(errors[3], -0.3)

        wide_first = [k * LSB for k in range(15)]
        wide_first[4] += 0.2 * LSB
        wide_first[5] += 0.6 * LSB
        narrow_first = [-value for value in reversed(wide_first)]
        for thresholds in (wide_first, narrow_first):
            errors, _ = dnl_post.dnl(thresholds)
            self.assertAlmostEqual(max(abs(error) for error in errors), 0.6)

    def test_scale_error_is_not_dnl(self):
        thresholds = [0.3 + 1.05 * k * LSB for k in range(15)]
        errors, mean = dnl_post.dnl(thresholds)
        self.assertAlmostEqual(max(abs(error) for error in errors), 0.0)
        self.assertAlmostEqual(mean / LSB, 1.05)

    def test_missing_input_fails(self):
        self.assertNotEqual(run_post(None).returncode, 0)

    def test_garbled_input_fails(self):
        self.assertNotEqual(run_post("dnl_garbled.txt").returncode, 0)
        self.assertNotEqual(run_post("dnl_short.txt").returncode, 0)


if __name__ == "__main__":
    unittest.main()
