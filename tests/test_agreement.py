import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import agreement  # noqa: E402
import channel_post  # noqa: E402

NOMINAL = os.path.join(HERE, "cases", "model_nominal.txt")
CHANNEL_LOG = os.path.join(HERE, "cases", "channel_nominal_post.log")
VDD = 1.8


def nominal_table(charges):
    table = {}
    for k, charge in enumerate(charges):
        exponent, mantissa = channel_post.nominal_code(VDD, charge)
        table[k] = {"capid": k % 4, "exponent": exponent, "mantissa": mantissa, "valid": True}
    return table


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Decoding(unittest.TestCase):
    def setUp(self):
        self.parameters = agreement.read_parameters(NOMINAL)

    def test_nominal_file_decodes_as_the_channel_bench(self):
        for exponent in range(5):
            self.assertAlmostEqual(agreement.bin_charge(self.parameters, 2, exponent),
                                   channel_post.bin_charge(VDD, exponent), delta=1e-20)
            for mantissa in range(16):
                self.assertAlmostEqual(agreement.decode(self.parameters, 1, exponent, mantissa),
                                       channel_post.decode(VDD, exponent, mantissa), delta=1e-20)

    def test_known_codes(self):
        self.assertAlmostEqual(agreement.decode(self.parameters, 0, 0, 0), 13.7109375e-15, delta=1e-21)
        self.assertAlmostEqual(agreement.bin_charge(self.parameters, 3, 4), 421.875e-15, delta=1e-20)

    def test_boundaries(self):
        # range 0 reaches 0.6 V from its 0.275 V pedestal at 0.325 V / 0.7407 V/pC
        found = agreement.boundaries(self.parameters, 0)
        self.assertAlmostEqual(found[0], 438.75e-15, delta=1e-19)
        self.assertAlmostEqual(found[1], 1.24875e-12, delta=1e-19)
        self.assertEqual(len(found), 4)


class Disagreement(unittest.TestCase):
    def setUp(self):
        self.parameters = agreement.read_parameters(NOMINAL)
        self.charges = list(channel_post.SEQUENCE)

    def count(self, transistors, model):
        return len(agreement.disagreements(self.parameters, self.charges, transistors, model))

    def both_orders(self, changed):
        base = nominal_table(self.charges)
        return self.count(base, changed), self.count(changed, base)

    def test_same_codes_agree(self):
        self.assertEqual(self.both_orders(nominal_table(self.charges)), (0, 0))

    def test_one_code_apart_agrees(self):
        changed = nominal_table(self.charges)
        changed[12]["mantissa"] += 1
        self.assertEqual(self.both_orders(changed), (0, 0))

    def test_one_code_apart_agrees_with_uneven_codes(self):
        # code 7 twice as wide: neighbours' centres lie 1.5 mean steps apart
        threshold = self.parameters["flash_threshold"]
        step = (threshold[-1, 0] - threshold[0, 0]) / 14
        threshold[7:, 0] += step
        changed = nominal_table(self.charges)
        changed[12]["mantissa"] += 1
        self.assertEqual(self.both_orders(changed), (0, 0))
        changed[12]["mantissa"] += 1
        self.assertEqual(self.both_orders(changed), (1, 1))

    def test_two_codes_apart_disagree(self):
        changed = nominal_table(self.charges)
        changed[12]["mantissa"] += 2
        self.assertEqual(self.both_orders(changed), (1, 1))

    def test_range_may_differ_next_to_a_boundary(self):
        # 6 pC lies 0.11 pC below range 3's top, within one 0.42 pC bin of range 4
        changed = nominal_table(self.charges)
        self.assertEqual((changed[13]["exponent"], changed[13]["mantissa"]), (3, 15))
        changed[13]["exponent"], changed[13]["mantissa"] = 4, 0
        self.assertEqual(self.both_orders(changed), (0, 0))

    def test_range_away_from_a_boundary_disagrees(self):
        # for 2 pC, (1, 15) and (2, 0) decode to 1.221 and 1.169 pC, within one 110 fC bin of
        # range 2, but 2 pC lies 0.75 pC above range 1's top
        low, high = nominal_table(self.charges), nominal_table(self.charges)
        low[9]["exponent"], low[9]["mantissa"] = 1, 15
        high[9]["exponent"], high[9]["mantissa"] = 2, 0
        self.assertEqual((self.count(low, high), self.count(high, low)), (1, 1))
        found = agreement.disagreements(self.parameters, self.charges, low, high)
        self.assertIn("ranges differ", found[0][1])

    def test_codes_ranges_apart_disagree(self):
        # (3, 0) decodes to 2.708 pC against 2.046 pC for (2, 8)
        changed = nominal_table(self.charges)
        self.assertEqual((changed[9]["exponent"], changed[9]["mantissa"]), (2, 8))
        changed[9]["exponent"], changed[9]["mantissa"] = 3, 0
        self.assertEqual(self.both_orders(changed), (1, 1))
        self.assertAlmostEqual(agreement.decode(self.parameters, 1, 3, 0), 2.708e-12, delta=1e-15)

    def test_invalid_code_disagrees(self):
        changed = nominal_table(self.charges)
        changed[5]["valid"] = False
        self.assertEqual(self.both_orders(changed), (1, 1))

    def test_misaligned_tables_fail(self):
        changed = nominal_table(self.charges)
        changed[6]["capid"] = 3
        with self.assertRaises(agreement.InputError):
            self.both_orders(changed)

    def test_missing_slice_fails(self):
        changed = nominal_table(self.charges)
        del changed[15]
        with self.assertRaises(agreement.InputError):
            self.both_orders(changed)


class Files(unittest.TestCase):
    def test_garbled_parameter_files_fail(self):
        with open(NOMINAL) as handle:
            lines = handle.read().splitlines()
        for text in ("\n".join(lines[1:]), "\n".join(lines + ["gain 0 0"]), "\n".join(lines + ["gain 0 x 1"]),
                     "\n".join(lines + ["gain 5 0 1e12"]), "\n".join(lines + ["offset 0 0 1"]),
                     "\n".join(lines + ["gain 0 0 -1e12"])):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(agreement.InputError, msg=text[-40:]):
                    agreement.read_parameters(write(folder, "parameters.txt", text))

    def test_missing_files_fail(self):
        for reader in (agreement.read_parameters, agreement.read_table, agreement.read_charges,
                       agreement.table_from_log):
            with self.assertRaises(agreement.InputError):
                reader("/nonexistent/slices.txt")

    def test_garbled_tables_fail(self):
        for text in ("0 0 0 0\n", "0 0 0 16 1\n", "0 4 0 0 1\n", "0 0 0 0 1\n0 1 0 0 1\n", "0 0 a 0 1\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(agreement.InputError, msg=text):
                    agreement.read_table(write(folder, "table.txt", text))

    def test_garbled_charges_fail(self):
        for text in ("", "1e-12\nx\n", "1e-12 2e-12\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(agreement.InputError, msg=text):
                    agreement.read_charges(write(folder, "charges.txt", text))

    def test_channel_log(self):
        rows = agreement.table_from_log(CHANNEL_LOG)
        self.assertEqual(len(rows), 16)
        self.assertEqual(rows[7], (7, 600e-15, 3, 1, 4, 1))

    def test_channel_log_of_the_transistors(self):
        rows = agreement.table_from_log(os.path.join(HERE, "cases", "channel_tt_post.log"))
        self.assertEqual(len(rows), 16)
        self.assertEqual(rows[11], (11, 3200e-15, 3, 3, 3, 1))
        self.assertEqual(rows[14], (14, 9000e-15, 2, 4, 6, 1))

    def test_channel_log_invalid_slice(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "post.log", "slice 0:    20.0 fC  capid 2  code (0,  1)  decoded    41.1 fC  invalid\n")
            self.assertEqual(agreement.table_from_log(path), [(0, 20e-15, 2, 0, 1, 0)])

    def test_garbled_channel_logs_fail(self):
        for text in ("power_mw = 0.5\n", "slice 0:    20.0 fC  capid 2  code (0, x)  decoded    41.1 fC\n",
                     "slice 1:    20.0 fC  capid 2  code (0,  1)  decoded    41.1 fC\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(agreement.InputError, msg=text):
                    agreement.table_from_log(write(folder, "post.log", text))

    def test_log_of_other_charges_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            charges = write(folder, "charges.txt", "\n".join(["0"] * 16) + "\n")
            with redirect_stdout(io.StringIO()):
                self.assertEqual(agreement.main(["agreement.py", "slices", CHANNEL_LOG, charges]), 1)

    def test_compare_prints_the_count(self):
        with tempfile.TemporaryDirectory() as folder:
            charges = write(folder, "charges.txt", "".join("%.9e\n" % q for q in channel_post.SEQUENCE))
            lines = []
            for k, row in sorted(nominal_table(channel_post.SEQUENCE).items()):
                mantissa = row["mantissa"] + (3 if k == 8 else 0)
                lines.append("%d %d %d %d 1" % (k, row["capid"], row["exponent"], mantissa))
            model = write(folder, "model.txt", "\n".join(lines) + "\n")
            output = io.StringIO()
            with redirect_stdout(output):
                transistors = io.StringIO()
                with redirect_stdout(transistors):
                    self.assertEqual(agreement.main(["agreement.py", "slices", CHANNEL_LOG, charges]), 0)
                table = write(folder, "transistors.txt", transistors.getvalue())
                self.assertEqual(agreement.main(["agreement.py", "compare", NOMINAL, charges, table, model]), 0)
            text = output.getvalue()
            self.assertIn("pulse 8: 1500.0 fC", text)
            self.assertTrue(text.rstrip().endswith("model_disagree = 1"))


if __name__ == "__main__":
    unittest.main()
