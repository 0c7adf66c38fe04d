#!/usr/bin/env python3
# ======================================================================
# test_hold_hand_calc.py
# Cases for the CDCAL hold hand calculation
# ======================================================================
"""Cases for tests/hold_hand_calc.py.

The extracted cases read tests/cases/hand_calc_cell.spice, a netlist written in the form
of an extracted cell, tests/cases/hand_calc_figures.txt, figures written to match it, and
the sky130 model files under $PDK_ROOT. Without PDK_ROOT they fail, as every check that
cannot run does.
"""

import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hold_hand_calc as calc  # noqa: E402

# ---- Inputs -----------------------------------------------------------------

CASES      = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TT_CELLS   = os.path.join(CASES, "hand_calc_cell.spice")
TT_FIGURES = os.path.join(CASES, "hand_calc_figures.txt")
TT_VDD     = calc.CORNERS["tt"][0]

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

# Junction coefficients of a made-up card: 1 fF/um^2, 0.1 fF/um, 0.2 fF/um
PLAIN_JUNCTION = calc.Junction(1.0, 0.1, 0.2, 0.5, 0.3, 0.8, 0.7, 0.8, 1.0, 0.0)


def read_text(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


class FolderCase(unittest.TestCase):
    """A scratch folder per case, and main() with its output held back."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.errors = ""

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def run_main(self, *argv):
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            status = calc.main(list(argv))
        self.errors = errors.getvalue()
        return status


# ---- Schematic point --------------------------------------------------------

class SchematicTest(FolderCase):
    def setUp(self):
        super().setUp()
        self.cdl = self.write("cell.cdl", UNSIZED_CDL)

    def run_schematic(self, figures_text):
        return self.run_main(self.write("f.txt", figures_text), "--cdl", self.cdl)

    def check(self, figures=None, widths=None, **scale):
        figures = figures or calc.read_figures(self.write("f.txt", MEASURED_TT_400MHZ))
        widths = widths or calc.read_widths(self.cdl)
        capacitance = calc.schematic_capacitance(widths, "tt")
        return calc.compare(figures, "400mhz", TT_VDD, capacitance, **scale).ok

    def test_measured_point_matches(self):
        self.assertEqual(self.run_schematic(MEASURED_TT_400MHZ), 0)

    def test_factor_two_in_foot_capacitance_fails(self):
        self.assertFalse(self.check(scale_foot=2.0))
        self.assertFalse(self.check(scale_foot=0.5))

    def test_factor_two_in_output_capacitance_fails(self):
        self.assertFalse(self.check(scale_out=2.0))
        self.assertFalse(self.check(scale_out=0.5))

    def test_double_pull_down_widths_fail(self):
        widths = calc.read_widths(self.cdl)
        for name in ("MN1", "MN2", "MN3"):
            widths[name] *= 2
        self.assertFalse(self.check(widths=widths))

    def test_factor_two_in_measured_drop_fails(self):
        figures = calc.read_figures(self.write("f.txt", MEASURED_TT_400MHZ))
        drop = figures["share_y_mid_v_400mhz"] - figures["share_y_after_v_400mhz"]
        for factor in (2.0, 0.5):
            scaled = dict(figures)
            scaled["share_y_after_v_400mhz"] = figures["share_y_mid_v_400mhz"] - factor * drop
            self.assertFalse(self.check(figures=scaled), factor)

    def test_textbook_formula_is_off_by_more_than_tolerance(self):
        # why the file does not use the textbook form on its own
        figures = calc.read_figures(self.write("f.txt", MEASURED_TT_400MHZ))
        y_mid = figures["share_y_mid_v_400mhz"]
        measured = y_mid - figures["share_y_after_v_400mhz"]
        c_out, c_foot, _ = calc.capacitances(calc.read_widths(self.cdl), "tt", y_mid, 0.24, 0.97)
        textbook = y_mid * c_foot / (c_out + c_foot)
        self.assertGreater(textbook / measured, 1 + calc.TOLERANCE)

    def test_junction_table_clamps_in_both_orders(self):
        table = calc.COEFF["tt"]["n_junction"]
        self.assertEqual(calc.n_junction(table, 0.0), table[0][1])
        self.assertEqual(calc.n_junction(table, 2.0), table[-1][1])
        self.assertAlmostEqual(calc.n_junction_mean(table, 0.3, 1.4),
                               calc.n_junction_mean(table, 1.4, 0.3))

    def test_missing_figures_file_fails(self):
        self.assertEqual(self.run_main(os.path.join(self.folder.name, "absent.txt"),
                                       "--cdl", self.cdl), 2)

    def test_missing_cdl_fails(self):
        self.assertEqual(self.run_main(self.write("f.txt", MEASURED_TT_400MHZ),
                                       "--cdl", os.path.join(self.folder.name, "absent.cdl")), 2)

    def test_garbled_line_fails(self):
        self.assertEqual(self.run_schematic(MEASURED_TT_400MHZ.replace("= 1.46213",
                                                                       "= 1.46.213")), 2)

    def test_line_without_figure_form_fails(self):
        self.assertEqual(self.run_schematic(MEASURED_TT_400MHZ + "Error: no such vector\n"), 2)

    def test_empty_value_fails(self):
        # what ngspice's echo prints when a vector is missing
        self.assertEqual(self.run_schematic(MEASURED_TT_400MHZ.replace("= 0.971474", "=")), 2)

    def test_missing_figure_fails(self):
        short = "\n".join(MEASURED_TT_400MHZ.splitlines()[:3]) + "\n"
        self.assertEqual(self.run_schematic(short), 2)


# ---- Extracted point --------------------------------------------------------

class ExtractedTest(FolderCase):
    @classmethod
    def setUpClass(cls):
        if not os.environ.get("PDK_ROOT"):
            raise AssertionError("PDK_ROOT must name the folder that holds sky130A")
        cls.netlist = calc.read_netlist(TT_CELLS)
        cls.figures = calc.read_figures(TT_FIGURES)
        cls.capacitance = staticmethod(calc.extracted_capacitance(cls.netlist, "tt", TT_VDD,
                                                                  os.environ["PDK_ROOT"]))

    def point(self, figures=None, freq="400mhz", capacitance=None, **scale):
        return calc.compare(figures or self.figures, freq, TT_VDD,
                            capacitance or self.capacitance, **scale)

    def with_drop(self, drop, freq="400mhz"):
        figures = dict(self.figures)
        figures[f"share_y_after_v_{freq}"] = figures[f"share_y_mid_v_{freq}"] - drop
        return figures

    def netlist_with(self, old, new, count=1):
        text = read_text(TT_CELLS)
        self.assertIn(old, text)
        return self.write("cells.spice", text.replace(old, new, count))

    def figures_without(self, name):
        lines = [line for line in read_text(TT_FIGURES).splitlines(True)
                 if not line.startswith(name + " ")]
        return self.write("figures.txt", "".join(lines))

    def test_tt_400mhz_matches(self):
        self.assertEqual(self.run_main(TT_FIGURES, "--netlist", TT_CELLS), 0)

    def test_tt_1ghz_matches(self):
        self.assertEqual(self.run_main(TT_FIGURES, "--netlist", TT_CELLS, "--freq", "1ghz"), 0)

    def test_factor_two_in_foot_capacitance_fails(self):
        self.assertFalse(self.point(scale_foot=2.0).ok)
        self.assertFalse(self.point(scale_foot=0.5).ok)

    def test_factor_two_in_output_capacitance_fails(self):
        self.assertFalse(self.point(scale_out=2.0).ok)
        self.assertFalse(self.point(scale_out=0.5).ok)

    def test_factor_two_in_measured_drop_fails(self):
        measured = self.point().measured
        self.assertFalse(self.point(self.with_drop(2.0 * measured)).ok)
        self.assertFalse(self.point(self.with_drop(0.5 * measured)).ok)

    def test_points_just_inside_and_just_past_tolerance(self):
        predicted = self.point().predicted
        for ratio, inside in ((1 + calc.TOLERANCE - 0.005, True),
                              (1 + calc.TOLERANCE + 0.005, False),
                              (1 - calc.TOLERANCE + 0.005, True),
                              (1 - calc.TOLERANCE - 0.005, False)):
            result = self.point(self.with_drop(predicted / ratio))
            self.assertAlmostEqual(result.predicted / result.measured, ratio, delta=0.002)
            self.assertEqual(result.ok, inside, ratio)

    def test_point_past_tolerance_exits_one(self):
        figures = self.with_drop(self.point().predicted / (1 + calc.TOLERANCE + 0.005))
        text = "".join(f"{name} = {value!r}\n" for name, value in figures.items())
        self.assertEqual(self.run_main(self.write("f.txt", text), "--netlist", TT_CELLS), 1)

    def test_rising_or_still_output_fails(self):
        self.assertFalse(self.point(self.with_drop(-0.01)).ok)
        self.assertFalse(self.point(self.with_drop(0.0)).ok)

    def added(self, wire):
        """Change of C_out and C_foot in fF when the netlist gains one wire capacitor."""
        path = self.netlist_with(".ends", wire + "\n.ends")
        more = calc.extracted_capacitance(calc.read_netlist(path), "tt", TT_VDD,
                                          os.environ["PDK_ROOT"])
        found, base = self.point(capacitance=more).capacitance, self.point().capacitance
        return round(found.output - base.output, 9), round(found.foot - base.foot, 9)

    def test_wire_inside_island_is_left_out(self):
        self.assertEqual(self.added("Cw99 Y foot 1e-15"), (0.0, 0.0))
        self.assertEqual(self.added("Cw99 foot Y 1e-15"), (0.0, 0.0))

    def test_wire_to_still_net_is_grounded(self):
        self.assertEqual(self.added("Cw99 foot VGND 1e-15"), (0.0, 1.0))
        self.assertEqual(self.added("Cw99 VGND foot 1e-15"), (0.0, 1.0))
        self.assertEqual(self.added("Cw99 Y VPWR 1e-15"), (1.0, 0.0))

    def test_input_wire_counts_on_output_through_next_stage(self):
        self.assertEqual(self.added("Cw99 A VGND 1e-15"), (1.0, 0.0))

    def test_gate_edge_from_model_cards_matches_table(self):
        # the table's gate-edge junctions came from ngspice operating points
        for corner in ("tt", "ss"):
            library = calc.ModelLibrary(os.environ["PDK_ROOT"], corner)
            temperature = calc.CORNERS[corner][1]
            for model, kind, reverse, table in (
                    ("sky130_fd_pr__nfet_01v8", "n", 0.3, calc.COEFF[corner]["n_junction"][0][1]),
                    ("sky130_fd_pr__pfet_01v8_hvt", "p", 0.4, calc.COEFF[corner]["p_junction"])):
                junction = library.junction(model, 0.42, 0.15, temperature)
                edge = calc.diffusion_capacitance(junction, 0.0, 0.0, 0.42, reverse, reverse)
                self.assertAlmostEqual(edge / 0.42, table, delta=0.0005, msg=(corner, kind))

    def test_missing_netlist_fails(self):
        self.assertEqual(self.run_main(TT_FIGURES, "--netlist",
                                       os.path.join(self.folder.name, "absent.spice")), 2)

    def test_garbled_netlist_line_fails(self):
        for old, new in ((" ad=", " ad=0.1."), ("\nCw0 ", "\nCw0 A ")):
            path = self.netlist_with(old, new)
            self.assertEqual(self.run_main(TT_FIGURES, "--netlist", path), 2, new)

    def test_unknown_netlist_line_fails(self):
        self.assertEqual(self.run_main(TT_FIGURES, "--netlist",
                                       self.netlist_with(".ends", "R0 Y foot 10\n.ends")), 2)

    def test_netlist_without_foot_fails(self):
        self.assertEqual(self.run_main(TT_FIGURES, "--netlist",
                                       self.netlist_with(" foot ", " n7 ", -1)), 2)
        self.assertIn("foot", self.errors)

    def test_netlist_without_cell_fails(self):
        self.assertEqual(self.run_main(TT_FIGURES, "--netlist",
                                       self.netlist_with(".subckt dcs_cdcal_buf_1",
                                                         ".subckt dcs_cdcal_buf_2")), 2)

    def test_device_of_other_length_fails(self):
        self.assertEqual(self.run_main(TT_FIGURES, "--netlist",
                                       self.netlist_with(" l=0.15", " l=0.18")), 2)

    def test_missing_figures_file_fails(self):
        self.assertEqual(self.run_main(os.path.join(self.folder.name, "absent.txt"),
                                       "--netlist", TT_CELLS), 2)

    def test_garbled_figure_fails(self):
        text = read_text(TT_FIGURES)
        garbled = re.sub(r"(share_y_after_v_400mhz = \d+)\.", r"\1.4.", text)
        self.assertNotEqual(garbled, text)
        path = self.write("f.txt", garbled)
        self.assertEqual(self.run_main(path, "--netlist", TT_CELLS), 2)

    def test_missing_figure_fails(self):
        path = self.figures_without("share_foot_after_v_400mhz")
        self.assertEqual(self.run_main(path, "--netlist", TT_CELLS), 2)

    def test_unset_pdk_root_fails(self):
        with mock.patch.dict(os.environ):
            del os.environ["PDK_ROOT"]
            self.assertEqual(self.run_main(TT_FIGURES, "--netlist", TT_CELLS), 2)

    def test_pdk_root_without_models_fails(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": self.folder.name}):
            self.assertEqual(self.run_main(TT_FIGURES, "--netlist", TT_CELLS), 2)


# ---- Island sums and junctions ----------------------------------------------

class IslandTest(unittest.TestCase):
    def test_head_is_a_series_path_in_both_orders(self):
        for elements in ([calc.Element("y", "head", 1.0), calc.Element("foot", "head", 2.0),
                          calc.Element("head", "vgnd", 3.0)],
                         [calc.Element("head", "y", 1.0), calc.Element("head", "foot", 2.0),
                          calc.Element("vgnd", "head", 3.0)]):
            found = calc.island_capacitance(elements)
            self.assertAlmostEqual(found.output, 1.0 * 3.0 / 6.0)
            self.assertAlmostEqual(found.foot, 2.0 * 3.0 / 6.0)
            self.assertEqual(found.coupling, 0.0)

    def test_rising_input_couples_only_to_output(self):
        elements = [calc.Element("a_n", "y", 0.1), calc.Element("foot", "a_n", 0.2),
                    calc.Element("head", "vgnd", 1.0), calc.Element("y", "head", 1.0)]
        found = calc.island_capacitance(elements)
        self.assertAlmostEqual(found.coupling, 0.1)
        self.assertAlmostEqual(found.foot, 0.2)


class JunctionTest(unittest.TestCase):
    def test_swing_in_both_orders(self):
        up = calc.diffusion_capacitance(PLAIN_JUNCTION, 0.1, 1.4, 0.42, 0.3, 0.9)
        down = calc.diffusion_capacitance(PLAIN_JUNCTION, 0.1, 1.4, 0.42, 0.9, 0.3)
        self.assertAlmostEqual(up, down, places=12)

    def test_sidewall_is_perimeter_past_gate_edge(self):
        sidewall_only = PLAIN_JUNCTION._replace(area=0.0, edge=0.0)
        longer = calc.diffusion_capacitance(sidewall_only, 0.0, 1.0, 0.42, 0.0, 0.0)
        shorter = calc.diffusion_capacitance(sidewall_only, 0.0, 0.3, 0.42, 0.0, 0.0)
        self.assertAlmostEqual(longer, 0.1 * (1.0 - 0.42))
        self.assertEqual(shorter, 0.0)

    def test_gate_edge_is_width_less_twice_cut(self):
        edge_only = PLAIN_JUNCTION._replace(area=0.0, side=0.0, edge_cut=0.01)
        found = calc.diffusion_capacitance(edge_only, 0.0, 0.0, 0.42, 0.0, 0.0)
        self.assertAlmostEqual(found, 0.2 * 0.40)

    def test_forward_bias_is_linear_and_continuous(self):
        at_zero = calc.junction_capacitance(1.0, 0.7, 0.5, 0.0)
        self.assertAlmostEqual(calc.junction_capacitance(1.0, 0.7, 0.5, -1e-9), at_zero)
        self.assertAlmostEqual(calc.junction_capacitance(1.0, 0.7, 0.5, -0.14), 1.1)
        self.assertLess(calc.junction_capacitance(1.0, 0.7, 0.5, 0.5), at_zero)

    def test_device_narrower_than_cut_fails(self):
        narrow = PLAIN_JUNCTION._replace(edge_cut=0.25)
        with self.assertRaises(calc.InputError):
            calc.diffusion_capacitance(narrow, 0.1, 1.0, 0.42, 0.3, 0.3)


# ---- Model files ------------------------------------------------------------

CARD_JUNCTION = ("cjs = {sw_cj} cjsws = 1E-10 cjswgs = {2E-10*sw_factor} mjs = 0.5 mjsws = 0.3 "
                 "mjswgs = 0.8 pbs = {pbs} pbsws = {pbsws} pbswgs = {pbswgs} tnom = 30 "
                 "tcj = 1E-3 tpb = 0 permod = 1")


def card(name, wmin, wmax, extra="", pbs=0.7, pbsws=0.8, pbswgs=1.0):
    junction = CARD_JUNCTION.replace("{pbs}", str(pbs)).replace("{pbsws}", str(pbsws))
    junction = junction.replace("{pbswgs}", str(pbswgs))
    return (f".model {name} nmos\n"
            f"+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = {wmin}\n"
            "* a comment inside the card\n"
            f"+ wmax = {wmax} {extra}\n"
            f"+ {junction}\n")


class ModelLibraryTest(FolderCase):
    def library(self, nfet_cards, corner="tt"):
        self.write("sky130A/libs.tech/combined/sky130.lib.spice",
                   ".lib tt\n.param mc_pr_switch=0 corner_factor=1\n"
                   ".include continuous/parameters.spice\n"
                   '.include "continuous/models.spice"\n.endl tt\n')
        self.write("sky130A/libs.tech/combined/continuous/parameters.spice",
                   ".param\n+ sw_cj = {0.001+corner_factor*0.0} + mc_pr_switch*agauss(0,1,1)"
                   " ; area\n* between continuations\n+ sw_factor = {sw_cj/1E-3}\n")
        self.write("sky130A/libs.tech/combined/continuous/models.spice",
                   ".subckt sky130_fd_pr__nfet_01v8 d g s b\n" + "".join(nfet_cards)
                   + ".ends sky130_fd_pr__nfet_01v8\n"
                   ".subckt sky130_fd_pr__pfet_01v8_hvt d g s b\n"
                   + card("p.1", "4.2E-7", "5.5E-7").replace("nmos", "pmos")
                   + ".ends sky130_fd_pr__pfet_01v8_hvt\n")
        return calc.ModelLibrary(self.folder.name, corner)

    def test_bins_in_both_orders(self):
        lower, upper = card("n.1", "4.2E-7", "5.5E-7"), card("n.2", "5.5E-7", "7E-7")
        for cards in ([lower, upper], [upper, lower]):
            library = self.library(cards)
            self.assertEqual(library.card("sky130_fd_pr__nfet_01v8", 0.42, 0.15)[0], "n.1")
            self.assertEqual(library.card("sky130_fd_pr__nfet_01v8", 0.55, 0.15)[0], "n.2")
            self.assertEqual(library.card("sky130_fd_pr__nfet_01v8", 0.549, 0.15)[0], "n.1")

    def test_no_bin_fails(self):
        library = self.library([card("n.1", "4.2E-7", "5.5E-7")])
        with self.assertRaises(calc.InputError):
            library.card("sky130_fd_pr__nfet_01v8", 0.60, 0.15)

    def test_params_and_temperature(self):
        library = self.library([card("n.1", "4.2E-7", "5.5E-7")])
        junction = library.junction("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 40.0)
        self.assertAlmostEqual(junction.area, 1.0 * (1 + 1e-3 * 10))
        self.assertAlmostEqual(junction.side, 0.1)
        self.assertAlmostEqual(junction.edge, 0.2)

    def test_dwj_before_dwc_in_both_orders(self):
        for extra in ("dwc = 1E-8 dwj = 2E-8", "dwj = 2E-8 dwc = 1E-8"):
            library = self.library([card("n.1", "4.2E-7", "5.5E-7", extra)])
            junction = library.junction("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 30.0)
            self.assertAlmostEqual(junction.edge_cut, 0.02)

    def test_low_junction_potential_fails_in_each_place(self):
        for low in ({"pbs": 0.05}, {"pbsws": 0.05}, {"pbswgs": 0.05}):
            library = self.library([card("n.1", "4.2E-7", "5.5E-7", **low)])
            with self.assertRaises(calc.InputError, msg=low):
                library.junction("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 30.0)

    def test_drain_side_parameters_fail(self):
        library = self.library([card("n.1", "4.2E-7", "5.5E-7", "cjd = 1E-3")])
        with self.assertRaises(calc.InputError):
            library.junction("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 30.0)

    def test_missing_section_fails(self):
        with self.assertRaises(calc.InputError):
            self.library([card("n.1", "4.2E-7", "5.5E-7")], corner="ss")


if __name__ == "__main__":
    unittest.main()
