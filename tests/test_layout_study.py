# ======================================================================
# test_layout_study.py
# Layout study parsing, sign-off, tables and committed figures
# ======================================================================
import csv
import glob
import json
import os
import subprocess
import sys
import tempfile
import tomllib
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "reports"))

import layout_study  # noqa: E402

STUDY_CSVS = [os.path.join(ROOT, "reports", name) for name in ("layout-study-discrete.csv", "layout-study-static.csv")]

DISCRETE = """\
x: 12 sites do not fit, rlimit 1234 in placement and 0 in the whole model
x: 13 sites fit, rlimit 2345 in placement and 5678 in the whole model
x: 13 sites, lower bound 9, wire cost 4410 nm after 3 steps, 2 sharing steps, rlimit 45678 in shortening
x: rlimit 123456789 spent of a count of 500000000 in 8.3 s
x: node foot row n fingers 2 shared
x: node VPWR row p fingers 2 not shared
"""

# Lines of the geometric model, which the tool no longer prints
GEOMETRIC = ["x: 13 sites fit after 0 placements, rlimit 1 in placement and 2 in routing",
             "x: 12 sites do not fit after 0 placements, rlimit 3 in placement and 4 in routing",
             "x: 12 sites do not fit",
             "x: profile sites 12 part routing answer unsat rlimit 5"]

# A fake tool for main that keeps its arguments in OUT/argv.json. Like
# the tool, it prints its usage and exits 2 when called with --model or
# --profile, and otherwise prints the discrete model's lines and a layout.
FAKE_TOOL = """\
import json
import os
import sys
cell = sys.argv[2]
out = sys.argv[sys.argv.index("--out") + 1]
os.makedirs(out, exist_ok=True)
with open(os.path.join(out, "argv.json"), "w") as file:
    json.dump(sys.argv[1:], file)
if "--model" in sys.argv or "--profile" in sys.argv:
    print("usage: decalsize layout CELL --cells DIR --out DIR", file=sys.stderr)
    sys.exit(2)
print(cell + ": 3 sites fit, rlimit 10 in placement and 20 in the whole model")
print(cell + ": 3 sites, lower bound 3, wire cost 100 nm after 0 steps, 0 sharing steps, rlimit 30 in shortening")
print(cell + ": rlimit 60 spent of a count of 500000000 in 0.0 s")
layout = os.path.join(out, "layout")
os.makedirs(layout, exist_ok=True)
open(os.path.join(layout, cell + ".mag"), "w").close()
"""


def read_study():
    rows = []
    for path in STUDY_CSVS:
        with open(path) as file:
            rows += list(csv.DictReader(line for line in file if not line.startswith("#")))
    return rows


class ParseCases(unittest.TestCase):
    def test_unknown_run_fails(self):
        stderr = "decalsize: x: z3 gave unknown at 16 sites in the whole model (canceled); the width search stops\n"
        row = layout_study.parse("x", 1, DISCRETE.splitlines()[0] + "\n", stderr, 400.0)
        self.assertEqual(row["answer"], "failed")
        self.assertIn("unknown at 16 sites", row["message"])
        self.assertEqual(layout_study.width_text(row), "unknown at 16")

    def test_missing_result_line_fails(self):
        # Exit 0 with no result line is no layout
        row = layout_study.parse("x", 0, DISCRETE.splitlines()[0] + "\n", "", 1.0)
        self.assertEqual(row["answer"], "failed")

    def test_line_of_another_cell_fails(self):
        row = layout_study.parse("y", 0, DISCRETE, "", 1.0)
        self.assertEqual(row["answer"], "failed")
        self.assertIn("unread line: x: 12 sites", row["message"])

    def test_garbled_output_fails(self):
        row = layout_study.parse("x", 0, "x: six sites, lower bound five\n", "", 1.0)
        self.assertEqual(row["answer"], "failed")

    def test_unread_line_fails(self):
        # A full run with one line that reads as none of the tool's
        row = layout_study.parse("x", 0, DISCRETE + "x: seven sites found\n", "", 1.0)
        self.assertEqual(row["answer"], "failed")
        self.assertIn("unread line: x: seven sites found", row["message"])

    def test_rlimit_not_printed_is_empty(self):
        # A call that stops before its first width line: no figure, not a zero
        row = layout_study.parse("x", 1, "", "decalsize: x: no netlist\n", 1.0)
        self.assertEqual(row["answer"], "failed")
        self.assertEqual(row["fit_rlimit"], "")
        self.assertEqual(row["rlimit_spent"], "")
        self.assertEqual(row["refuted"], "")

    def test_model_column(self):
        self.assertEqual(layout_study.parse("x", 0, DISCRETE, "", 1.0)["model"], "discrete")

    def test_discrete_run(self):
        row = layout_study.parse("x", 0, DISCRETE, "", 9.1)
        self.assertEqual(row["answer"], "fit")
        self.assertEqual(row["sites"], "13")
        self.assertEqual(row["lower_bound"], "9")
        self.assertEqual(row["refuted"], "12")
        self.assertEqual(row["fit_rlimit"], str(1234 + 0 + 2345 + 5678))
        self.assertEqual(row["shorten_rlimit"], "45678")
        self.assertEqual(row["rlimit_spent"], "123456789")
        self.assertEqual(row["rlimit_count"], "500000000")
        self.assertEqual(row["shared"], "foot/n")
        self.assertEqual(row["not_shared"], "VPWR/p")

    def test_discrete_time_is_the_scripts(self):
        # The tool's own 8.3 s is not taken
        row = layout_study.parse("x", 0, DISCRETE, "", 9.1)
        self.assertEqual(row["user_seconds"], "9.1")

    def test_discrete_refuted_width_alone(self):
        row = layout_study.parse("x", 0, DISCRETE.splitlines()[0] + "\n", "", 1.0)
        self.assertEqual(row["refuted"], "12")
        self.assertEqual(row["fit_rlimit"], "1234")

    def test_discrete_unread_line_fails(self):
        row = layout_study.parse("x", 0, DISCRETE + "x: 14 sites fit\n", "", 1.0)
        self.assertEqual(row["answer"], "failed")
        self.assertEqual(row["message"], "unread line: x: 14 sites fit")

    def test_geometric_line_fails(self):
        for line in GEOMETRIC:
            with self.subTest(line=line):
                row = layout_study.parse("x", 0, DISCRETE + line + "\n", "", 1.0)
                self.assertEqual(row["answer"], "failed")
                self.assertEqual(row["message"], "unread line: " + line)
                self.assertEqual(row["profile"], "")

    def test_garbled_spent_line_fails(self):
        garbled = "x: rlimit many spent of a count of 5 in 1 s\n"
        row = layout_study.parse("x", 0, DISCRETE + garbled, "", 1.0)
        self.assertEqual(row["answer"], "failed")

    def test_refuted_up_to(self):
        stderr = "decalsize: x: no layout fits up to 20 sites\n"
        row = layout_study.parse("x", 1, DISCRETE.splitlines()[0] + "\n", stderr, 30.0)
        self.assertEqual(row["answer"], "failed")
        self.assertEqual(row["message"], "decalsize: x: no layout fits up to 20 sites")
        self.assertEqual(layout_study.width_text(row), "refuted up to 20")

    def test_model_and_profile_options_refused(self):
        # An abbreviation would read --profile as --profile-table
        for option in (["--model", "discrete"], ["--model", "geometric"], ["--profile"], ["--profile", "unused.csv"]):
            with self.subTest(option=option), self.assertRaises(SystemExit), mock.patch("sys.stderr"):
                layout_study.main(["--tool", "t", "--out", "unused", "--csv", "unused.csv"] + option)

    def test_unknown_cell_refused(self):
        with self.assertRaises(SystemExit), mock.patch("sys.stderr"):
            layout_study.main(["--tool", "t", "--out", "unused", "--csv", "unused.csv", "--only", "dcs_case_none"])

    def test_variant_counts(self):
        name, text = layout_study.buffer_variant((2, 1, 1, 2))
        self.assertEqual(name, "dcs_study_buf_2112")
        self.assertIn("XMN1 Y_N A foot VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=2", text)
        self.assertIn("XMN3 foot PC PCBAR VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 m=1", text)
        self.assertIn("XMP3 head PCBAR PC VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15 m=2", text)




class RunCases(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.tool = os.path.join(self.folder.name, "tool")
        with open(self.tool, "w") as file:
            file.write("#!%s\n%s" % (sys.executable, FAKE_TOOL))
        os.chmod(self.tool, 0o755)
        self.csv = os.path.join(self.folder.name, "study.csv")
        self.out = os.path.join(self.folder.name, "out")

    def tearDown(self):
        self.folder.cleanup()

    def test_model_recorded(self):
        with mock.patch("sys.stdout"):
            status = layout_study.main(["--tool", self.tool, "--out", self.out, "--csv", self.csv,
                                        "--only", "dcs_inv_1"])
        self.assertEqual(status, 0)
        with open(self.csv) as file:
            header = file.readline()
        self.assertEqual(header, "# Generated by reports/layout_study.py; tool %s; model discrete\n" % self.tool)
        row = layout_study.read_rows(self.csv)["dcs_inv_1"]
        self.assertEqual(row["answer"], "fit", row["message"])
        self.assertEqual(row["model"], "discrete")
        self.assertEqual(row["fit_rlimit"], "30")
        self.assertEqual(row["rlimit_spent"], "60")
        self.assertEqual(row["drc"], "")

    def test_command_holds_no_model(self):
        with mock.patch("sys.stdout"):
            layout_study.main(["--tool", self.tool, "--out", self.out, "--csv", self.csv, "--only", "dcs_inv_1"])
        with open(os.path.join(self.out, "dcs_inv_1", "argv.json")) as file:
            arguments = json.load(file)
        self.assertNotIn("--model", arguments)
        self.assertEqual(arguments, ["layout", "dcs_inv_1", "--cells", os.path.join(ROOT, "cells"),
                                     "--out", os.path.join(self.out, "dcs_inv_1")])

    def test_failed_judge_step_fails_the_script(self):
        # The tap's views stand in a stand-in root, and signoff is replaced
        # by one that exits 2 and writes no report
        root = self.folder.name
        for path in layout_study.TAP_VIEWS:
            os.makedirs(os.path.dirname(os.path.join(root, path)), exist_ok=True)
            open(os.path.join(root, path), "w").close()

        def signoff(command, cwd, stdout, stderr):
            return subprocess.CompletedProcess(command, 2)

        with mock.patch.object(layout_study, "ROOT", root), mock.patch("subprocess.run", signoff), \
                mock.patch("sys.stdout"), mock.patch("sys.stderr"):
            status = layout_study.main(["--tool", self.tool, "--out", self.out, "--csv", self.csv,
                                        "--only", "dcs_inv_1", "--judge"])
        self.assertEqual(status, 1)
        with open(self.csv) as file:
            self.assertNotIn("drc and lvs by signoff", file.readline())
        self.assertEqual(layout_study.read_rows(self.csv)["dcs_inv_1"]["drc"], "")


def csv_text(rows, fields=layout_study.FIELDS):
    """A study CSV of rows given as dicts; absent columns are empty."""
    lines = ["# made here", ",".join(fields)]
    for row in rows:
        lines.append(",".join(row.get(field, "") for field in fields))
    return "\n".join(lines) + "\n"


class FileCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as file:
            file.write(text)
        return path


class TableCases(FileCase):
    def test_unknown_and_fit(self):
        after = self.write("after.csv", csv_text([
            dict(cell="a", answer="fit", sites="6", lower_bound="5", refuted="5", user_seconds="11.6"),
            dict(cell="b", answer="failed", refuted="9", user_seconds="400.0",
                 message="decalsize: b: z3 gave unknown at 16 sites")]))
        before = self.write("before.csv", csv_text([
            dict(cell="a", answer="fit", sites="7", lower_bound="5", refuted="5 6", user_seconds="20.0")]))
        text = layout_study.table(after, before)
        self.assertIn("| a |  | 5 | 7 sites | 20.0 s | 6 sites | 11.6 s | 5 |", text)
        self.assertIn("| b |  |  | not run | not run | unknown at 16 | 400.0 s | 9 |", text)

    def test_file_before_the_discrete_model(self):
        # The committed CSV files have none of the columns added with it
        old = [field for field in layout_study.FIELDS if field not in layout_study.ADDED]
        path = self.write("old.csv", csv_text([dict(cell="a", answer="fit", sites="6", user_seconds="1.0")], old))
        row = layout_study.read_rows(path)["a"]
        self.assertEqual(row["model"], "")
        self.assertEqual(row["drc"], "")
        self.assertIn("| a |  |  | 6 sites | 1.0 s | 6 sites | 1.0 s | none |", layout_study.table(path, path))

    def test_profile_table(self):
        path = self.write("profile.csv", csv_text([
            dict(cell="a", answer="fit", sites="6", lower_bound="5", refuted="5", user_seconds="2.1",
                 fit_rlimit="1", shorten_rlimit="21000000",
                 profile="5:placement:sat:100000 5:gates:unsat:2000000 6:placement:sat:100000 6:access:sat:3000000")]))
        text = layout_study.profile_table(path)
        self.assertIn("| a | 5 | 0.1 |  | 2.0 unsat |  |  |  |", text)
        self.assertIn("| a | 6 | 0.1 |  |  |  | 3.0 | 21.0 |", text)

    def test_garbled_profile_fails(self):
        path = self.write("profile.csv", csv_text([dict(cell="a", answer="fit", sites="6", profile="5:wiring:sat:1")]))
        with self.assertRaises(ValueError):
            layout_study.profile_table(path)

    def test_garbled_csv_fails(self):
        path = self.write("garbled.csv", "cell,sites\na,6\n")
        with self.assertRaises(ValueError):
            layout_study.table(path, path)

    def test_missing_csv_fails(self):
        with self.assertRaises(OSError):
            layout_study.table(os.path.join(self.folder.name, "none.csv"), os.path.join(self.folder.name, "none.csv"))


class ModelTableCases(FileCase):
    def setUp(self):
        super().setUp()
        self.discrete = self.write("discrete.csv", csv_text([
            dict(cell="a", model="discrete", fingers="1-1-1-1", answer="fit", sites="11", lower_bound="9",
                 refuted="9 10", user_seconds="12.0", rlimit_spent="123456789", shared="foot/n",
                 drc="pass", lvs="fail"),
            dict(cell="b", model="discrete", answer="failed", lower_bound="9", refuted="9 10 11",
                 user_seconds="30.0", rlimit_spent="400000000",
                 message="decalsize: b: no layout fits up to 11 sites", drc="no layout", lvs="no layout"),
            dict(cell="d", model="discrete", answer="failed", user_seconds="5.0",
                 message="decalsize: d: no layout fits up to 9 sites", drc="no layout", lvs="no layout")]))
        self.geometric = self.write("geometric.csv", csv_text([
            dict(cell="a", model="geometric", fingers="1-1-1-1", answer="fit", sites="12", lower_bound="9",
                 user_seconds="55.2"),
            dict(cell="c", model="geometric", answer="failed", lower_bound="12", user_seconds="400.0",
                 message="decalsize: c: z3 gave unknown at 16 sites in the whole model (canceled)"),
            dict(cell="d", model="geometric", answer="fit", sites="6", lower_bound="5", user_seconds="2.0")]))

    def test_both_models(self):
        text = layout_study.table_models(self.discrete, self.geometric)
        self.assertIn("| a | 1-1-1-1 | 9 | 12 sites | 55.2 s | 11 sites | 12.0 s | 123.5 | 9 10 | foot/n "
                      "| pass | fail |", text)

    def test_cell_in_one_file_only(self):
        lines = layout_study.table_models(self.discrete, self.geometric).splitlines()
        self.assertEqual(lines[3], "| b |  | 9 | not run | not run | refuted up to 11 | 30.0 s | 400.0 | 9 10 11 "
                                   "|  | no layout | no layout |")
        self.assertEqual(lines[5], "| c |  | 12 | unknown at 16 | 400.0 s | not run | not run |  |  |  |  |  |")

    def test_bound_of_the_geometric_run(self):
        # The discrete run drew nothing and printed no bound
        lines = layout_study.table_models(self.discrete, self.geometric).splitlines()
        self.assertEqual(lines[4], "| d |  | 5 | 6 sites | 2.0 s | refuted up to 9 | 5.0 s |  | none |  "
                                   "| no layout | no layout |")

    def test_unjudged_run(self):
        path = self.write("unjudged.csv", csv_text([dict(cell="a", model="discrete", answer="fit", sites="11",
                                                         user_seconds="1.0")]))
        self.assertIn("| none | none | not judged | not judged |", layout_study.table_models(path, self.geometric))

    def test_models_checked(self):
        with self.assertRaises(ValueError):
            layout_study.table_models(self.geometric, self.geometric)
        with self.assertRaises(ValueError):
            layout_study.table_models(self.discrete, self.discrete)

    def test_geometric_file_before_the_model_column(self):
        old = [field for field in layout_study.FIELDS if field not in layout_study.ADDED]
        path = self.write("old.csv", csv_text([dict(cell="a", answer="fit", sites="12", user_seconds="55.2")], old))
        text = layout_study.table_models(self.discrete, path)
        self.assertIn("| a | 1-1-1-1 | 9 | 12 sites | 55.2 s | 11 sites |", text)


class JudgeCases(FileCase):
    NAME = "layout_study_discrete"
    CELLS = ["dcs_tap_1", "a", "b"]

    def report(self, checks, name=NAME):
        return self.write("report.json", json.dumps({"name": name, "verdict": "FAIL", "checks": checks}))

    def items(self, *pairs):
        return {"status": "fail", "items": [{"name": name, "status": status, "text": ""} for name, status in pairs]}

    def good(self):
        return {"drc": self.items(("dcs_tap_1", "pass"), ("a", "pass"), ("b/met1.2", "fail")),
                "lvs": self.items(("dcs_tap_1", "pass"), ("dcs_tap_1/port_order", "pass"), ("a", "pass"),
                                  ("a/port_order", "fail"), ("b", "pass"), ("b/port_order", "pass"))}

    def test_pass_and_fail(self):
        verdicts = layout_study.read_verdicts(self.report(self.good()), self.NAME, self.CELLS)
        self.assertEqual(verdicts["dcs_tap_1"], {"drc": "pass", "lvs": "pass"})
        self.assertEqual(verdicts["a"], {"drc": "pass", "lvs": "fail"})
        self.assertEqual(verdicts["b"], {"drc": "fail", "lvs": "pass"})

    def test_error_item_fails(self):
        checks = self.good()
        checks["drc"]["items"][1]["status"] = "error"
        self.assertEqual(layout_study.read_verdicts(self.report(checks), self.NAME, self.CELLS)["a"]["drc"], "fail")

    def test_missing_cell_raises(self):
        with self.assertRaisesRegex(ValueError, "no item of c"):
            layout_study.read_verdicts(self.report(self.good()), self.NAME, self.CELLS + ["c"])

    def test_missing_section_raises(self):
        checks = self.good()
        del checks["lvs"]
        with self.assertRaisesRegex(ValueError, "no lvs section"):
            layout_study.read_verdicts(self.report(checks), self.NAME, self.CELLS)

    def test_unread_status_raises(self):
        checks = self.good()
        checks["lvs"]["items"][2]["status"] = "passed"
        with self.assertRaisesRegex(ValueError, "unread status"):
            layout_study.read_verdicts(self.report(checks), self.NAME, self.CELLS)

    def test_item_of_no_cell_raises(self):
        # signoff names a crashed check's item run
        checks = self.good()
        checks["drc"]["items"].append({"name": "run", "status": "error", "text": "signoff itself failed"})
        with self.assertRaisesRegex(ValueError, "item run is of no listed cell"):
            layout_study.read_verdicts(self.report(checks), self.NAME, self.CELLS)

    def test_garbled_report_raises(self):
        path = self.write("report.json", '{"name": "layout_study_discrete", "checks": {"drc": ')
        with self.assertRaises(ValueError):
            layout_study.read_verdicts(path, self.NAME, self.CELLS)
        path = self.write("report.json", json.dumps({"name": self.NAME, "checks": {"drc": [], "lvs": []}}))
        with self.assertRaises(ValueError):
            layout_study.read_verdicts(path, self.NAME, self.CELLS)

    def test_missing_report_raises(self):
        with self.assertRaises(ValueError):
            layout_study.read_verdicts(os.path.join(self.folder.name, "none.json"), self.NAME, self.CELLS)

    def test_report_of_another_configuration_raises(self):
        with self.assertRaisesRegex(ValueError, "not the report"):
            layout_study.read_verdicts(self.report(self.good(), "cases"), self.NAME, self.CELLS)

    def test_config(self):
        root = self.folder.name
        with mock.patch.object(layout_study, "ROOT", root):
            text = layout_study.study_config(self.NAME, os.path.join(root, "build", "study"), {
                "dcs_inv_1": os.path.join(root, "cells", "dcs_inv_1.cdl"),
                "dcs_study_buf_1111": os.path.join(root, "build", "study", "cells", "dcs_study_buf_1111.cdl")})
        self.assertTrue(text.startswith("# Generated by reports/layout_study.py"))
        config = tomllib.loads(text)
        self.assertEqual(config["name"], self.NAME)
        self.assertEqual(config["library"]["cells"], ["dcs_tap_1", "dcs_inv_1", "dcs_study_buf_1111"])
        self.assertEqual(config["library"]["layout"], "build/study/{cell}/layout/{cell}.mag")
        self.assertEqual(config["library"]["lef"], ["build/study/{cell}/lef/{cell}.lef",
                                                    "build/study/{cell}/lef/dcs_site.lef"])
        schematics = {cell["name"]: cell["schematic"] for cell in config["cell"]}
        self.assertEqual(schematics, {"dcs_tap_1": "cells/dcs_tap_1.cdl", "dcs_inv_1": "cells/dcs_inv_1.cdl",
                                      "dcs_study_buf_1111": "build/study/cells/dcs_study_buf_1111.cdl"})

    def test_judge_fills_rows(self):
        # signoff is replaced by a stand-in that writes its report
        root = self.folder.name
        out = os.path.join(root, "build", "study")
        for path in layout_study.views(os.path.join(out, "a"), "a"):
            self.write(os.path.relpath(path, root), "drawn here\n")
        checks = {"drc": self.items(("dcs_tap_1", "pass"), ("a", "pass")),
                  "lvs": self.items(("dcs_tap_1", "pass"), ("a", "fail"))}

        def signoff(command, cwd, stdout, stderr):
            self.assertEqual(command, ["signoff", "run", "build/study/study.toml", "--only", "drc,lvs"])
            self.write("build/signoff/%s/report.json" % self.NAME, json.dumps({"name": self.NAME, "checks": checks}))
            return subprocess.CompletedProcess(command, 1)

        rows = [{"cell": "a"}, {"cell": "b"}]
        with mock.patch.object(layout_study, "ROOT", root), mock.patch("subprocess.run", signoff):
            tap = layout_study.judge(rows, out, {"a": os.path.join(root, "a.cdl"), "b": os.path.join(root, "b.cdl")})
        self.assertEqual(tap, {"drc": "pass", "lvs": "pass"})
        self.assertEqual(rows, [{"cell": "a", "drc": "pass", "lvs": "fail"},
                                {"cell": "b", "drc": "no layout", "lvs": "no layout"}])
        with open(os.path.join(out, "study.toml")) as file:
            self.assertEqual(tomllib.loads(file.read())["library"]["cells"], ["dcs_tap_1", "a"])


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
