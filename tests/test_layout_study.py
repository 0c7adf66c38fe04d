# ======================================================================
# test_layout_study.py
# Layout study parsing and its committed figures
# ======================================================================
import csv
import glob
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "reports"))

import layout_study  # noqa: E402

STUDY_CSV = os.path.join(ROOT, "reports", "layout-study.csv")

FITTED = """\
dcs_case_bridge: 5 sites do not fit after 0 placements, rlimit 332563 in placement and 23568561 in routing
dcs_case_bridge: 6 sites fit after 0 placements, rlimit 364038 in placement and 7096283 in routing
dcs_case_bridge: 6 sites, lower bound 5, wire cost 8545 nm after 8 steps, 0 sharing steps, rlimit 59894210 in shortening
dcs_case_bridge: node middle row n fingers 2 shared
dcs_case_bridge: node VPWR row p fingers 2 not shared
"""


def read_study():
    with open(STUDY_CSV) as file:
        return list(csv.DictReader(line for line in file if not line.startswith("#")))


class ParseCases(unittest.TestCase):
    def test_fitted_run(self):
        row = layout_study.parse("dcs_case_bridge", 0, FITTED, "", 11.6)
        self.assertEqual(row["answer"], "fit")
        self.assertEqual(row["sites"], "6")
        self.assertEqual(row["lower_bound"], "5")
        self.assertEqual(row["refuted"], "5")
        self.assertEqual(row["fit_rlimit"], str(332563 + 23568561 + 364038 + 7096283))
        self.assertEqual(row["shared"], "middle/n")
        self.assertEqual(row["not_shared"], "VPWR/p")

    def test_unknown_run_fails(self):
        stderr = "decalsize: x: z3 gave unknown at 16 sites in the whole model (canceled); the width search stops\n"
        row = layout_study.parse("x", 1, FITTED.splitlines()[0] + "\n", stderr, 400.0)
        self.assertEqual(row["answer"], "failed")
        self.assertIn("unknown at 16 sites", row["message"])

    def test_missing_result_line_fails(self):
        # Exit 0 with no result line is no layout
        row = layout_study.parse("x", 0, FITTED.splitlines()[0] + "\n", "", 1.0)
        self.assertEqual(row["answer"], "failed")

    def test_garbled_output_fails(self):
        row = layout_study.parse("x", 0, "x: six sites, lower bound five\n", "", 1.0)
        self.assertEqual(row["answer"], "failed")

    def test_unread_line_fails(self):
        # A full run with one line that reads as none of the tool's
        row = layout_study.parse("x", 0, FITTED + "x: seven sites found\n", "", 1.0)
        self.assertEqual(row["answer"], "failed")
        self.assertIn("unread line: x: seven sites found", row["message"])

    def test_rlimit_not_printed_is_empty(self):
        # The generator before this study printed no rlimit: no figure, not a zero
        old = "x: 5 sites do not fit\nx: 6 sites, lower bound 5, wire cost 100 nm after 0 steps\n"
        row = layout_study.parse("x", 0, old, "", 1.0)
        self.assertEqual(row["answer"], "fit")
        self.assertEqual(row["fit_rlimit"], "")
        self.assertEqual(row["refuted"], "5")

    def test_unknown_cell_refused(self):
        with self.assertRaises(SystemExit):
            layout_study.main(["--tool", "t", "--out", "unused", "--csv", "unused.csv", "--only", "dcs_case_none"])

    def test_variant_counts(self):
        name, text = layout_study.buffer_variant((2, 1, 1, 2))
        self.assertEqual(name, "dcs_study_buf_2112")
        self.assertIn("XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 m=2", text)
        self.assertIn("XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=1", text)
        self.assertIn("XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.70 l=0.15 m=2", text)


class TableCases(unittest.TestCase):
    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as file:
            file.write(text)
        return path

    def setUp(self):
        import tempfile
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_unknown_and_fit(self):
        header = ",".join(layout_study.FIELDS) + "\n"
        after = self.write("after.csv", "# made here\n" + header +
                           "a,,fit,6,5,5,11.6,1,1,,,,\n"
                           "b,,failed,,,9,400.0,0,,,,,decalsize: b: z3 gave unknown at 16 sites\n")
        before = self.write("before.csv", header + "a,,fit,7,5,5 6,20.0,1,1,,,,\n")
        text = layout_study.table(after, before)
        self.assertIn("| a |  | 5 | 7 sites | 20.0 s | 6 sites | 11.6 s | 5 |", text)
        self.assertIn("| b |  |  | not run | not run | unknown at 16 | 400.0 s | 9 |", text)

    def test_profile_table(self):
        header = ",".join(layout_study.FIELDS) + "\n"
        path = self.write("profile.csv", header +
                          "a,,fit,6,5,5,2.1,1,21000000,,,5:placement:sat:100000 5:gates:unsat:2000000 "
                          "6:placement:sat:100000 6:access:sat:3000000,\n")
        text = layout_study.profile_table(path)
        self.assertIn("| a | 5 | 0.1 |  | 2.0 unsat |  |  |  |", text)
        self.assertIn("| a | 6 | 0.1 |  |  |  | 3.0 | 21.0 |", text)

    def test_garbled_profile_fails(self):
        header = ",".join(layout_study.FIELDS) + "\n"
        path = self.write("profile.csv", header + "a,,fit,6,5,5,2.1,1,1,,,5:wiring:sat:1,\n")
        with self.assertRaises(ValueError):
            layout_study.profile_table(path)

    def test_garbled_csv_fails(self):
        path = self.write("garbled.csv", "cell,sites\na,6\n")
        with self.assertRaises(ValueError):
            layout_study.table(path, path)

    def test_missing_csv_fails(self):
        with self.assertRaises(OSError):
            layout_study.table(os.path.join(self.folder.name, "none.csv"), os.path.join(self.folder.name, "none.csv"))


class StudyFigures(unittest.TestCase):
    def test_every_cell_and_case_has_a_row(self):
        names = {row["cell"] for row in read_study()}
        wanted = set(layout_study.LIBRARY) | set(layout_study.CASES)
        for path in glob.glob(os.path.join(ROOT, "tests", "cases", "dcs_case_*.cdl")):
            wanted.add(os.path.basename(path)[:-4])
        self.assertEqual(sorted(wanted - names), [])

    def test_bound_under_width(self):
        for row in read_study():
            if row["answer"] == "fit":
                self.assertLessEqual(int(row["lower_bound"]), int(row["sites"]), row["cell"])


if __name__ == "__main__":
    unittest.main()
