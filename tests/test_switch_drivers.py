import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import switch_drivers  # noqa: E402


def netlist(decoded=(), missing=None, inverted=None):
    """A gate-level netlist of the switch ports in the flow's style."""
    lines = ["module channel_logic(clk, rst_n, integrate, reset_cap, compare, digitize, range_select);",
             "  input clk;", "  input rst_n;"]
    for port, width in switch_drivers.SWITCH_PORTS.items():
        lines.append("  output [%d:0] %s;" % (width - 1, port))
    n = 0
    for port, width in switch_drivers.SWITCH_PORTS.items():
        for bit in range(width):
            net = "%s[%d]" % (port, bit)
            if net == missing:
                continue
            if net in decoded:
                lines += [
                    "  sky130_fd_sc_hd__dfrtp_1 _%d_ (.CLK(clk), .D(d%d), .Q(count%d), .RESET_B(rst_n));" % (n, n, n),
                    "  sky130_fd_sc_hd__dfrtp_1 _%d_ (.CLK(clk), .D(d%d), .Q(count%d), .RESET_B(rst_n));" % (n + 1, n + 1, n + 1),
                    "  sky130_fd_sc_hd__nor2_1 _%d_ (.A(count%d), .B(count%d), .Y(net%d));" % (n + 2, n, n + 1, n + 2),
                    "  sky130_fd_sc_hd__buf_4 output%d (.A(net%d), .X(%s));" % (n + 3, n + 2, net)]
                n += 4
            elif net == inverted:
                lines += [
                    "  sky130_fd_sc_hd__dfrtp_2 \\%s$_DFF_PN0_  (.CLK(clk), .D(d%d), .Q_N(net%d), .RESET_B(rst_n));" % (net, n, n),
                    "  sky130_fd_sc_hd__inv_2 _%d_ (.A(net%d), .Y(net%d));" % (n + 1, n, n + 1),
                    "  sky130_fd_sc_hd__clkdlybuf4s15_1 output%d (.A(net%d), .X(%s));" % (n + 2, n + 1, net)]
                n += 3
            else:
                lines += ["  sky130_fd_sc_hd__dfstp_1 _%d_ (" % n, "    .CLK(clk),", "    .D(d%d)," % n,
                          "    .Q(%s)," % net, "    .SET_B(rst_n)", "  );"]
                n += 1
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


class SwitchDrivers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, text):
        path = os.path.join(self.folder, "final.v")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_main(self, path):
        output = io.StringIO()
        with redirect_stdout(output):
            status = switch_drivers.main([path])
        return status, output.getvalue()

    def test_flopped_lines_pass(self):
        status, text = self.run_main(self.write(netlist(inverted="compare[2]")))
        self.assertEqual(status, 0)
        self.assertIn("decoded_switch_lines = 0", text)

    def test_decoded_lines_are_counted(self):
        status, text = self.run_main(self.write(netlist(decoded=("reset_cap[2]", "integrate[0]"))))
        self.assertEqual(status, 0)
        self.assertIn("decoded_switch_lines = 2", text)
        self.assertIn("decoded switch line: reset_cap[2]", text)

    def test_assign_passes_the_driver_on(self):
        text = netlist().replace(".Q(digitize[1]),", ".Q(held),").replace(
            "endmodule", "  assign digitize[1] = held;\nendmodule")
        self.assertEqual(switch_drivers.decoded_lines(switch_drivers.read_drivers(self.write(text))), [])

    def test_missing_port_fails(self):
        status, _ = self.run_main(self.write(netlist(missing="digitize[3]")))
        self.assertEqual(status, 1)

    def test_missing_and_garbled_files_fail(self):
        status, _ = self.run_main(os.path.join(self.folder, "absent.v"))
        self.assertEqual(status, 1)
        status, _ = self.run_main(self.write("sky130_fd_sc_hd__buf_4 output1 (.A(n1), .X(integrate[0]))\nnot a netlist\n"))
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
