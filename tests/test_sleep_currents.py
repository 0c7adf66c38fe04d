#!/usr/bin/env python3
# ======================================================================
# test_sleep_currents.py
# Cases for the parking E device current check
# ======================================================================
"""Cases for tests/sleep_currents.py.

The folder cases read tests/cases/sleep_currents/, a written deck, cell and figures with
the ngspice output that the check's control block gives on them; ngspice itself is not run.
"""

import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sleep_currents as check  # noqa: E402

CASE = os.path.join(HERE, "cases", "sleep_currents")

NFET = 1
PFET = -1

# Terminal currents of one 0.42/0.15 device of each type, from ngspice-45 .probe (0 V
# sources at each terminal) with the sky130 tt models at 25 C and gmin 1e-18, beside the
# device's own parameters at the same point. Voltages in V, currents in A.
PROBED = [
    # n, forward: d 1.8, g 0, s 0, b 0
    (NFET, {"d": 1.8, "g": 0.0, "s": 0.0, "b": 0.0},
     {"id": 3.01902e-14, "ibd": -5.17755e-16, "ibs": -1.02446e-25, "isub": 2.17819e-17,
      "igidl": 0.0, "igisl": 0.0},
     {"d": 3.072889e-14, "s": -3.01902e-14, "b": -5.39537e-16}),
    # n, reversed: d 0, g 0, s 1.8, b 0
    (NFET, {"d": 0.0, "g": 0.0, "s": 1.8, "b": 0.0},
     {"id": 3.01902e-14, "ibd": -1.02446e-25, "ibs": -5.17755e-16, "isub": 2.17819e-17,
      "igidl": 0.0, "igisl": 0.0},
     {"d": -3.01902e-14, "s": 3.072889e-14, "b": -5.39537e-16}),
    # p, forward with GIDL: d 0, g 1.8, s 1.8, b 1.8
    (PFET, {"d": 0.0, "g": 1.8, "s": 1.8, "b": 1.8},
     {"id": 2.36052e-15, "ibd": -4.45288e-16, "ibs": 3.6108e-25, "isub": 1.35679e-20,
      "igidl": 2.24862e-12, "igisl": 0.0},
     {"d": -2.25142e-12, "s": 2.360525e-15, "b": 2.249055e-12}),
    # p, reversed with GISL: d 1.8, g 1.8, s 0, b 1.8
    (PFET, {"d": 1.8, "g": 1.8, "s": 0.0, "b": 1.8},
     {"id": 2.36052e-15, "ibd": 3.61083e-25, "ibs": -4.45288e-16, "isub": 1.35679e-20,
      "igidl": 0.0, "igisl": 2.24862e-12},
     {"d": 2.360525e-15, "s": -2.25142e-12, "b": 2.249069e-12}),
]


def read_text(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def set_value(text, name, value):
    new, count = re.subn(rf"^{re.escape(name)} = .*$", f"{name} = {value}", text, flags=re.M)
    if count != 1:
        raise KeyError(name)
    return new


# ---- Terminal currents ------------------------------------------------------

class TerminalTest(unittest.TestCase):
    def test_probed_currents_of_both_types_in_both_modes(self):
        for device_type, voltages, parameters, probed in PROBED:
            currents = check.terminal_currents(device_type, voltages, parameters)
            for terminal, current in probed.items():
                with self.subTest(type=device_type, terminal=terminal, d=voltages["d"]):
                    self.assertLess(abs(currents[terminal] - current), 1e-3 * abs(current))

    def test_wrong_type_misses_the_probe(self):
        device_type, voltages, parameters, probed = PROBED[2]
        currents = check.terminal_currents(-device_type, voltages, parameters)
        self.assertGreater(abs(currents["b"] - probed["b"]), abs(probed["b"]))

    def test_power_of_the_gidl_device(self):
        device_type, voltages, parameters, probed = PROBED[2]
        parameters = dict(parameters, **{name: 0.0 for name in check.GATE_CURRENTS})
        power = check.device_power(device_type, voltages, parameters)
        expected = sum(voltages[t] * probed[t] for t in probed)
        self.assertLess(abs(power - expected), 1e-3 * expected)

    def test_gate_current_is_refused(self):
        device_type, voltages, parameters, _ = PROBED[0]
        parameters = dict(parameters, **{name: 0.0 for name in check.GATE_CURRENTS})
        parameters["igb"] = 1e-15
        with self.assertRaisesRegex(check.ReadError, "gate current igb"):
            check.device_power(device_type, voltages, parameters)


# ---- Netlist ----------------------------------------------------------------

class NetlistTest(unittest.TestCase):
    def setUp(self):
        lines = check.netlist_lines(check.read_lines(os.path.join(CASE, "run.sp")))
        lines += check.netlist_lines(check.read_lines(os.path.join(CASE, "cells.spice")))
        self.subcircuits, self.top = check.read_subcircuits(lines)

    def test_devices_map_to_their_nodes(self):
        devices = check.devices_of("xbuffer_e_a1", self.subcircuits, self.top)
        self.assertEqual(devices[0], ("xbuffer_e_a1.xcell.x0", "sky130_fd_pr__pfet_01v8_hvt",
                                      {"d": "buffer_e_a1_y", "g": "vdd",
                                       "s": "xbuffer_e_a1.pc_pin", "b": "xbuffer_e_a1.vdd_pin"}))
        self.assertEqual(devices[1][2]["s"], "xbuffer_e_a1.xcell.inner")
        self.assertEqual(devices[1][2]["b"], "0")

    def test_ammeters_leave_out_the_pins(self):
        ammeters = check.ammeters_of("xbuffer_e_a0", self.subcircuits, self.top)
        self.assertEqual(ammeters, [("v.xbuffer_e_a0.vvdd", "xbuffer_e_a0.vdd_pin"),
                                    ("v.xbuffer_e_a0.vpc", "xbuffer_e_a0.pc_pin")])

    def test_control_block_reads_every_parameter(self):
        groups = {"buffer_e_a1": (check.devices_of("xbuffer_e_a1", self.subcircuits, self.top),
                                  check.ammeters_of("xbuffer_e_a1", self.subcircuits, self.top))}
        text = "\n".join(check.control_block(groups, [("n_buffer_e_a1_y", 1.8)]))
        self.assertIn("@m.xbuffer_e_a1.xcell.x0.msky130_fd_pr__pfet_01v8_hvt[igidl]", text)
        self.assertIn("option gmin=1e-18 abstol=1e-18", text)
        self.assertEqual(text.count("[igisl]"), 2)

    def test_control_block_repeats_step_two(self):
        groups = {"buffer_e_a1": ([], [])}
        lines = check.control_block(groups, [("n_buffer_e_a1_y", 1.8), ("n_buffer_e_a1_y_n", 0.0)])
        self.assertIn("alterparam n_buffer_e_a1_y = 1.8", lines)
        self.assertIn("alterparam n_buffer_e_a1_y_n = 0.0", lines)
        self.assertIn("alter @r.xbuffer_e_a1.rpin_foot[resistance] = 1e+30", lines)
        self.assertLess(lines.index("alterparam pinned = 1"), lines.index("reset"))
        self.assertLess(lines.index("reset"), lines.index("op"))

    def test_missing_instance_fails(self):
        with self.assertRaisesRegex(check.ReadError, "no instance"):
            check.devices_of("xbuffer_e_a2", self.subcircuits, self.top)

    def test_unknown_model_fails(self):
        lines = ["xa n1 n2 n3 n4 mystery_device", ".subckt x a", ".ends"]
        subcircuits, top = check.read_subcircuits(lines)
        with self.assertRaisesRegex(check.ReadError, "no subcircuit or device"):
            check.devices_of("xa", subcircuits, top)

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaisesRegex(check.ReadError, "has no .ends"):
            check.read_subcircuits([".subckt x a b", "r1 a b 1"])


# ---- Whole folder -----------------------------------------------------------

class FolderTest(unittest.TestCase):
    """main() on a copy of the case folder, with ngspice's output taken from the case."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = os.path.join(self.scratch.name, "tt")
        shutil.copytree(CASE, self.folder)
        self.output_text = read_text(os.path.join(CASE, "ngspice_output.txt"))
        self.errors = ""

    def tearDown(self):
        self.scratch.cleanup()

    def run_main(self, *argv):
        stdout, errors = io.StringIO(), io.StringIO()
        fake = lambda netlist, control, folder: check.parse_output(self.output_text)  # noqa: E731
        with mock.patch.object(check, "run_ngspice", fake), \
                contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(errors):
            status = check.main(list(argv))
        self.errors = errors.getvalue()
        return status

    def set_figure(self, name, value):
        path = os.path.join(self.folder, "sleep_leakage.txt")
        text = set_value(read_text(path), name, value)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)

    def test_case_folder_agrees(self):
        self.assertEqual(self.run_main(self.folder), 0, self.errors)

    def test_figure_twice_or_half_fails(self):
        for factor in (2.0, 0.5):
            with self.subTest(factor=factor):
                self.set_figure("buffer_e_a1_leakage_w_gmin18", 3.60252e-12 * factor)
                self.assertEqual(self.run_main(self.folder), 1)

    def test_figure_just_past_one_percent_fails(self):
        self.set_figure("buffer_e_a0_leakage_w_gmin18", 3.60252e-12 * 1.0101)
        self.assertEqual(self.run_main(self.folder), 1)
        self.set_figure("buffer_e_a0_leakage_w_gmin18", 3.60252e-12 * 1.0099)
        self.assertEqual(self.run_main(self.folder), 0)

    def test_figure_of_wrong_sign_fails(self):
        self.set_figure("buffer_e_a1_leakage_w_gmin18", -3.60252e-12)
        self.assertEqual(self.run_main(self.folder), 1)

    def test_supply_of_wrong_sign_fails(self):
        self.output_text = set_value(self.output_text,
                                     "supply.buffer_e_a0.v.xbuffer_e_a0.vvdd", -3.60144e-12)
        self.assertEqual(self.run_main(self.folder), 1)

    def test_gidl_of_wrong_sign_fails(self):
        self.output_text = set_value(self.output_text, "device.xbuffer_e_a1.xcell.x0.igidl",
                                     -2e-12)
        self.assertEqual(self.run_main(self.folder), 1)

    def test_missing_folder_fails(self):
        self.assertEqual(self.run_main(os.path.join(self.scratch.name, "absent")), 2)

    def test_missing_figures_file_fails(self):
        os.remove(os.path.join(self.folder, "sleep_leakage.txt"))
        self.assertEqual(self.run_main(self.folder), 2)

    def test_figures_without_settled_levels_fail(self):
        path = os.path.join(self.folder, "sleep_leakage.txt")
        text = "".join(line for line in read_text(path).splitlines(keepends=True)
                       if "_v_settled" not in line)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        self.assertEqual(self.run_main(self.folder), 2)
        self.assertIn("no settled levels", self.errors)

    def test_garbled_settled_level_fails(self):
        self.set_figure("buffer_e_a1_y_v_settled", "1.8.0")
        self.assertEqual(self.run_main(self.folder), 2)

    def test_missing_parameter_fails(self):
        self.output_text = self.output_text.replace("device.xbuffer_e_a1.xcell.x1.isub = 0\n", "")
        self.assertEqual(self.run_main(self.folder), 2)
        self.assertIn("no value for device.xbuffer_e_a1.xcell.x1.isub", self.errors)

    def test_garbled_value_fails(self):
        self.output_text = set_value(self.output_text, "node.xbuffer_e_a1.vdd_pin", "1.8.0")
        self.assertEqual(self.run_main(self.folder), 2)

    def test_short_output_fails(self):
        self.output_text = self.output_text[:len(self.output_text) // 2]
        self.assertEqual(self.run_main(self.folder), 2)

    def test_repeated_line_fails(self):
        self.output_text += "node.vdd = 1.8\n"
        self.assertEqual(self.run_main(self.folder), 2)

    def test_deck_without_control_block_fails(self):
        path = os.path.join(self.folder, "run.sp")
        text = read_text(path)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text[:text.index(".control")] + ".end\n")
        self.assertEqual(self.run_main(self.folder), 2)


if __name__ == "__main__":
    unittest.main()
