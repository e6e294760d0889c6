import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import channel_post  # noqa: E402
import reconstruction as recon  # noqa: E402

NOMINAL = os.path.join(HERE, "cases", "model_nominal.txt")
SOURCES = [os.path.join(ROOT, name) for name in
           ("model/model_run.sv", "model/channel_model.sv", "rtl/channel_logic.sv")]


class ModelRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = os.path.join(cls.folder.name, "model_run")
        subprocess.run(["iverilog", "-g2012", "-o", cls.program] + SOURCES, check=True,
                       capture_output=True, timeout=120)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, charges, *arguments, parameters=NOMINAL):
        path = os.path.join(self.folder.name, "charges.txt")
        with open(path, "w") as handle:
            handle.write("".join("%.9e\n" % charge for charge in charges))
        return subprocess.run(["vvp", "-n", self.program, "+parameters=" + parameters,
                               "+charges=" + path] + list(arguments),
                              capture_output=True, text=True, timeout=300)

    def codes(self, charges):
        run = self.run_model(charges)
        self.assertEqual(run.returncode, 0, run.stderr)
        _, slices = recon.parse_run(run.stdout)
        self.assertEqual(len(slices), len(charges))
        self.assertTrue(all(s["valid"] and s["capid"] == s["index"] % 4 for s in slices))
        return [(s["exponent"], s["mantissa"]) for s in slices]

    def test_hand_computed_codes(self):
        # 150 fC: held 0.275 + 0.1111 = 0.3861 V, seen 0.4026 V, mantissa 5.47
        # 2 pC: held 0.0688 + 0.3704 = 0.4391 V, seen 0.4515 V, mantissa 8.08
        # 9 pC: held 0.0172 + 0.4167 = 0.4339 V, seen 0.4405 V, mantissa 7.49
        # 20 pC: range 4 at 0.943 V lies above the window
        codes = self.codes([0, 150e-15, 0, 2e-12, 0, 9e-12, 0, 20e-12, 0])
        self.assertEqual(codes[1::2], [(0, 5), (2, 8), (4, 7), (4, 15)])
        self.assertEqual(codes[0::2], [(0, 0)] * 5)

    def test_main_sequence_meets_the_nominal_codes(self):
        codes = self.codes(channel_post.SEQUENCE)
        self.assertEqual(codes, [channel_post.nominal_code(1.8, charge) for charge in channel_post.SEQUENCE])

    def test_slice_table(self):
        table = os.path.join(self.folder.name, "table.txt")
        run = self.run_model([0, 150e-15, 2e-12], "+table=" + table)
        self.assertEqual(run.returncode, 0, run.stderr)
        with open(table) as handle:
            self.assertEqual(handle.read().split("\n"), ["0 0 0 0 1", "1 1 0 5 1", "2 2 2 8 1", ""])

    def test_calibration_of_the_nominal_model(self):
        run = self.run_model([0], "+calibrate")
        self.assertEqual(run.returncode, 0, run.stderr)
        transitions, _ = recon.parse_run(run.stdout)
        constants = recon.calibrate(transitions)
        for r in range(5):
            for c in range(4):
                self.assertAlmostEqual(recon.bin_charge(constants, r, c) / channel_post.bin_charge(1.8, r),
                                       1, delta=1e-6)

    def sweep_ratio(self, parameters):
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(recon.main(["reconstruction.py", parameters, self.program]), 0)
        lines = output.getvalue().splitlines()
        self.assertTrue(lines[-1].startswith("recon_ratio = "))
        worst = [line for line in lines if line.startswith("worst pulse")]
        self.assertEqual(len(worst), 1)
        return float(lines[-1].split()[-1]), worst[0]

    def test_sweep_of_the_nominal_model(self):
        # a noiseless model misses by at most half a bin: 25.9 fC at 482 fC on range 1
        ratio, worst = self.sweep_ratio(NOMINAL)
        self.assertAlmostEqual(ratio, 25.91 / (27.42 + 4.82), delta=0.002)
        self.assertIn("482.45 fC on range 1", worst)

    def test_sweep_catches_a_gain_step_at_a_boundary(self):
        # range 4 takes over below its floor, and 5.6 pC reads 6.05 pC
        ratio, worst = self.sweep_ratio(os.path.join(HERE, "cases", "model_range3_gain_high.txt"))
        self.assertGreater(ratio, 1.5)
        self.assertIn("on range 4", worst)

    def test_garbled_inputs_fail(self):
        garbled = os.path.join(self.folder.name, "garbled.txt")
        for text in ("gain 0 0\n", "gain 0 0 x\n", "offset 0 0 1\n", "gain 5 0 1e12\n", "clamp_drop 0 1 1.0\n",
                     "flash_threshold 15 0 0.5\n", "gain 0 0 1e12 1e12\n"):
            with open(garbled, "w") as handle:
                handle.write(text)
            self.assertNotEqual(self.run_model([0], parameters=garbled).returncode, 0, text)
        self.assertNotEqual(self.run_model([0], parameters="/nonexistent/parameters.txt").returncode, 0)
        with open(garbled, "w") as handle:
            handle.write("0\n1e-12 2e-12\n")
        run = subprocess.run(["vvp", "-n", self.program, "+parameters=" + NOMINAL, "+charges=" + garbled],
                             capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
