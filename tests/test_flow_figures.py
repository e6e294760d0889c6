import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def run_main(self, arguments):
        output = io.StringIO()
        with redirect_stdout(output):
            status = flow_figures.main(arguments)
        return status, output.getvalue()

    def test_violations_are_counted(self):
        report = write(self.folder, "drc.rpt",
                       "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n")
        self.assertEqual(flow_figures.count_violations(report), 2)
        self.assertEqual(flow_figures.count_violations(write(self.folder, "clean.rpt", "")), 0)

    def test_worst_of_corners_in_both_orders(self):
        report = write(self.folder, "drc.rpt", "")
        slow = write(self.folder, "slow.log", "setup_ns 40.5\nhold_ns 0.30\n")
        fast = write(self.folder, "fast.log", "setup_ns 60.1\nhold_ns -0.12\n")
        for order in ([slow, fast], [fast, slow]):
            status, text = self.run_main([report] + order)
            self.assertEqual(status, 0)
            self.assertIn("worst_slack_ns = -0.1200", text)
            self.assertIn("violations = 0", text)

    def test_setup_can_be_the_worst(self):
        report = write(self.folder, "drc.rpt", "")
        slow = write(self.folder, "slow.log", "setup_ns 2.25\nhold_ns 4.0\n")
        status, text = self.run_main([report, slow])
        self.assertIn("worst_slack_ns = 2.2500", text)

    def test_missing_inputs_fail(self):
        slow = write(self.folder, "slow.log", "setup_ns 1\nhold_ns 1\n")
        self.assertEqual(self.run_main([os.path.join(self.folder, "none.rpt"), slow])[0], 1)
        report = write(self.folder, "drc.rpt", "")
        self.assertEqual(self.run_main([report, os.path.join(self.folder, "none.log")])[0], 1)

    def test_garbled_log_fails(self):
        report = write(self.folder, "drc.rpt", "")
        self.assertEqual(self.run_main([report, write(self.folder, "a.log", "setup_ns nan-ish\nhold_ns 1\n")])[0], 1)
        self.assertEqual(self.run_main([report, write(self.folder, "b.log", "hold_ns 1\n")])[0], 1)
        self.assertEqual(self.run_main([report, write(self.folder, "d.log", "setup_ns nan\nhold_ns 1\n")])[0], 1)
        self.assertEqual(self.run_main([report, write(self.folder, "c.log", "Error: no spef\n")])[0], 1)


if __name__ == "__main__":
    unittest.main()
