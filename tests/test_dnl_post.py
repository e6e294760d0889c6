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


def run_post(case, text=None):
    folder = tempfile.mkdtemp()
    if case is not None:
        with open(os.path.join(CASES, case)) as source:
            text = source.read()
    if text is not None:
        with open(os.path.join(folder, "thresholds.txt"), "w") as target:
            target.write(text)
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dnl_post.py")],
                          capture_output=True, text=True, env=environment)


def bench_file(thresholds, brackets, supply=1.8):
    """The bench's wrdata layout: index and value of threshold, supply, lower and upper."""
    rows = []
    for k, (threshold, (lower, upper)) in enumerate(zip(thresholds, brackets)):
        rows.append(" ".join(f"{k:.8e} {value:.8e}" for value in (threshold, supply, lower, upper)))
    return "\n".join(rows) + "\n"


def tight(thresholds, half=0.015 * LSB):
    return [(threshold - half, threshold + half) for threshold in thresholds]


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

    def test_bracket_is_reported(self):
        thresholds = [0.3 + k * LSB for k in range(15)]
        result = run_post(None, bench_file(thresholds, tight(thresholds)))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["bracket_lsb"], 0.03, places=3)

    def test_wide_bracket_fails(self):
        # a threshold that the latch decisions leave 0.1 LSB wide is not measured
        thresholds = [0.3 + k * LSB for k in range(15)]
        brackets = tight(thresholds)
        brackets[6] = (thresholds[6] - 0.05 * LSB, thresholds[6] + 0.05 * LSB)
        result = run_post(None, bench_file(thresholds, brackets))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("threshold 7", result.stderr)

    def test_inverted_or_open_bracket_fails(self):
        thresholds = [0.3 + k * LSB for k in range(15)]
        inverted = tight(thresholds)
        inverted[3] = (thresholds[3] + 0.01 * LSB, thresholds[3] - 0.01 * LSB)
        self.assertNotEqual(run_post(None, bench_file(thresholds, inverted)).returncode, 0)
        # the bench marks a side that no decision has bounded with -1 or 9
        open_lower = tight(thresholds)
        open_lower[0] = (-1.0, thresholds[0] + 0.01 * LSB)
        self.assertNotEqual(run_post(None, bench_file(thresholds, open_lower)).returncode, 0)
        open_upper = tight(thresholds)
        open_upper[14] = (thresholds[14] - 0.01 * LSB, 9.0)
        self.assertNotEqual(run_post(None, bench_file(thresholds, open_upper)).returncode, 0)

    def test_threshold_outside_bracket_fails(self):
        thresholds = [0.3 + k * LSB for k in range(15)]
        brackets = tight(thresholds)
        brackets[9] = (thresholds[9] + 0.005 * LSB, thresholds[9] + 0.035 * LSB)
        self.assertNotEqual(run_post(None, bench_file(thresholds, brackets)).returncode, 0)

    def test_old_four_column_file_fails(self):
        rows = "".join(f"{k:.8e} {0.3 + k * LSB:.8e} {k:.8e} 1.8\n" for k in range(15))
        self.assertNotEqual(run_post(None, rows).returncode, 0)

    def test_missing_input_fails(self):
        self.assertNotEqual(run_post(None).returncode, 0)

    def test_garbled_input_fails(self):
        self.assertNotEqual(run_post("dnl_garbled.txt").returncode, 0)
        self.assertNotEqual(run_post("dnl_short.txt").returncode, 0)


if __name__ == "__main__":
    unittest.main()
