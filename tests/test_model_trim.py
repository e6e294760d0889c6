import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import parameters  # noqa: E402
import trim  # noqa: E402


def recorder(offset, slope=0.004):
    reads = []

    def read(code):
        reads.append(code)
        return offset + slope * code
    return read, reads


class Bisection(unittest.TestCase):
    def test_nearer_below(self):
        read, reads = recorder(0.2505)
        self.assertEqual(trim.bisect(read, 0.3)[0], 12)
        self.assertEqual(reads[:5], [16, 8, 12, 14, 13])

    def test_nearer_above(self):
        read, _ = recorder(0.2495)
        code, pedestal = trim.bisect(read, 0.3)
        self.assertEqual(code, 13)
        self.assertAlmostEqual(pedestal, 0.3015)

    def test_ends(self):
        read, _ = recorder(0.1)
        self.assertEqual(trim.bisect(read, 0.3)[0], 31)
        read, _ = recorder(0.35)
        self.assertEqual(trim.bisect(read, 0.3)[0], 0)

    def test_at_most_seven_reads(self):
        for offset in (0.19, 0.2505, 0.2995, 0.31):
            read, reads = recorder(offset)
            trim.bisect(read, 0.3)
            self.assertLessEqual(len(reads), 7)

    def test_monotonic(self):
        self.assertTrue(trim.monotonic({8: 0.28, 16: 0.29, 24: 0.30}))
        self.assertFalse(trim.monotonic({8: 0.28, 16: 0.31, 24: 0.30}))

    def test_floor(self):
        self.assertAlmostEqual(trim.floor_drop(1.8), 0.3)


class Deck(unittest.TestCase):
    def test_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            open(header, "w").close()
            environment = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header, "SIGNOFF_VDD": "1.8"}
            start = {node: 0.5 + k * 0.01 for k, node in enumerate(parameters.REFERENCE_NODES)}
            early = trim.trim_deck(environment, 21, start)
        self.assertIn("rtrim0 logic_high trim0 200", early)
        self.assertIn("rtrim2 logic_high trim2 200", early)
        self.assertIn("rtrim1 vss trim1 200", early)
        self.assertIn("meas tran early_seen0 find v(cap00) at=649.0n", early)
        self.assertIn("meas tran early_held1 find v(cap01) at=610.0n", early)
        self.assertIn("print early_held", early)
        self.assertIn(".ic v(xbias.held)=0.500000 v(xbias.xloop.amp)=0.510000", early)
        initial = [line for line in early.splitlines() if line.startswith(".ic")]
        self.assertEqual(len(initial), 1)
        self.assertNotIn("{", initial[0])
        self.assertNotIn("iin", early)

    def test_missing_corner(self):
        with self.assertRaises(parameters.SimulationError):
            trim.search(tempfile.gettempdir(), {"SIGNOFF_VDD": "1.8"})


if __name__ == "__main__":
    unittest.main()
