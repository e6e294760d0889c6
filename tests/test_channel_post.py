import io
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import channel_post as post  # noqa: E402

VDD = 1.8


def word(capid, exponent, mantissa, valid=True):
    return {"capid": capid, "exponent": exponent, "mantissa": mantissa, "valid": valid}


def nominal_words(charges):
    words = []
    for k, charge in enumerate(charges):
        exponent, mantissa = post.nominal_code(VDD, charge)
        words.append(word(k % 4, exponent, mantissa))
    return words


class TransferFunction(unittest.TestCase):
    def test_pedestals_halve_below_the_seen_floor(self):
        # 0.3 V seen is 0.275 V held once 50 fF at 0.6 V has shared with 0.60 pF
        self.assertEqual([round(p, 6) for p in post.pedestals(VDD)], [0.275, 0.1375, 0.06875, 0.034375, 0.017187])
        self.assertAlmostEqual(post.seen(VDD, 0, 0.275), 0.3, places=12)

    def test_sharing_pulls_towards_the_top(self):
        self.assertGreater(post.seen(VDD, 2, 0.4), 0.4)
        self.assertLess(post.seen(VDD, 2, 0.7), 0.7)
        self.assertAlmostEqual(post.seen(VDD, 2, 0.6), 0.6, places=12)

    def test_bins(self):
        self.assertAlmostEqual(post.bin_charge(VDD, 0), 27.421875e-15, delta=1e-18)
        self.assertAlmostEqual(post.bin_charge(VDD, 4), 421.875e-15, delta=1e-17)

    def test_decode_of_code_zero(self):
        self.assertAlmostEqual(post.decode(VDD, 0, 0), 13.7109375e-15, delta=1e-18)

    def test_one_picocoulomb_lands_near_the_top_of_range_one(self):
        self.assertEqual(post.nominal_code(VDD, 1e-12), (1, 11))

    def test_decode_inverts_the_nominal_code(self):
        for charge in post.SEQUENCE:
            exponent, mantissa = post.nominal_code(VDD, charge)
            self.assertLessEqual(abs(post.decode(VDD, exponent, mantissa) - charge),
                                 post.bin_charge(VDD, exponent))


class Figures(unittest.TestCase):
    def test_nominal_codes_give_no_error(self):
        words = nominal_words(post.SEQUENCE)
        self.assertEqual(post.code_errors(VDD, words, post.SEQUENCE), 0)
        self.assertEqual(post.function_errors(VDD, words, post.SEQUENCE), 0)

    def test_three_bins_off_is_an_error_two_is_not(self):
        charges = [1.5e-12]
        exponent, mantissa = post.nominal_code(VDD, charges[0])
        self.assertEqual(post.code_errors(VDD, [word(0, exponent, mantissa + 2)], charges), 0)
        self.assertEqual(post.code_errors(VDD, [word(0, exponent, mantissa + 3)], charges), 1)
        self.assertEqual(post.code_errors(VDD, [word(0, exponent, mantissa - 3)], charges), 1)

    def test_wrong_range_is_an_error(self):
        charges = [1.5e-12]
        exponent, mantissa = post.nominal_code(VDD, charges[0])
        self.assertEqual(post.code_errors(VDD, [word(0, exponent + 1, mantissa)], charges), 1)

    def test_function_faults(self):
        charges = post.SEQUENCE
        words = nominal_words(charges)
        words[5]["capid"] = 3
        self.assertEqual(post.function_errors(VDD, words, charges), 1)
        words = nominal_words(charges)
        words[0] = word(0, 1, 0)
        self.assertGreaterEqual(post.function_errors(VDD, words, charges), 1)
        words = nominal_words(charges)
        words[7]["valid"] = False
        self.assertEqual(post.function_errors(VDD, words, charges), 1)

    def test_order_break_either_way(self):
        charges = [1.5e-12, 2e-12]
        low = post.nominal_code(VDD, charges[0])
        high = post.nominal_code(VDD, charges[1])
        good = [word(0, *low), word(1, *high)]
        swapped = [word(0, *high), word(1, *low)]
        self.assertEqual(post.function_errors(VDD, good, charges), 0)
        self.assertEqual(post.function_errors(VDD, swapped, charges), 1)
        reversed_words = [word(0, *high), word(1, *low)]
        self.assertEqual(post.function_errors(VDD, reversed_words, charges[::-1]), 0)
        reversed_swapped = [word(0, *low), word(1, *high)]
        self.assertEqual(post.function_errors(VDD, reversed_swapped, charges[::-1]), 1)


def write_waves(path, levels, current=-100e-6, drops=(0.30, 0.31, 0.305, 0.30)):
    """A run whose outputs hold one word for every slice."""
    time = np.linspace(0, 5.9e-6, 5901)
    columns = ["time"] + post.OUTPUTS + ["cap00", "cap01", "cap02", "cap03", "i(vdd)"]
    table = np.zeros((time.size, len(columns)))
    table[:, 0] = time
    for k in range(len(post.SEQUENCE)):
        start = post.FIRST_EDGE + (k + post.PIPELINE) * post.PERIOD
        mask = (time >= start) & (time < start + post.PERIOD)
        for column, name in enumerate(post.OUTPUTS, start=1):
            table[mask, column] = levels(k)[name]
    for capid in range(4):
        table[:, len(post.OUTPUTS) + 1 + capid] = VDD - drops[capid]
    table[:, -1] = current
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, table)


def levels_of(words):
    def levels(k):
        bits = {}
        w = words[k]
        for n in range(2):
            bits["capid%d" % n] = VDD * ((w["capid"] >> n) & 1)
        for n in range(3):
            bits["exponent%d" % n] = VDD * ((w["exponent"] >> n) & 1)
        for n in range(4):
            bits["mantissa%d" % n] = VDD * ((w["mantissa"] >> n) & 1)
        bits["valid"] = VDD
        return bits
    return levels


class Waves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "channel_waves.txt")
        self.words = nominal_words(post.SEQUENCE)

    def test_codes_are_read_back(self):
        write_waves(self.path, levels_of(self.words))
        slices = post.read_codes(post.read_waves(self.path), VDD, len(post.SEQUENCE))
        self.assertEqual([(s["capid"], s["exponent"], s["mantissa"]) for s in slices],
                         [(w["capid"], w["exponent"], w["mantissa"]) for w in self.words])
        self.assertTrue(all(s["valid"] for s in slices))

    def test_power_and_its_sign(self):
        write_waves(self.path, levels_of(self.words), current=-100e-6)
        self.assertAlmostEqual(post.power_mw(post.read_waves(self.path), VDD), 0.18, places=6)
        write_waves(self.path, levels_of(self.words), current=100e-6)
        self.assertLess(post.power_mw(post.read_waves(self.path), VDD), 0)

    def test_capid_spread_in_both_orders(self):
        write_waves(self.path, levels_of(self.words), drops=(0.30, 0.31, 0.305, 0.30))
        first = post.capid_spread_lsb(post.read_waves(self.path), VDD)
        write_waves(self.path, levels_of(self.words), drops=(0.31, 0.30, 0.30, 0.305))
        second = post.capid_spread_lsb(post.read_waves(self.path), VDD)
        self.assertAlmostEqual(first, 0.01 / 0.01875, places=3)
        self.assertAlmostEqual(second, first, places=6)

    def test_half_level_bit_is_invalid(self):
        def levels(k):
            bits = levels_of(self.words)(k)
            if k == 9:
                bits["mantissa2"] = VDD / 2
            return bits
        write_waves(self.path, levels)
        slices = post.read_codes(post.read_waves(self.path), VDD, len(post.SEQUENCE))
        self.assertFalse(slices[9]["valid"])
        self.assertTrue(slices[8]["valid"])

    def test_missing_file_fails(self):
        with self.assertRaises(post.InputError):
            post.read_waves(os.path.join(self.folder, "absent.txt"))

    def test_garbled_file_fails(self):
        with open(self.path, "w") as handle:
            handle.write("time v(capid0)\n1e-9 0.0\n2e-9 garbage\n")
        with self.assertRaises(post.InputError):
            post.read_waves(self.path)

    def test_short_run_fails(self):
        with open(self.path, "w") as handle:
            handle.write("time " + " ".join(post.OUTPUTS) + " i(vdd)\n")
            handle.write("0 " + " ".join("0" for _ in post.OUTPUTS) + " 0\n")
            handle.write("1e-6 " + " ".join("0" for _ in post.OUTPUTS) + " 0\n")
        with self.assertRaises(post.InputError):
            post.read_codes(post.read_waves(self.path), VDD, len(post.SEQUENCE))

    def test_script_exit_codes(self):
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "channel_post.py")
        env = dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_VDD=str(VDD))
        missing = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
        self.assertNotEqual(missing.returncode, 0)
        write_waves(self.path, levels_of(self.words))
        good = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertIn("code_errors = 0", good.stdout)


class Deck(unittest.TestCase):
    def test_deck_pulses_match_the_sequence(self):
        deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "channel.sp")).read()
        body = deck.split("isignal line 0 pwl(")[1].split(")")[0]
        values = body.replace("\n+", " ").split()
        pulses = []
        for k in range(2, len(values), 8):
            start = float(values[k].strip("{}").split("tslice+")[1])
            amplitude = float(values[k + 3])
            pulses.append((round((start - post.FIRST_EDGE) / post.PERIOD), amplitude * 50e-9))
        expected = [(k, q) for k, q in enumerate(post.SEQUENCE) if q > 0]
        self.assertEqual(len(pulses), len(expected))
        for (slot, charge), (k, q) in zip(pulses, expected):
            self.assertEqual(slot, k)
            self.assertAlmostEqual(charge, q, delta=q * 1e-6)


if __name__ == "__main__":
    unittest.main()
