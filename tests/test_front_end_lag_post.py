import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import front_end_lag_post as post  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 0.05e-9
GAINS = {0: 1.6e12, 2: 0.19e12, 4: 0.09e12}
IN = 0.452
VG = 1.077
LAGS = {"short": 3e-9, "long": 12e-9, "small": 15e-9, "medium": 10e-9, "large": 5e-9}


def record(lags=LAGS, carry=-0.0075, vg_step=-0.03, top_carry=-0.01):
    """Capacitors on a 400 ns periodic pedestal, plus each pulse's range signal, which rises
    linearly over the pulse width from its lag after the pulse start; the pin carries the
    pulse as a rectangle from its start. The slice after 9 pC reads carry times 9 pC on
    range 0 and top_carry times 9 pC on range 4, and vg sits vg_step off at its start."""
    slices = max(s for s, _, _, _ in post.PULSES.values()) + 3
    time = np.arange(0, slices * post.PERIOD, STEP)
    phase = np.mod(time, 4 * post.PERIOD) / (4 * post.PERIOD)
    columns = {name: np.zeros_like(time) for name in post.COLUMNS}
    columns["v(vdd)"] += 1.8
    for name in post.COLUMNS[7:]:
        columns[name] += 1.8 - 0.28 * phase
    columns["v(in)"] += IN + 0.001 * phase
    columns["v(line)"] += IN + 0.001 * phase
    columns["v(xcore.vg)"] += VG
    columns["v(xcore.vcas)"] += 0.9
    columns["v(xbias.mirror)"] += 0.55
    columns["v(out0)"] += 1.14
    for name, (s, charge, width, r) in post.PULSES.items():
        start = s * post.PERIOD + post.PULSE_START
        inside = (time >= s * post.PERIOD) & (time < (s + 1) * post.PERIOD)
        rise = np.clip((time - start - lags[name]) / width, 0, 1)
        columns[f"v(cap{r}0)"] -= np.where(inside, GAINS[r] * charge * rise, 0)
        flowing = (time >= start) & (time < start + width)
        columns["v(line)"] -= np.where(flowing, charge / width * post.LINE_RESISTANCE, 0)
    s, charge, _, _ = post.PULSES["large"]
    after = (time >= (s + 1) * post.PERIOD) & (time < (s + 2) * post.PERIOD)
    ramp = (time - (s + 1) * post.PERIOD) / post.SLICE_END
    columns["v(cap01)"] -= np.where(after, GAINS[0] * carry * charge * ramp, 0)
    columns["v(cap41)"] -= np.where(after, GAINS[4] * top_carry * charge * ramp, 0)
    columns["v(xcore.vg)"] += np.where(after, vg_step, 0)
    return np.column_stack([time] + [columns[name] for name in post.COLUMNS])


def write(path, data):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(post.COLUMNS) + "\n")
        np.savetxt(handle, data)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "front_end_lag_post.py")],
                          capture_output=True, text=True, env=environment)


class Lag(unittest.TestCase):
    def test_known_lags(self):
        figures = post.lag_figures(record())
        for name in post.LAG_PULSES:
            self.assertAlmostEqual(figures[f"pin_lag_{name}_ns"], LAGS[name] * 1e9, delta=0.05)
            # the source's ramps put its centroid half a ramp after the rectangle's
            self.assertAlmostEqual(figures[f"source_lag_{name}_ns"], LAGS[name] * 1e9 - 0.5, delta=0.05)

    def test_unequal_lags_either_way(self):
        swapped = dict(LAGS, small=LAGS["large"], large=LAGS["small"])
        figures = post.lag_figures(record(lags=swapped))
        self.assertAlmostEqual(figures["pin_lag_small_ns"], 5, delta=0.05)
        self.assertAlmostEqual(figures["pin_lag_large_ns"], 15, delta=0.05)


class Settle(unittest.TestCase):
    def test_known_settling(self):
        figures = post.settle_figures(record())
        for name in post.LAG_PULSES:
            _, _, width, _ = post.PULSES[name]
            expected = LAGS[name] - (1 - post.SETTLED) * width - post.RAMP
            self.assertAlmostEqual(figures[f"settle_{name}_ns"], expected * 1e9, delta=0.05)

    def test_later_arrival_settles_later(self):
        figures = post.settle_figures(record(lags=dict(LAGS, short=20e-9)))
        self.assertAlmostEqual(figures["settle_short_ns"], 18.9, delta=0.05)


class Shape(unittest.TestCase):
    def test_known_shape(self):
        figures = post.shape_figures(record())
        # 3 ns of lag over a 10 ns pulse, 12 ns over 50 ns
        expected = {"short": [0, 0, 20, 50], "long": [0, 0, 0, 0]}
        for name, shares in expected.items():
            for delay, share in zip(post.SHAPE_TIMES, shares):
                self.assertAlmostEqual(figures[f"shape_{name}_{delay * 1e9:.0f}ns_pct"], share, delta=0.1)

    def test_early_arrival(self):
        figures = post.shape_figures(record(lags=dict(LAGS, long=0.0)))
        self.assertAlmostEqual(figures["shape_long_5ns_pct"], 10, delta=0.1)
        self.assertAlmostEqual(figures["shape_long_8ns_pct"], 16, delta=0.1)


class Recovery(unittest.TestCase):
    def test_known_deficit(self):
        figures = post.recovery_figures(record())
        self.assertAlmostEqual(figures["gain_v_per_pc"], GAINS[0] * 1e-12, delta=0.001)
        self.assertAlmostEqual(figures["after_large_pct"], -0.75, delta=0.005)
        self.assertAlmostEqual(figures["after_large_fc"], -67.5, delta=0.5)
        self.assertAlmostEqual(figures["after_large_range4_pct"], -1.0, delta=0.005)
        self.assertAlmostEqual(figures["after_large_vg_mv"], -30, delta=0.01)
        self.assertAlmostEqual(figures["after_large_in_mv"], 0, delta=0.01)

    def test_positive_carry(self):
        figures = post.recovery_figures(record(carry=0.004, vg_step=0.01, top_carry=0.002))
        self.assertAlmostEqual(figures["after_large_pct"], 0.4, delta=0.005)
        self.assertAlmostEqual(figures["after_large_range4_pct"], 0.2, delta=0.005)
        self.assertAlmostEqual(figures["after_large_vg_mv"], 10, delta=0.01)

    def test_no_signal_fails(self):
        data = record()
        data[:, 1 + post.COLUMNS.index("v(cap00)")] = 1.8
        with self.assertRaises(ValueError):
            post.recovery_figures(data)


class Record(unittest.TestCase):
    def test_end_to_end(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "front_end_lag.txt"), record())
            result = run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("pin_lag_small_ns = 15", result.stdout)
            self.assertIn("after_large_pct = -0.75", result.stdout)

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            data = record()
            write(os.path.join(folder, "front_end_lag.txt"), data[: len(data) // 2])
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_wrong_columns_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "front_end_lag.txt")
            with open(path, "w") as handle:
                handle.write("time v(vdd) v(in)\n0 1.8 0.45\n")
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run_post(folder).returncode, 0)

    def test_garbled_record_fails(self):
        self.assertNotEqual(run_post(os.path.join(CASES, "garbled")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
