# ======================================================================
# test_block_flow.py
# Tests of the checks in block/flow.tcl
# ======================================================================
"""Each case runs a patched copy of block/flow.tcl in OpenROAD.

A case copies block/flow.tcl into a temporary folder, applies its edits to
the copy, and runs it from the project's root with DCS_LEF_DIR on the
committed views in lef/ and DCS_OUT_DIR on a temporary folder. Every edit is
a deliberate test change, marked "Test change" in the Tcl it adds, and the
product file is never changed. The cases run two at a time, one thread each.
"""

import concurrent.futures
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW     = os.path.join(ROOT, "block", "flow.tcl")
LEF_DIR  = os.path.join(ROOT, "lef")
OPENROAD = shutil.which("openroad")
WORKERS  = 2


# ---- Edits ---------------------------------------------------------------

# Anchors in block/flow.tcl, each found exactly once
ROW_CHECK     = "# The rows must start on the li1 track grid"
ROW_PLAN      = "set row_plan {\n    0 {u_in s1 s2}\n    1 {u_out s4 s3}\n}\n"
SPARE_SITES   = "set spare_sites   13\n"
PC_PIN        = ("place_pin -pin_name pc    -layer met3 -location "
                 "[list [expr {$die_width - 0.30}] [met3_track $row_0_mid]]")
ROUTER        = "detailed_route \\\n"
CLOCK_TEE     = ("tee -file $clock_report -quiet "
                 "{report_wire_length -net {pc pcbar} -detailed_route -verbose}\n")
LENGTH_REPORT = "report_wire_length -net * -detailed_route -file $length_report\n"
DRC_REPORT    = "set drc_report $out_dir/route_drc.rpt\n"


def before(anchor, tcl):
    return (anchor, tcl + anchor)


def after(anchor, tcl):
    return (anchor, anchor + tcl)


def move_row(dx, dy, drop_sites):
    """Edit that builds ROW_0 again at its origin plus (dx, dy) dbu.

    initialize_floorplan snaps the core origin up to whole sites (0.46 um)
    and whole rows (2.38 um = 7 x 0.34 um), counted from 0, so no value of
    core_x, core_y or the die origin puts a row off the li1 track grid. The
    case therefore moves the row with odb after the floorplan.
    """
    return before(ROW_CHECK, (
        "# Test change: build ROW_0 again %d dbu right and %d dbu above its\n"
        "# origin, %d sites shorter\n"
        "foreach test_row [$block getRows] {\n"
        "    if {[$test_row getName] ne \"ROW_0\"} {\n"
        "        continue\n"
        "    }\n"
        "    lassign [$test_row getOrigin] test_x test_y\n"
        "    set test_args [list ROW_0 [$test_row getSite] \\\n"
        "        [expr {$test_x + %d}] [expr {$test_y + %d}] [$test_row getOrient] HORIZONTAL \\\n"
        "        [expr {[$test_row getSiteCount] - %d}] [$test_row getSpacing]]\n"
        "    odb::dbRow_destroy $test_row\n"
        "    odb::dbRow_create $block {*}$test_args\n"
        "}\n\n") % (dx, dy, drop_sites, dx, dy, drop_sites))


def row_plan(row_0, row_1, reason):
    return (ROW_PLAN,
            "# Test change: %s\nset row_plan {\n    0 {%s}\n    1 {%s}\n}\n"
            % (reason, row_0, row_1))


def append_line(report, line, reason):
    return ("# Test change: %s\n"
            "set test_handle [open %s a]\n"
            "puts $test_handle {%s}\n"
            "close $test_handle\n") % (reason, report, line)


# ---- Cases ---------------------------------------------------------------

CASES = {
    # Normal operation
    "clean": [],

    # Row origin on the li1 track grid
    "row_off_grid_x": [move_row(5, 0, 0)],
    "row_off_grid_y": [move_row(0, 5, 0)],
    "row_one_pitch_right": [move_row(460, 0, 1)],

    # Row orientations
    "inverter_without_r0": [row_plan(
        "s1 s2", "u_in u_out s4 s3",
        "both inverters in ROW_1, so dcs_inv_1 stands in MX alone")],
    "inverter_without_r0_room": [row_plan(
        "s1 s2", "u_in u_out s4 s3",
        "both inverters in ROW_1, so dcs_inv_1 stands in MX alone"),
        (SPARE_SITES,
         "# Test change: 31 spare sites, with which ROW_1 holds the four cells\n"
         "# between the taps that tapcell adds\n"
         "set spare_sites   31\n")],
    "inverter_without_mx": [row_plan(
        "u_in u_out s1 s2", "s4 s3",
        "both inverters in ROW_0, so dcs_inv_1 stands in R0 alone")],
    "inverter_without_mx_room": [row_plan(
        "u_in u_out s1 s2", "s4 s3",
        "both inverters in ROW_0, so dcs_inv_1 stands in R0 alone"),
        (SPARE_SITES,
         "# Test change: 31 spare sites, with which ROW_0 holds the four cells\n"
         "# between the taps that tapcell adds\n"
         "set spare_sites   31\n")],

    # Row plan
    "unknown_instance": [row_plan(
        "u_none s1 s2", "u_out s4 s3",
        "u_none, which the netlist lacks, in place of u_in")],
    "row_one_site_short": [(SPARE_SITES,
        "# Test change: 45 sites of row plan and 4 spare make rows of 49 sites, one\n"
        "# short of the 50 that ROW_0 needs with its taps\n"
        "set spare_sites   4\n")],
    "row_just_long_enough": [(SPARE_SITES,
        "# Test change: 45 sites of row plan and 5 spare make rows of 50 sites, just\n"
        "# what ROW_0 needs with its taps\n"
        "set spare_sites   5\n")],

    # Detailed router
    "router_violations": [
        (PC_PIN,
         "# Test change: pc moved to the left edge beside d. The router's first\n"
         "# iteration then leaves shorts between pc and pcbar\n"
         "place_pin -pin_name pc    -layer met3 -location "
         "[list 0.30 [met3_track $row_0_mid]]"),
        (ROUTER,
         "# Test change: stop the router after its first iteration\n"
         "detailed_route -droute_end_iter 1 \\\n")],
    "drc_report_one_violation": [after(DRC_REPORT, append_line(
        "$drc_report", "violation type: Short\n\tsrcs: net:d net:q\n"
        "\tbbox = (5.0000, 3.0000) - (5.1400, 3.1400) on Layer met1",
        "one violation, as the router writes it, added to the clean report"))],
    "drc_report_type_alone": [after(DRC_REPORT, append_line(
        "$drc_report", "violation type: Short",
        "a violation type with no box added to the clean report"))],
    "drc_report_missing": [after(DRC_REPORT,
        "# Test change: delete the router's report before it is read\n"
        "file delete $drc_report\n")],
    "drc_report_garbled": [after(DRC_REPORT, append_line(
        "$drc_report", "violation typ",
        "a garbled line in the clean report"))],

    # Wire length report
    "length_report_garbled": [after(LENGTH_REPORT, append_line(
        "$length_report", "drt: x4 garbled 2",
        "a garbled line at the end of the report"))],
    "length_report_no_net": [after(LENGTH_REPORT,
        "# Test change: keep the header of the report alone\n"
        "set test_handle [open $length_report w]\n"
        "puts $test_handle {tool net total_wl #pins }\n"
        "close $test_handle\n")],

    # Clock layer report
    "clock_report_layer_first": [after(CLOCK_TEE,
        "# Test change: put a layer line ahead of the first net\n"
        "set test_handle [open $clock_report]\n"
        "set test_text [read $test_handle]\n"
        "close $test_handle\n"
        "set test_handle [open $clock_report w]\n"
        "puts -nonewline $test_handle \"\\tLayer met2 :  1.00um\\n$test_text\"\n"
        "close $test_handle\n")],
    "clock_report_without_pc": [(CLOCK_TEE, CLOCK_TEE.replace(
        "{pc pcbar}", "{pcbar}").replace(
        "tee", "# Test change: report pcbar alone\ntee", 1))],
    "clock_report_without_pcbar": [(CLOCK_TEE, CLOCK_TEE.replace(
        "{pc pcbar}", "{pc}").replace(
        "tee", "# Test change: report pc alone\ntee", 1))],
    "clock_report_garbled": [after(CLOCK_TEE, append_line(
        "$clock_report", "\tLayer met2 : garbled",
        "a garbled layer line at the end of the report"))],
}


# ---- Runs ----------------------------------------------------------------

class FlowRun:
    """Exit code, printed text and figures of one patched flow."""

    def __init__(self, code, text, figures):
        self.code    = code
        self.text    = text
        self.figures = figures

    def figure(self, name):
        match = re.search(r"^%s\s+(\S+)" % re.escape(name), self.figures or "", re.M)
        return match.group(1) if match else None


def patched_flow(edits):
    """flow.tcl with every edit applied; an anchor must occur exactly once."""
    with open(FLOW) as handle:
        text = handle.read()
    for anchor, replacement in edits:
        count = text.count(anchor)
        if count != 1:
            raise AssertionError("anchor found %d times in %s: %r" % (count, FLOW, anchor))
        text = text.replace(anchor, replacement)
    return text


def run_flow(edits):
    if OPENROAD is None:
        raise AssertionError("openroad is not on PATH, so the flow checks cannot run")
    with tempfile.TemporaryDirectory(prefix="dcs_flow_") as folder:
        script = os.path.join(folder, "flow.tcl")
        out    = os.path.join(folder, "out")
        with open(script, "w") as handle:
            handle.write(patched_flow(edits))
        environment = dict(os.environ, DCS_LEF_DIR=LEF_DIR, DCS_OUT_DIR=out)
        result = subprocess.run([OPENROAD, "-exit", "-no_init", script],
                                cwd=ROOT, env=environment, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        figures = None
        figures_path = os.path.join(out, "figures.txt")
        if os.path.isfile(figures_path):
            with open(figures_path) as handle:
                figures = handle.read()
        return FlowRun(result.returncode, result.stdout, figures)


# Every case starts before the first test, two at a time
POOL = None
RUNS = {}


def setUpModule():
    global POOL
    POOL = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    for name, edits in CASES.items():
        RUNS[name] = POOL.submit(run_flow, edits)


def tearDownModule():
    POOL.shutdown(wait=True)


class FlowCase(unittest.TestCase):

    def run_of(self, name):
        return RUNS[name].result()

    def assertStops(self, run, pattern):
        self.assertNotEqual(run.code, 0, "the flow passed:\n" + run.text[-2000:])
        self.assertRegex(run.text, pattern)

    def assertPasses(self, run):
        self.assertEqual(run.code, 0, "the flow failed:\n" + run.text[-2000:])


# ---- Normal operation ----------------------------------------------------

class CleanFlowTest(FlowCase):

    def test_clean_flow_passes(self):
        run = self.run_of("clean")
        self.assertPasses(run)
        self.assertIsNotNone(run.figures, "figures.txt not written")
        self.assertEqual(run.figure("drt_violations"), "0")
        self.assertGreater(int(run.figure("routed_nets")), 0)
        self.assertIsNotNone(run.figure("layer_pc_met3"))
        self.assertIsNotNone(run.figure("layer_pcbar_met3"))


# ---- Floorplan and placement ---------------------------------------------

class RowGridTest(FlowCase):

    # 0.005 um is the kit's manufacturing grid step
    def test_row_one_grid_step_right_stops(self):
        self.assertStops(self.run_of("row_off_grid_x"),
                         r"flow: row ROW_0 starts at \(2765, 2380\) dbu, off the li1 track grid")

    def test_row_one_grid_step_up_stops(self):
        self.assertStops(self.run_of("row_off_grid_y"),
                         r"flow: row ROW_0 starts at \(2760, 2385\) dbu, off the li1 track grid")

    def test_row_one_track_pitch_right_passes(self):
        run = self.run_of("row_one_pitch_right")
        self.assertNotIn("off the li1 track grid", run.text)
        self.assertPasses(run)


class RowOrientationTest(FlowCase):

    # Listed misses: with 17-site buffers a row of four cells finds no room
    # between the taps at 13 spare sites, and the flow stops before it
    # judges the orientations (reports/block.md section 8)
    @unittest.expectedFailure
    def test_cell_without_r0_stops(self):
        self.assertStops(self.run_of("inverter_without_r0"),
                         r"flow: no dcs_inv_1 stands in orientation R0")

    def test_cell_without_r0_with_room_stops(self):
        self.assertStops(self.run_of("inverter_without_r0_room"),
                         r"flow: no dcs_inv_1 stands in orientation R0")

    @unittest.expectedFailure
    def test_cell_without_mx_stops(self):
        self.assertStops(self.run_of("inverter_without_mx"),
                         r"flow: no dcs_inv_1 stands in orientation MX")

    def test_cell_without_mx_with_room_stops(self):
        self.assertStops(self.run_of("inverter_without_mx_room"),
                         r"flow: no dcs_inv_1 stands in orientation MX")


class RowPlanTest(FlowCase):

    def test_unknown_instance_stops(self):
        self.assertStops(self.run_of("unknown_instance"),
                         r"flow: instance u_none not in the netlist")

    def test_row_one_site_short_stops(self):
        self.assertStops(self.run_of("row_one_site_short"),
                         r"flow: row ROW_0 has no room for s2")

    def test_row_just_long_enough_passes(self):
        run = self.run_of("row_just_long_enough")
        self.assertNotIn("has no room", run.text)
        self.assertPasses(run)


# ---- Routing -------------------------------------------------------------

class RouterReportTest(FlowCase):

    # The router still has shorts between pc and pcbar after one iteration
    def test_router_violations_stop(self):
        run = self.run_of("router_violations")
        self.assertStops(run, r"flow: the detailed router ends with [1-9][0-9]* violations")
        self.assertNotEqual(run.figure("drt_violations"), "0")

    def test_one_violation_stops(self):
        run = self.run_of("drc_report_one_violation")
        self.assertStops(run, r"flow: the detailed router ends with 1 violations")
        self.assertEqual(run.figure("drt_violations"), "1")

    def test_type_without_box_stops(self):
        self.assertStops(self.run_of("drc_report_type_alone"),
                         r"flow: \S*route_drc\.rpt gives 1 violation types and 0 boxes")

    def test_missing_report_stops(self):
        self.assertStops(self.run_of("drc_report_missing"),
                         r"flow: the detailed router wrote no \S*route_drc\.rpt")

    def test_garbled_report_stops(self):
        self.assertStops(self.run_of("drc_report_garbled"),
                         r"flow: \S*route_drc\.rpt has an unread line: violation typ")


class LengthReportTest(FlowCase):

    def test_unread_line_stops(self):
        self.assertStops(self.run_of("length_report_garbled"),
                         r"flow: \S*wire_length\.csv has an unread line: drt: x4 garbled 2")

    def test_report_without_net_stops(self):
        self.assertStops(self.run_of("length_report_no_net"),
                         r"flow: \S*wire_length\.csv lists no routed net")


class ClockReportTest(FlowCase):

    def test_layer_before_net_stops(self):
        self.assertStops(self.run_of("clock_report_layer_first"),
                         r"flow: \S*clock_layers\.rpt gives a layer before a net")

    def test_report_without_pc_stops(self):
        self.assertStops(self.run_of("clock_report_without_pc"),
                         r"flow: \S*clock_layers\.rpt gives no routed layer for pc\b")

    def test_report_without_pcbar_stops(self):
        self.assertStops(self.run_of("clock_report_without_pcbar"),
                         r"flow: \S*clock_layers\.rpt gives no routed layer for pcbar")

    def test_garbled_layer_line_stops(self):
        self.assertStops(self.run_of("clock_report_garbled"),
                         r"flow: \S*clock_layers\.rpt has an unread line:\s+Layer met2 : garbled")


if __name__ == "__main__":
    unittest.main()
