#!/usr/bin/env python3
"""Hand calculation of the CDCAL hold charge sharing, against one measured point.

When A and A_N swap in hold, the rising input turns on MN2 (or MN1) and joins the
held-high output Y to the discharged foot node. benches/cdcal_hold.sp prints that event
at hold 16 of xdut: Y and the foot when A_N crosses vdd/2 (mid, where MN2 starts to
conduct) and at the end of A_N's ramp plus T/50 (after).

The textbook estimate, with the foot at 0 V and the two nodes equalising, is

    V_after = V_before * C_out / (C_out + C_foot)

It does not hold in this cell: the foot starts at the low output's level, not at 0 V, and
MN2 cuts off when the foot reaches V(A_N) - Vt, well below Y, so the two never equalise.
This file therefore writes the same charge balance with the foot's measured end points and
the one coupling that the swap adds, MN2's gate-drain overlap (A_N rises vdd/2 while MN2
conducts):

    (C_out + C_c) (V_mid - V_after) = C_foot (Vf_after - Vf_mid) - C_c vdd/2

and reports the textbook figure beside it. The overlaps of MN1 and MN2 onto the foot move
by -vdd/2 and +vdd/2 over the same window and cancel.

C_out and C_foot come from the device sizes in the cell's CDL (w times m) and per-um
capacitances read off ngspice operating points of a 0.42/0.15 device with the combined
sky130 models (the schematic has no AS/AD, so its junctions are the gate-edge sidewall
only; a point measured on the extracted netlist also carries the drawn diffusion area,
which this table leaves out), plus the 2 fF load and the gate of the next stage's MN1:

    C_foot = MN1 s + MN2 s + MN3 d: n junction (averaged over the foot's swing) + n overlap
    C_out  = 2 fF + next MN1 gate (on) + MN2 d junction + MP2 d, MP1 s, MP2 s, MP3 d
             junctions + MP2 d, MP2 s, MP1 g-d, MP3 d overlaps + MP2 gate (on, Y_N side)
             + MP1 gate (off)
    C_c    = MN2 d overlap

The predicted drop V_mid - V_after must lie within TOLERANCE of the measured one; a factor
of 2 in C_foot, C_out or the measurement moves it well outside.

usage:
    hold_hand_calc.py FIGURES [--freq 400mhz] [--corner tt] [--vdd 1.8] [--cdl CELL.cdl]
    hold_hand_calc.py --self-test

FIGURES holds only lines "name = number" (blank lines and '#' comments allowed), such as
    grep -E '^[a-z0-9_]+ = ' run.log > FIGURES
Exit status: 0 within tolerance, 1 outside it, 2 for input that can't be read.
"""

import argparse
import math
import os
import re
import sys
import tempfile
import unittest

TOLERANCE = 0.30  # relative error of the predicted drop

C_LOAD_FF = 2.0

# Per um of drawn width, fF, from ngspice operating points (sky130 combined models, device
# 0.42/0.15, ngspice 45): tt at 25 C, ss at 100 C. n_junction is the gate-edge junction of
# one diffusion against its reverse bias in V; p_junction is taken at 0.4 V reverse.
COEFF = {
    "tt": {
        "n_overlap": 0.2463,
        "n_junction": [(0.3, 0.1915), (0.6, 0.1613), (1.0, 0.1343), (1.4, 0.1158)],
        "n_gate_on": 1.0076,
        "p_overlap": 0.0788,
        "p_junction": 0.2076,
        "p_gate_on": 1.1164,
        "p_gate_off": 0.3750,
    },
    "ss": {
        "n_overlap": 0.2377,
        "n_junction": [(0.3, 0.2199), (0.6, 0.1852), (1.0, 0.1543), (1.4, 0.1329)],
        "n_gate_on": 0.9977,
        "p_overlap": 0.0765,
        "p_junction": 0.2205,
        "p_gate_on": 1.0807,
        "p_gate_off": 0.3769,
    },
}

FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DEVICE_RE = re.compile(r"^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$", re.IGNORECASE)
DEVICES = ("MN1", "MN2", "MN3", "MP1", "MP2", "MP3")


class InputError(Exception):
    """A figures or CDL file that can't be read as such."""


def read_figures(path):
    """name -> float from a file of 'name = number' lines; anything else is an error."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    figures = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            match = FIGURE_RE.match(text)
            if not match:
                raise InputError(f"{path}:{number}: not 'name = number': {text!r}")
            name, value = match.groups()
            try:
                figure = float(value)
            except ValueError:
                raise InputError(f"{path}:{number}: {name} is not a number: {value!r}") from None
            if not math.isfinite(figure):
                raise InputError(f"{path}:{number}: {name} is not finite: {value!r}")
            if name in figures:
                raise InputError(f"{path}:{number}: {name} given twice")
            figures[name] = figure
    return figures


def read_widths(path):
    """Total width w * m in um of MN1..MP3 from the cell's CDL."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    widths = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = DEVICE_RE.match(line.strip())
            if not match:
                continue
            name = match.group(1).upper()
            params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(2)))
            try:
                widths[name] = float(params["w"]) * float(params.get("m", 1))
            except (KeyError, ValueError):
                raise InputError(f"{path}: {name} has no readable w and m") from None
    missing = [name for name in DEVICES if name not in widths]
    if missing:
        raise InputError(f"{path}: no device {', '.join(missing)}")
    return widths


def n_junction(table, volts):
    """Gate-edge junction per um at a reverse bias, by linear interpolation (clamped)."""
    if volts <= table[0][0]:
        return table[0][1]
    for (v0, c0), (v1, c1) in zip(table, table[1:]):
        if volts <= v1:
            return c0 + (c1 - c0) * (volts - v0) / (v1 - v0)
    return table[-1][1]


def n_junction_mean(table, v_from, v_to, steps=50):
    """Charge-weighted junction per um over a swing: integral of C dV over the swing."""
    if abs(v_to - v_from) < 1e-9:
        return n_junction(table, v_from)
    total = 0.0
    for i in range(steps):
        volts = v_from + (v_to - v_from) * (i + 0.5) / steps
        total += n_junction(table, volts)
    return total / steps


def capacitances(widths, corner, v_out, vf_from, vf_to):
    """C_out, C_foot, C_c in fF for the Y-high, A_N-rising event."""
    k = COEFF[corner]
    w = widths
    c_foot = (w["MN1"] + w["MN2"] + w["MN3"]) * (
        k["n_overlap"] + n_junction_mean(k["n_junction"], vf_from, vf_to))
    next_gate = w["MN1"] * (k["n_gate_on"] + 2 * k["n_overlap"])
    c_out = (C_LOAD_FF
             + next_gate
             + w["MN2"] * n_junction(k["n_junction"], v_out)
             + (2 * w["MP2"] + w["MP1"] + w["MP3"]) * k["p_junction"]
             + (2 * w["MP2"] + w["MP1"] + w["MP3"]) * k["p_overlap"]
             + w["MP2"] * k["p_gate_on"]
             + w["MP1"] * k["p_gate_off"])
    c_c = w["MN2"] * k["n_overlap"]
    return c_out, c_foot, c_c


def compare(figures, widths, freq, corner, vdd, scale_foot=1.0, scale_out=1.0):
    """Returns (ok, report lines). scale_foot and scale_out are for the tests."""
    names = [f"share_{part}_v_{freq}" for part in ("y_mid", "foot_mid", "y_after", "foot_after")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"no figure {', '.join(missing)}")
    y_mid, f_mid, y_after, f_after = (figures[name] for name in names)
    c_out, c_foot, c_c = capacitances(widths, corner, y_mid, f_mid, f_after)
    c_out *= scale_out
    c_foot *= scale_foot
    measured = y_mid - y_after
    predicted = (c_foot * (f_after - f_mid) - c_c * vdd / 2) / (c_out + c_c)
    textbook = y_mid * c_foot / (c_out + c_foot)
    ok = measured > 0 and abs(predicted / measured - 1) <= TOLERANCE
    lines = [
        f"corner {corner}, {freq}, vdd {vdd:g} V",
        f"C_out {c_out:.3f} fF, C_foot {c_foot:.3f} fF, C_c (MN2 gate-drain) {c_c:.3f} fF",
        f"Y {y_mid:.4f} -> {y_after:.4f} V, foot {f_mid:.4f} -> {f_after:.4f} V",
        f"drop measured {measured * 1e3:.1f} mV, hand calculation {predicted * 1e3:.1f} mV"
        + (f" (ratio {predicted / measured:.2f})" if measured > 0 else ""),
        f"textbook V_before C_out/(C_out + C_foot): drop {textbook * 1e3:.1f} mV"
        " (foot from 0 V, full equalisation)",
        "PASS" if ok else f"FAIL: outside {TOLERANCE:.0%}",
    ]
    return ok, lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("figures", nargs="?")
    parser.add_argument("--freq", default="400mhz", choices=("400mhz", "1ghz"))
    parser.add_argument("--corner", default="tt", choices=sorted(COEFF))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--cdl", default=os.path.join(
        os.path.dirname(os.path.abspath(__file__)), os.pardir, "cells", "dcs_cdcal_buf_1.cdl"))
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args(argv)
    if args.self_test:
        suite = unittest.defaultTestLoader.loadTestsFromTestCase(HoldHandCalcTest)
        return 0 if unittest.TextTestRunner(verbosity=2).run(suite).wasSuccessful() else 1
    if not args.figures:
        parser.error("FIGURES is needed unless --self-test")
    vdd = args.vdd if args.vdd is not None else {"tt": 1.8, "ss": 1.6}[args.corner]
    try:
        ok, lines = compare(read_figures(args.figures), read_widths(args.cdl),
                            args.freq, args.corner, vdd)
    except InputError as error:
        print(f"hold_hand_calc: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if ok else 1


# One measured point: benches/cdcal_hold.sp on the schematic of the unsized start (every
# device 0.42/0.15, one finger), tt 1.80 V 25 C, 400 MHz, ngspice 45 with the combined models.
MEASURED_TT_400MHZ = """\
share_y_mid_v_400mhz = 1.53827
share_foot_mid_v_400mhz = 0.240963
share_y_after_v_400mhz = 1.46213
share_foot_after_v_400mhz = 0.971474
"""

UNSIZED_CDL = """\
.SUBCKT dcs_cdcal_buf_1 A A_N PC PCBAR VGND VNB VPB VPWR Y Y_N
XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN2 Y A_N foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XMP1 Y_N Y head VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP2 Y Y_N head VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
.ENDS
"""


class HoldHandCalcTest(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.cdl = self.write("cell.cdl", UNSIZED_CDL)

    def tearDown(self):
        self.dir.cleanup()

    def write(self, name, text):
        path = os.path.join(self.dir.name, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def run_main(self, *argv):
        return main(list(argv) + ["--cdl", self.cdl])

    def test_measured_point_matches(self):
        self.assertEqual(self.run_main(self.write("f.txt", MEASURED_TT_400MHZ)), 0)

    def check_scaled(self, **scale):
        figures = read_figures(self.write("f.txt", MEASURED_TT_400MHZ))
        ok, _ = compare(figures, read_widths(self.cdl), "400mhz", "tt", 1.8, **scale)
        return ok

    def test_factor_two_in_foot_capacitance_fails(self):
        self.assertFalse(self.check_scaled(scale_foot=2.0))
        self.assertFalse(self.check_scaled(scale_foot=0.5))

    def test_factor_two_in_output_capacitance_fails(self):
        self.assertFalse(self.check_scaled(scale_out=2.0))
        self.assertFalse(self.check_scaled(scale_out=0.5))

    def test_double_pull_down_widths_fail(self):
        figures = read_figures(self.write("f.txt", MEASURED_TT_400MHZ))
        widths = read_widths(self.cdl)
        for name in ("MN1", "MN2", "MN3"):
            widths[name] *= 2
        ok, _ = compare(figures, widths, "400mhz", "tt", 1.8)
        self.assertFalse(ok)

    def test_factor_two_in_measured_drop_fails(self):
        figures = read_figures(self.write("f.txt", MEASURED_TT_400MHZ))
        drop = figures["share_y_mid_v_400mhz"] - figures["share_y_after_v_400mhz"]
        figures["share_y_after_v_400mhz"] -= drop
        ok, _ = compare(figures, read_widths(self.cdl), "400mhz", "tt", 1.8)
        self.assertFalse(ok)

    def test_textbook_formula_is_off_by_more_than_tolerance(self):
        # Documents why the file does not use the textbook form on its own.
        figures = read_figures(self.write("f.txt", MEASURED_TT_400MHZ))
        y_mid = figures["share_y_mid_v_400mhz"]
        measured = y_mid - figures["share_y_after_v_400mhz"]
        c_out, c_foot, _ = capacitances(read_widths(self.cdl), "tt", y_mid, 0.24, 0.97)
        textbook = y_mid * c_foot / (c_out + c_foot)
        self.assertGreater(textbook / measured, 1 + TOLERANCE)

    def test_missing_file_fails(self):
        self.assertEqual(self.run_main(os.path.join(self.dir.name, "absent.txt")), 2)

    def test_garbled_line_fails(self):
        garbled = MEASURED_TT_400MHZ.replace("= 1.46213", "= 1.46.213")
        self.assertEqual(self.run_main(self.write("f.txt", garbled)), 2)

    def test_line_without_figure_form_fails(self):
        self.assertEqual(self.run_main(self.write("f.txt", MEASURED_TT_400MHZ
                                                  + "Error: no such vector\n")), 2)

    def test_empty_value_fails(self):
        # what ngspice's echo prints when a vector is missing
        empty = MEASURED_TT_400MHZ.replace("= 0.971474", "=")
        self.assertEqual(self.run_main(self.write("f.txt", empty)), 2)

    def test_missing_figure_fails(self):
        short = "\n".join(MEASURED_TT_400MHZ.splitlines()[:3]) + "\n"
        self.assertEqual(self.run_main(self.write("f.txt", short)), 2)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
