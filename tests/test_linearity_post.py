import os
import re
import shutil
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
# held drop of each range: pedestal plus gain times charge, as at tt
PEDESTALS = [0.289, 0.153, 0.090, 0.060, 0.039]
GAINS = [0.72e12, 0.36e12, 0.18e12, 0.089e12, 0.043e12]


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "linearity_post.py")],
                          capture_output=True, text=True, env=environment)


def place_charges():
    """Five charges a range from a tenth to nine tenths of its window, range 4 ending at 9 pC."""
    charges = []
    for r in range(5):
        bottom = (1.8 * 1.1 / 6 - PEDESTALS[r]) / GAINS[r]
        top = 9e-12 if r == 4 else (1.8 * 1.9 / 6 - PEDESTALS[r]) / GAINS[r]
        charges.append(np.linspace(bottom, top, 5))
    return np.array(charges)


def write_charges(path, charges):
    with open(path, "w") as handle:
        handle.write("range charge0 charge1 charge2 charge3 charge4\n")
        for r, row in enumerate(charges):
            handle.write(f"{r} " + " ".join(f"{q:.6g}" for q in row) + "\n")


def write_record(path, charges, bend=None, short=None):
    """Held drops on straight lines, with an optional (range, point, volts) bend and
    {(range, pulse length): volts} taken off the drop of a short pulse."""
    plan = linearity_post.schedule()
    time = np.arange(0, (plan[-1][0] + 3) * 100e-9, 1e-9)
    columns = np.full((len(time), 20), 1.8)
    for n, r, point, length in plan:
        drop = PEDESTALS[r] + GAINS[r] * charges[r][point]
        if bend and length == 50e-9 and (r, point) == bend[:2]:
            drop += bend[2]
        if short:
            drop -= short.get((r, round(length * 1e9)), 0.0)
        held = (time > (n + 1) * 100e-9) & (time < (n + 3) * 100e-9)
        columns[held, 4 * r + n % 4] = 1.8 - drop
    with open(path, "w") as handle:
        names = " ".join(f"v(cap{r}{c})" for r in range(5) for c in range(4))
        handle.write(f"time v(vdd) {names}\n")
        np.savetxt(handle, np.column_stack([time, np.full_like(time, 1.8), columns]))


def post_figures(charges, **record):
    with tempfile.TemporaryDirectory() as folder:
        write_charges(os.path.join(folder, "linearity_charges.txt"), charges)
        write_record(os.path.join(folder, "linearity.txt"), charges, **record)
        result = run_post(folder)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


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


class Theft(unittest.TestCase):
    def test_known_charge_and_sign(self):
        # 2 mV less on range 0 (0.72 V/pC) is 2.78 fC at the input and 8/18 of it, 1.23 fC, at the capacitor
        taken = linearity_post.theft(0.500, 0.498, 0.72e12, 8 / 18)
        self.assertAlmostEqual(taken * 1e15, 0.002 / 0.72e12 * 8 / 18 * 1e15, places=9)
        self.assertAlmostEqual(taken * 1e15, 1.2346, places=3)
        self.assertAlmostEqual(linearity_post.theft(0.498, 0.500, 0.72e12, 8 / 18), -taken, places=20)


class Schedule(unittest.TestCase):
    def test_deck_pulses_follow_schedule(self):
        # every pulse of the deck's line starts 2.5 ns into the slice that the post script reads it from
        with open(os.path.join(ROOT, "benches", "linearity.sp")) as handle:
            deck = handle.read()
        line = deck[deck.index("iin line"):deck.index("cline")]
        pulses = re.findall(r"([\d.]+)n 0 [\d.]+n \{charge(\d)(\d)/(\d+)n\} ([\d.]+)n", line)
        found = [(round((float(start) - 802.5) / 100), int(r), int(point), round(int(length) * 1e-9, 12))
                 for start, r, point, length, _ in pulses]
        self.assertEqual(found, [(n, r, point, round(length, 12)) for n, r, point, length in linearity_post.schedule()])
        for start, _, _, length, end in pulses:
            self.assertAlmostEqual(float(end) - float(start), float(length))

    def test_record_reaches_last_read(self):
        # the record starts 800 ns into the run
        with open(os.path.join(ROOT, "benches", "linearity.sp")) as handle:
            deck = handle.read()
        stop = float(re.search(r"\* record\ntran 0.1n ([\d.]+)n", deck).group(1)) * 1e-9
        last = linearity_post.schedule()[-1][0] * linearity_post.PERIOD + linearity_post.SAMPLE_OFFSET
        self.assertGreater(stop - 800e-9, last)
        self.assertLess(stop - 800e-9, last + 20e-9)


class LinearityRecord(unittest.TestCase):
    def test_end_to_end_picks_worst_range(self):
        charges = place_charges()
        figures = post_figures(charges, bend=(3, 2, 0.003))
        # 3 mV on range 3's centre point is 3 mV / 0.089 V/pC = 33.7 fC, 0.8 of it after the fit,
        # against 1 % of the centre charge
        expected = 0.8 * 0.003 / 0.089e12 / (0.01 * charges[3][2])
        self.assertAlmostEqual(figures["error_ratio_3"], expected, places=3)
        self.assertAlmostEqual(figures["error_ratio"], expected, places=3)
        self.assertLess(figures["error_ratio_0"], 1e-3)
        self.assertAlmostEqual(figures["top_drop_v_1"], 1.8 * 1.9 / 6, places=4)
        self.assertAlmostEqual(figures["theft_fc"], 0.0, places=6)

    def test_theft_worst_either_way(self):
        charges = place_charges()
        # 1 mV on range 3 is 1 mV / 0.089 V/pC / 18 = 0.624 fC at its capacitor, 3 mV on range 0
        # is 3 mV / 0.72 V/pC * 8 / 18 = 1.852 fC
        small, large = 0.001 / 0.089e12 / 18 * 1e15, 0.003 / 0.72e12 * 8 / 18 * 1e15
        figures = post_figures(charges, short={(3, 10): 0.001, (0, 20): -0.003})
        self.assertAlmostEqual(figures["theft_fc_3_10ns"], small, places=3)
        self.assertAlmostEqual(figures["theft_fc_0_20ns"], -large, places=3)
        self.assertAlmostEqual(figures["theft_fc"], large, places=3)
        figures = post_figures(charges, short={(3, 10): -0.004, (0, 20): 0.001})
        self.assertAlmostEqual(figures["theft_fc"], 4 * small, places=3)
        self.assertAlmostEqual(figures["theft_fc_0_10ns"], 0.0, places=6)

    def test_charge_outside_window_fails(self):
        charges = place_charges()
        with tempfile.TemporaryDirectory() as folder:
            write_record(os.path.join(folder, "linearity.txt"), charges, bend=(2, 4, 0.05))
            write_charges(os.path.join(folder, "linearity_charges.txt"), charges)
            result = run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("range 2", result.stderr)

    def test_range4_past_full_scale_is_judged(self):
        # range 4's fourth charge 0.25 V high, past the window top, must fail the fit and not stop the run
        charges = place_charges()
        figures = post_figures(charges, bend=(4, 3, 0.25))
        self.assertGreater(figures["error_ratio_4"], 1)

    def test_range4_bottom_outside_window_fails(self):
        charges = place_charges()
        with tempfile.TemporaryDirectory() as folder:
            write_record(os.path.join(folder, "linearity.txt"), charges, bend=(4, 0, -0.05))
            write_charges(os.path.join(folder, "linearity_charges.txt"), charges)
            result = run_post(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("range 4", result.stderr)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_charges(os.path.join(folder, "linearity_charges.txt"), place_charges())
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_missing_charges_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(os.path.join(folder, "linearity.txt"), place_charges())
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "garbled", "linearity.txt"), folder)
            write_charges(os.path.join(folder, "linearity_charges.txt"), place_charges())
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_charges_fail(self):
        charges = place_charges()
        with tempfile.TemporaryDirectory() as folder:
            write_record(os.path.join(folder, "linearity.txt"), charges)
            shutil.copy(os.path.join(CASES, "garbled", "linearity_charges.txt"), folder)
            self.assertNotEqual(run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
