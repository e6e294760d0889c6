import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import reconstruction as recon  # noqa: E402


def transitions_for(gains, pedestals):
    """Exact transitions of a linear code, pedestal + gain * charge, on every range and CapID."""
    found = {}
    for r in range(5):
        for c in range(4):
            for m in (recon.LOW_MANTISSA, recon.HIGH_MANTISSA):
                charge = (m - pedestals[r]) / gains[r]
                found[(r, c, m)] = (charge, (r, m - 1), (r, m))
    return found


def pulse(charge, capid, exponent, mantissa, valid=True, index=0):
    return {"index": index, "charge": charge, "capid": capid, "exponent": exponent,
            "mantissa": mantissa, "valid": valid}


# bins of 25, 50, 100, 200 and 400 fC
GAINS = [4e13, 2e13, 1e13, 5e12, 2.5e12]
PEDESTALS = [0.0, -8.0, -10.0, -12.0, -14.0]


class Sweep(unittest.TestCase):
    def test_ends_and_steps(self):
        charges = recon.sweep_charges()
        self.assertAlmostEqual(charges[0], 20e-15, delta=1e-24)
        self.assertAlmostEqual(charges[-1], 9e-12, delta=1e-21)
        ratios = [b / a for a, b in zip(charges, charges[1:])]
        self.assertLessEqual(max(ratios), 1.02)
        self.assertGreater(min(ratios), 1.0199)
        self.assertEqual(len(charges), 310)

    def test_pulses_follow_an_empty_slice_and_turn_over_every_capid(self):
        slices = recon.sweep_slices([1e-12, 2e-12, 3e-12, 4e-12])
        pulses = [k for k, charge in enumerate(slices) if charge > 0]
        self.assertTrue(all(slices[k - 1] == 0 for k in pulses))
        self.assertEqual(sorted(k % 4 for k in pulses), [0, 1, 2, 3])


def with_top_codes(found, start_codes=15.0, handover_codes=17.0):
    """Top code of ranges 0 to 3 from start_codes to handover_codes of each range's gain."""
    for r in range(4):
        for c in range(4):
            start = (start_codes - PEDESTALS[r]) / GAINS[r]
            handover = (handover_codes - PEDESTALS[r]) / GAINS[r]
            found[(r, c, 15)] = (start, (r, 14), (r, 15))
            found[(r + 1, c, 0)] = (handover, (r, 15), (r + 1, 3))
    return found


class TopCode(unittest.TestCase):
    def test_centre_and_width(self):
        found = with_top_codes(transitions_for(GAINS, PEDESTALS))
        tops = recon.top_codes(found)
        constants = recon.calibrate(found)
        # range 1: code 15 from 1150 to 1250 fC, two 50 fC steps
        centre, width = tops[(1, 2)]
        self.assertAlmostEqual(centre, 1.2e-12, delta=1e-21)
        self.assertAlmostEqual(width, 100e-15, delta=1e-21)
        self.assertAlmostEqual(recon.reconstruct(constants, 2, 1, 15, tops), 1.2e-12, delta=1e-21)
        # 1240 fC misses by 40 fC: own bin allows 50 + 12.4 fC, a ladder step 25 + 12.4 fC
        near_top = pulse(1.24e-12, 2, 1, 15)
        self.assertAlmostEqual(recon.error_ratio(constants, near_top, tops), 40 / 62.4, delta=1e-6)
        self.assertAlmostEqual(recon.error_ratio(constants, near_top, tops, own_bin=False), 40 / 37.4,
                               delta=1e-6)

    def test_missing_or_inverted_transitions_fail(self):
        found = with_top_codes(transitions_for(GAINS, PEDESTALS))
        del found[(3, 1, 0)]
        with self.assertRaises(recon.InputError):
            recon.top_codes(found)
        inverted = with_top_codes(transitions_for(GAINS, PEDESTALS), 15.0, 14.5)
        with self.assertRaises(recon.InputError):
            recon.top_codes(inverted)

    def test_top_code_without_calibration_fails(self):
        found = with_top_codes(transitions_for(GAINS, PEDESTALS))
        found[(2, 0, 0)] = (found[(2, 0, 0)][0], (1, 14), (2, 0))
        tops = recon.top_codes(found)
        with self.assertRaises(recon.InputError):
            recon.reconstruct(recon.calibrate(found), 0, 1, 15, tops)


class Calibration(unittest.TestCase):
    def test_two_transitions_give_gain_and_pedestal(self):
        found = transitions_for(GAINS, PEDESTALS)
        # range 2 reaches mantissa 4 at 1.4 pC and 14 at 2.4 pC
        found[(2, 1, 4)] = (1.4e-12, (2, 3), (2, 4))
        found[(2, 1, 14)] = (2.4e-12, (2, 13), (2, 14))
        constants = recon.calibrate(found)
        gain, pedestal = constants[(2, 1)]
        self.assertAlmostEqual(gain, 1e13, delta=1e3)
        self.assertAlmostEqual(pedestal, -10.0, places=9)
        self.assertAlmostEqual(recon.bin_charge(constants, 2, 1), 100e-15, delta=1e-21)
        self.assertAlmostEqual(recon.reconstruct(constants, 1, 2, 5), 1.55e-12, delta=1e-20)

    def test_transition_outside_its_range_fails(self):
        found = transitions_for(GAINS, PEDESTALS)
        charge, _, _ = found[(3, 2, 4)]
        found[(3, 2, 4)] = (charge, (2, 15), (3, 5))
        with self.assertRaises(recon.InputError):
            recon.calibrate(found)

    def test_missing_transition_fails(self):
        found = transitions_for(GAINS, PEDESTALS)
        del found[(4, 3, 14)]
        with self.assertRaises(recon.InputError):
            recon.calibrate(found)

    def test_transitions_out_of_order_fail(self):
        found = transitions_for(GAINS, PEDESTALS)
        found[(1, 0, 4)], found[(1, 0, 14)] = (
            (found[(1, 0, 14)][0], (1, 3), (1, 4)), (found[(1, 0, 4)][0], (1, 13), (1, 14)))
        with self.assertRaises(recon.InputError):
            recon.calibrate(found)


class Ratio(unittest.TestCase):
    def setUp(self):
        self.constants = recon.calibrate(transitions_for(GAINS, PEDESTALS))

    def test_half_bin_plus_one_percent(self):
        # code 5 of range 2 reads 1.55 pC; 1.5 pC is 50 fC off against 50 + 15 fC
        ratio = recon.error_ratio(self.constants, pulse(1.5e-12, 1, 2, 5))
        self.assertAlmostEqual(ratio, 50 / 65, places=6)

    def test_one_lowest_range_bin(self):
        # code 0 of range 0 reads 12.5 fC; 20 fC is 7.5 fC off against one 25 fC bin
        ratio = recon.error_ratio(self.constants, pulse(20e-15, 3, 0, 0))
        self.assertAlmostEqual(ratio, 0.3, places=6)

    def test_worst_in_both_orders(self):
        small = pulse(20e-15, 3, 0, 0, index=1)
        large = pulse(1.5e-12, 1, 2, 5, index=3)
        for order in ([small, large], [large, small]):
            ratio, worst = recon.worst_pulse(self.constants, order)
            self.assertAlmostEqual(ratio, 50 / 65, places=6)
            self.assertIs(worst, large)

    def test_empty_slices_are_not_pulses(self):
        ratio, worst = recon.worst_pulse(self.constants, [pulse(0.0, 0, 3, 9), pulse(20e-15, 3, 0, 0)])
        self.assertAlmostEqual(ratio, 0.3, places=6)

    def test_invalid_code_fails(self):
        with self.assertRaises(recon.InputError):
            recon.worst_pulse(self.constants, [pulse(1.5e-12, 1, 2, 5, valid=False)])

    def test_no_pulse_fails(self):
        with self.assertRaises(recon.InputError):
            recon.worst_pulse(self.constants, [pulse(0.0, 0, 0, 0)])


class RunOutput(unittest.TestCase):
    def test_lines(self):
        text = ("transition 2 1 4 1.4e-12 2 3 2 4\n"
                "slice 0 0.000000e+00 0 0 0 1\n"
                "slice 1 1.500000e-12 1 2 5 1\n"
                "model/model_run.sv:193: $finish called at 5451000 (1ps)\n")
        transitions, slices = recon.parse_run(text)
        self.assertEqual(transitions[(2, 1, 4)], (1.4e-12, (2, 3), (2, 4)))
        self.assertEqual(slices[1]["charge"], 1.5e-12)
        self.assertEqual((slices[1]["exponent"], slices[1]["mantissa"]), (2, 5))

    def test_garbled_lines_fail(self):
        for text in ("transition 2 1 4 1.4e-12 2 3\n", "slice 0 0.0 0 0 x 1\n",
                     "slice 0 0.0 0 0 0 1\nslice 2 0.0 2 0 0 1\n",
                     "FATAL: model/channel_model.sv:82: channel_model: unparsed line\n"):
            with self.assertRaises(recon.InputError, msg=text):
                recon.parse_run(text)

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(recon.main(["reconstruction.py", os.path.join(folder, "none.txt"),
                                         os.path.join(folder, "model_run")]), 1)


if __name__ == "__main__":
    unittest.main()
