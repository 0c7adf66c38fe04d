#!/usr/bin/env python3
# ======================================================================
# test_block_load.py
# Cases for the greatest CDCAL output load
# ======================================================================
"""Cases for block/load.py.

Each case writes a changed copy of tests/cases/block_load_two_stages.spice and the Verilog below
to a temporary folder and runs main() on them. The case netlist gives x1 1.6 fF, x1_n 2.5 fF,
x2 1.6 fF and x2_n 1.25 fF.
"""

import contextlib
import io
import os
import re
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "block"))
import load  # noqa: E402

CASE = os.path.join(HERE, "cases", "block_load_two_stages.spice")

VERILOG = """\
module dcs_line (d, pc, pcbar);
  input d;
  input pc;
  input pcbar;
  wire d_n, x1, x1_n, x2, x2_n;
  dcs_inv_1 u_in (.A(d), .Y(d_n));
  dcs_cdcal_buf_1 s1 (.A(d),  .A_N(d_n),  .PC(pc),    .PCBAR(pcbar), .Y(x1), .Y_N(x1_n));
  dcs_cdcal_buf_1 s2 (.A(x1), .A_N(x1_n), .PC(pcbar), .PCBAR(pc),    .Y(x2), .Y_N(x2_n));
endmodule
"""

FEMTO = 1e-15


def read_text(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def replace_line(text, old, new):
    """text with the one line that starts with old replaced by new; new None drops it."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(old)]
    if len(found) != 1:
        raise KeyError(old)
    if new is None:
        del lines[found[0]]
    else:
        lines[found[0]] = new
    return "\n".join(lines) + "\n"


def add_before_ends(text, line):
    return text.replace("\n.ends", f"\n{line}\n.ends", 1)


class LoadCase(unittest.TestCase):
    """main() on a changed copy of the case netlist, with its output held back."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.text = read_text(CASE)
        self.netlist = os.path.join(self.folder.name, "block.spice")
        self.verilog = os.path.join(self.folder.name, "block.v")
        self.output = os.path.join(self.folder.name, "load.spice")
        self.nets = os.path.join(self.folder.name, "stage_nets.spice")
        with open(self.verilog, "w", encoding="utf-8") as handle:
            handle.write(VERILOG)

    def run_main(self, text, netlist=None):
        """Exit status, printed loads in farads, greatest net and stderr of main()."""
        if text is not None:
            with open(self.netlist, "w", encoding="utf-8") as handle:
                handle.write(text)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = load.main(["--netlist", netlist or self.netlist, "--verilog", self.verilog,
                                "--out", self.output, "--nets", self.nets])
        loads = {}
        greatest = None
        for line in out.getvalue().splitlines():
            words = line.split()
            if len(words) == 4 and words[0].startswith("x"):
                loads[words[0]] = float(words[3]) * FEMTO
            if line.startswith("greatest:"):
                greatest = words[1].rstrip(",")
        return status, loads, greatest, err.getvalue()

    def written(self):
        """Net named and value of the .param line in the written file."""
        text = read_text(self.output)
        value = re.search(r"^\.param block_load = (\S+)$", text, flags=re.M)
        net = re.search(r"^\* Net (\S+), extracted as", text, flags=re.M)
        self.assertIsNotNone(value)
        self.assertIsNotNone(net)
        return net.group(1), float(value.group(1))

    def stage_nets(self):
        """Variable and extracted name of each set line in the written nets file."""
        text = read_text(self.nets)
        self.assertIn("\n.control\n", text)
        self.assertTrue(text.endswith(".endc\n"))
        return dict(re.findall(r'^set (\S+) = "(\S+)"$', text, flags=re.M))

    def assert_error(self, text, says, netlist=None):
        status, loads, greatest, err = self.run_main(text, netlist)
        self.assertEqual(status, 1)
        self.assertIsNone(greatest)
        self.assertIn(says, err)
        self.assertFalse(os.path.exists(self.output))
        self.assertFalse(os.path.exists(self.nets))


# ---- Greatest load ----------------------------------------------------------

class Greatest(LoadCase):

    def test_case_netlist(self):
        status, loads, greatest, _ = self.run_main(self.text)
        self.assertEqual(status, 0)
        expected = {"x1": 1.6, "x1_n": 2.5, "x2": 1.6, "x2_n": 1.25}
        self.assertEqual(sorted(loads), sorted(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(loads[name], value * FEMTO, delta=1e-4 * FEMTO)
        self.assertEqual(greatest, "x1_n")
        net, value = self.written()
        self.assertEqual(net, "x1_n")
        self.assertAlmostEqual(value, 2.5 * FEMTO, delta=1e-6 * FEMTO)
        self.assertEqual(self.stage_nets(), {
            "stage_x1": "dcs_cdcal_buf_1_0/a", "stage_x1_n": "dcs_cdcal_buf_1_0/a_n",
            "stage_x2": "dcs_cdcal_buf_1_0/y", "stage_x2_n": "dcs_cdcal_buf_1_0/y_n"})

    def test_first_output_greatest(self):
        text = add_before_ends(self.text, "C20 dcs_cdcal_buf_1_0/A VGND 5f")
        status, loads, greatest, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertEqual(greatest, "x1")
        net, value = self.written()
        self.assertEqual(net, "x1")
        self.assertAlmostEqual(value, 6.6 * FEMTO, delta=1e-6 * FEMTO)

    def test_last_output_greatest(self):
        text = add_before_ends(self.text, "C20 dcs_cdcal_buf_1_0/Y_N VGND 5f")
        status, loads, greatest, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertEqual(greatest, "x2_n")
        net, value = self.written()
        self.assertEqual(net, "x2_n")
        self.assertAlmostEqual(value, 6.25 * FEMTO, delta=1e-6 * FEMTO)

    def test_complement_named_first(self):
        # x1_n's extracted name sorts before x1's, so the pair's order is the other one
        text = self.text.replace("dcs_cdcal_buf_1_0/A_N", "s1_bar")
        text = text.replace("dcs_cdcal_buf_1_0/A", "s1_out")
        status, loads, greatest, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(loads["x1"], 1.6 * FEMTO, delta=1e-4 * FEMTO)
        self.assertAlmostEqual(loads["x1_n"], 2.5 * FEMTO, delta=1e-4 * FEMTO)
        self.assertEqual(greatest, "x1_n")
        nets = self.stage_nets()
        self.assertEqual(nets["stage_x1"], "s1_out")
        self.assertEqual(nets["stage_x1_n"], "s1_bar")

    def test_capacitor_lines_reversed(self):
        lines = self.text.splitlines()
        capacitors = [line for line in lines if line.startswith("C")]
        others = [line for line in lines if not line.startswith("C")]
        end = others.index(".ends")
        text = "\n".join(others[:end] + capacitors[::-1] + others[end:]) + "\n"
        status, _, greatest, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertEqual(greatest, "x1_n")

    def test_coupling_counts_on_both_nets(self):
        text = add_before_ends(self.text, "C20 dcs_cdcal_buf_1_0/A_N dcs_cdcal_buf_1_0/Y 3f")
        status, loads, greatest, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(loads["x1_n"], 5.5 * FEMTO, delta=1e-4 * FEMTO)
        self.assertAlmostEqual(loads["x2"], 4.6 * FEMTO, delta=1e-4 * FEMTO)
        self.assertEqual(greatest, "x1_n")

    def test_pulldown_of_two_fingers(self):
        # a second finger of s2's MN1, as a two-finger pull-down draws it
        text = add_before_ends(self.text, "X14 dcs_cdcal_buf_1_0/Y_N dcs_cdcal_buf_1_0/A "
                               "dcs_cdcal_buf_1_0/a_153_47# VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15")
        status, loads, greatest, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(loads["x2_n"], 1.25 * FEMTO, delta=1e-4 * FEMTO)
        self.assertEqual(greatest, "x1_n")

    def test_exponent_and_continuation(self):
        text = replace_line(self.text, "C2 ", "C2 dcs_cdcal_buf_1_0/A_N\n+ VGND 4.0e-15")
        status, loads, greatest, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(loads["x1_n"], 4.5 * FEMTO, delta=1e-4 * FEMTO)
        self.assertEqual(greatest, "x1_n")


# ---- Refused netlists -------------------------------------------------------

class Refused(LoadCase):

    def test_missing_file(self):
        self.assert_error(None, "can't read the netlist",
                          netlist=os.path.join(self.folder.name, "absent.spice"))

    def test_missing_output_net(self):
        # s2's pull-down of Y gone: its stage is no longer found
        text = replace_line(self.text, "X9 ", None)
        self.assert_error(text, "output nets not found in the extraction: x2 and x2_n of s2")

    def test_pulldown_of_two_gates(self):
        # a second nfet on s2's Y_N with another gate: the stage is not a buffer's
        text = add_before_ends(self.text, "X14 dcs_cdcal_buf_1_0/Y_N dcs_cdcal_buf_1_0/A_N "
                               "dcs_cdcal_buf_1_0/a_153_47# VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15")
        self.assert_error(text, "output nets not found in the extraction: x2 and x2_n of s2")

    def test_output_net_without_capacitor(self):
        text = self.text
        for name in ("C4 ", "C5 ", "C9 "):
            text = replace_line(text, name, None)
        self.assert_error(text, "output net x2_n (dcs_cdcal_buf_1_0/Y_N) carries no capacitor")

    def test_garbled_value(self):
        text = replace_line(self.text, "C2 ", "C2 dcs_cdcal_buf_1_0/A_N VGND 2.0q")
        self.assert_error(text, "capacitance '2.0q' is not a number")

    def test_missing_value(self):
        text = replace_line(self.text, "C2 ", "C2 dcs_cdcal_buf_1_0/A_N VGND")
        self.assert_error(text, "capacitor C2 has 3 fields")

    def test_negative_value(self):
        text = replace_line(self.text, "C2 ", "C2 dcs_cdcal_buf_1_0/A_N VGND -2.0f")
        self.assert_error(text, "is not a finite, non-negative value")

    def test_unknown_element(self):
        text = add_before_ends(self.text, "R0 dcs_cdcal_buf_1_0/A dcs_cdcal_buf_1_0/A.n1 12.5")
        self.assert_error(text, "element R0 is neither a fet nor a capacitor")

    def test_hierarchical_netlist(self):
        text = self.text + ".subckt dcs_cdcal_buf_1 A A_N PC PCBAR Y Y_N\n.ends\n"
        self.assert_error(text, "holds 2 subckts")

    def test_other_top(self):
        text = self.text.replace(".subckt dcs_line ", ".subckt dcs_other ")
        self.assert_error(text, "the netlist's subckt is dcs_other, the Verilog's module dcs_line")


if __name__ == "__main__":
    unittest.main()
