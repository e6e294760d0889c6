import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import performance_table as table  # noqa: E402

CASES = os.path.join(HERE, "cases", "performance")
LIMITS = os.path.join(CASES, "limits.toml")


class PerformanceTableTest(unittest.TestCase):

    def lines(self, values):
        return table.table(table.read_rows(LIMITS), table.read_values(os.path.join(CASES, values)))

    def test_margins(self):
        lines = {(line[0], line[1]): line for line in self.lines("values.csv")}
        self.assertEqual(len(lines), 8)
        self.assertEqual(lines[("dnl", "tt")][3], "0.44 (worst of 2)")
        self.assertEqual(lines[("carry", "tt")][4], "0.72")
        self.assertEqual(lines[("carry", "ff_hot")][4], "-0.1")
        self.assertEqual(lines[("carry", "ff_hot")][6], "missed")
        self.assertEqual(lines[("stability", "ff_hot")][4], "19")
        self.assertEqual(lines[("stability", "tt")][6], "met")
        self.assertEqual(lines[("power", "tt")][2], "at most 0.9")
        self.assertEqual(lines[("power", "tt")][5], "whole channel, extracted core")

    def test_worst_sample_in_both_orders(self):
        for name in ("samples_rising.csv", "samples_falling.csv"):
            values = table.read_values(os.path.join(CASES, name))
            rows = table.read_rows(LIMITS)
            self.assertEqual(table.worst(rows[0], values[("carry", "tt")])[0], 1.2)
            self.assertEqual(table.worst(rows[1], values[("stability", "tt")])[0], 50)

    def test_missing_corner_fails(self):
        with self.assertRaises(table.InputError):
            self.lines("samples_rising.csv")

    def test_garbled_and_missing_inputs_fail(self):
        with self.assertRaises(table.InputError):
            table.read_values(os.path.join(CASES, "garbled.csv"))
        with self.assertRaises(table.InputError):
            table.read_values(os.path.join(CASES, "absent.csv"))
        result = subprocess.run([sys.executable, os.path.join(HERE, "..", "doc", "performance_table.py"),
                                 "run", os.path.join(CASES, "garbled.csv"), "--", LIMITS],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
