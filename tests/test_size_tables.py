# ======================================================================
# test_size_tables.py
# Cases for the sizing figure tables
# ======================================================================
"""Cases for reports/size_tables.py, on run folders written in a temporary folder."""

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "reports"))

import size_tables  # noqa: E402

# ---- Inputs -----------------------------------------------------------------

CELL = "dcs_cdcal_buf_1"
LEF  = f"MACRO {CELL}\n  CLASS CORE ;\n  SIZE 5.520 BY 2.380 ;\nEND {CELL}\n"
SLEEP = "buffer_leakage_z_w = 6.695e-15\nbuffer_leakage_e_w = 2.72e-12\nbuffer_leakage_h_w = 5.189e-12\n"


def hold_log(delay_1ghz=True, held_high="1.171"):
    lines = ["Circuit: written", "resolve_delay_ps_400mhz = 548.7"]
    if delay_1ghz:
        lines.append("resolve_delay_ps_1ghz = 300.0")
    for tag in ("400mhz", "1ghz"):
        lines += [f"energy_steady_fj_{tag} = 1.277", f"energy_change_fj_{tag} = 1.5",
                  f"held_high_min_v_{tag} = {held_high}", f"held_low_max_v_{tag} = 0.3455",
                  f"second_stage_ok_{tag} = 1"]
    return "\n".join(lines) + "\n"


def write_folder(root, name, hold_tt=None, sleep=SLEEP, lef=LEF):
    folder = os.path.join(root, name)
    files = {os.path.join("bench", "sleep_leakage", "tt", "post.log"): sleep,
             os.path.join("bench", "cdcal_hold", "tt", "run.log"): hold_tt or hold_log(),
             os.path.join("bench", "cdcal_hold", "ss", "run.log"): hold_log(delay_1ghz=False),
             os.path.join("build", "lef", CELL + ".lef"): lef}
    for path, text in files.items():
        if text is None:
            continue
        os.makedirs(os.path.dirname(os.path.join(folder, path)), exist_ok=True)
        with open(os.path.join(folder, path), "w", encoding="utf-8") as handle:
            handle.write(text)
    return folder


# ---- Cases ------------------------------------------------------------------

class SizeTablesTest(unittest.TestCase):

    def setUp(self):
        self.root = tempfile.TemporaryDirectory()
        self.addCleanup(self.root.cleanup)

    def test_columns_in_order(self):
        start = write_folder(self.root.name, "e00")
        result = write_folder(self.root.name, "e05", hold_tt=hold_log(held_high="1.250"))
        lines = size_tables.table([("start", start), ("result", result)], CELL)
        self.assertEqual(lines[0], "| figure | corner | frequency | start | result |")
        self.assertIn("| leakage in parking Z, the objective, fW | tt | sleep | 6.695 | 6.695 |", lines)
        self.assertIn("| lowest held high after a swap, V | tt | 400 MHz | 1.171 | 1.250 |", lines)
        self.assertIn("| area, um2 | any | any | 13.138 | 13.138 |", lines)

    def test_unresolved_delay_is_a_dash(self):
        start = write_folder(self.root.name, "e00")
        lines = size_tables.table([("start", start)], CELL)
        self.assertIn("| resolve delay, ps | ss | 1 GHz | - |", lines)

    def test_garbled_figure_fails(self):
        start = write_folder(self.root.name, "e00", sleep="buffer_leakage_z_w = abc\n")
        with self.assertRaisesRegex(size_tables.InputError, "garbled"):
            size_tables.table([("start", start)], CELL)

    def test_figure_twice_fails(self):
        start = write_folder(self.root.name, "e00", sleep=SLEEP + "buffer_leakage_z_w = 7e-15\n")
        with self.assertRaisesRegex(size_tables.InputError, "two values"):
            size_tables.table([("start", start)], CELL)

    def test_missing_log_fails(self):
        start = write_folder(self.root.name, "e00", sleep=None)
        with self.assertRaisesRegex(size_tables.InputError, "no such file"):
            size_tables.table([("start", start)], CELL)

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(size_tables.InputError, "no such folder"):
            size_tables.table([("start", os.path.join(self.root.name, "none"))], CELL)

    def test_figure_absent_everywhere_fails(self):
        start = write_folder(self.root.name, "e00", sleep="buffer_leakage_z_w = 6.695e-15\n")
        with self.assertRaisesRegex(size_tables.InputError, "no column holds"):
            size_tables.table([("start", start)], CELL)

    def test_lef_without_size_fails(self):
        start = write_folder(self.root.name, "e00", lef=f"MACRO {CELL}\nEND {CELL}\n")
        with self.assertRaisesRegex(size_tables.InputError, "no SIZE"):
            size_tables.table([("start", start)], CELL)

    def test_pair_without_folder_refused(self):
        self.assertEqual(size_tables.main(["--cell", CELL, "start"]), 2)


if __name__ == "__main__":
    unittest.main()
