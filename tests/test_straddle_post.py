import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import straddle_post as post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PEDESTALS = [0.070, 0.075, 0.072, 0.078]
GAIN = 0.185e12


def record(first, second):
    """Range 2 held drops: CapID pedestal plus gain times the charge of each slice."""
    charge = {s: q for s, q in post.ALIGNED}
    charge[post.FIRST_HALF] = first
    charge[post.FIRST_HALF + 1] = second
    slices = post.EMPTY_AFTER[1]
    time = np.arange(0, (slices + 3) * post.PERIOD, 1e-9)
    columns = np.full((len(time), 4), 1.8)
    for s in range(slices):
        held = (time > (s + 1) * post.PERIOD + 5e-9) & (time < (s + 3) * post.PERIOD + 5e-9)
        columns[held, s % 4] = 1.8 - PEDESTALS[s % 4] - GAIN * charge.get(s, 0.0)
    return np.column_stack([time, np.full_like(time, 1.8), columns])


def write(path, data):
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(cap20) v(cap21) v(cap22) v(cap23)\n")
        np.savetxt(handle, data)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "straddle_post.py")],
                          capture_output=True, text=True, env=environment)


class Straddle(unittest.TestCase):
    def test_whole_charge(self):
        figures = post.straddle_figures(record(1.1e-12, 0.9e-12))
        self.assertAlmostEqual(figures["gain_v_per_pc"], 0.185, places=6)
        self.assertAlmostEqual(figures["first_pc"], 1.1, places=6)
        self.assertLess(figures["error_ratio"], 1e-6)

    def test_known_loss(self):
        # 0.3 V over 16 bins at 0.185 V/pC is 101.35 fC, so the limit is 50.68 + 20 fC
        figures = post.straddle_figures(record(1.0e-12, 0.95e-12))
        self.assertAlmostEqual(figures["bin_fc"], 0.3 / 16 / 0.185 * 1e3, places=3)
        self.assertAlmostEqual(figures["error_fc"], -50.0, places=3)
        self.assertAlmostEqual(figures["error_ratio"], 50 / (0.3 / 32 / 0.185 * 1e3 + 20), places=4)

    def test_gain_either_way(self):
        low = post.straddle_figures(record(0.9e-12, 1.0e-12))
        high = post.straddle_figures(record(1.0e-12, 1.1e-12))
        self.assertAlmostEqual(low["error_ratio"], high["error_ratio"], places=6)
        self.assertLess(low["error_fc"], 0)
        self.assertGreater(high["error_fc"], 0)

    def test_short_record_fails(self):
        data = record(1e-12, 1e-12)
        with self.assertRaises(ValueError):
            post.straddle_figures(data[: len(data) // 2])


class StraddleDeck(unittest.TestCase):
    def test_pulses_on_the_slices_read(self):
        with open(os.path.join(ROOT, "benches", "straddle.sp")) as handle:
            deck = handle.read()
        start = float(re.search(r"let time = time - ([\d.]+)n", deck).group(1)) * 1e-9
        source = re.search(r"iin line vss pwl\(0 0\n(.*?)\)", deck, re.S).group(1)
        rises = [float(line.split()[1][:-1]) * 1e-9 - start for line in source.splitlines()]
        slices = [s for s, _ in post.ALIGNED]
        self.assertEqual(len(rises), len(slices) + 1)
        for rise, slice_index in zip(rises, slices):
            self.assertAlmostEqual(rise, slice_index * post.PERIOD + 2.5e-9, places=12)
        # a 50 ns pulse centred 2.5 ns after the boundary, as the aligned ones start
        self.assertAlmostEqual(rises[-1] + 25e-9, (post.FIRST_HALF + 1) * post.PERIOD + 2.5e-9, places=12)


class StraddleRecord(unittest.TestCase):
    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "straddle.txt"), record(1.0e-12, 0.9e-12))
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["error_fc"]), -100.0, places=1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
