#!/usr/bin/env python3
# ======================================================================
# test_cdcal_chain.py
# Cases for the chain stage-read measure
# ======================================================================
"""Cases for benches/cdcal_chain.py.

Each case builds a samples file in the form that benches/cdcal_chain.sp writes, at vdd 1.8 V
and 1 GHz, with the data of the bench and every sample right (right_v 1.6 V, wrong_v 0.2 V),
and changes single samples of it. A sample reads right when right_v is above 0.9 V and wrong_v
below it.
"""

import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import cdcal_chain as measure  # noqa: E402

# ---- Settings ---------------------------------------------------------------

VDD       = 1.8
HALF      = VDD / 2
FREQUENCY = 1e9
STEP      = 0.001   # V, just past vdd/2
RIGHT     = 1.6     # V, every right output of the case
WRONG     = 0.2     # V, every wrong output of the case
DATA      = (0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 1)
CHECKED   = range(6, 20)
STAGES    = 4

HEADER = "cycle stage time_s d right_v wrong_v"


def samples(levels=None, values=None, header=HEADER, rows=None):
    """Samples text; levels maps (cycle, stage) to (right_v, wrong_v)."""
    levels = levels or {}
    stated = {"vdd_v": VDD, "frequency_hz": FREQUENCY, "stage_rows": 56}
    stated.update(values or {})
    lines = [f"{name} = {value:g}" for name, value in stated.items() if value is not None]
    if header is not None:
        lines.append(header)
    if rows is None:
        rows = []
        for cycle in CHECKED:
            for stage in range(1, STAGES + 1):
                right, wrong = levels.get((cycle, stage), (RIGHT, WRONG))
                time = (cycle + stage / 2) / FREQUENCY
                rows.append(f"{cycle} {stage} {time:.6g} {DATA[cycle]} {right} {wrong}")
    return "\n".join(lines + rows) + "\n"


class FileCase(unittest.TestCase):
    """main() on a samples text, with its output held back."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_main(self, text):
        """Exit status, printed figures and error text of main() on text."""
        path = os.path.join(self.folder.name, "cdcal_chain.txt")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = measure.main([path])
        printed = {}
        for line in out.getvalue().splitlines():
            name, value = line.split(" = ")
            printed[name] = float(value)
        return status, printed, err.getvalue()

    def figures(self, levels):
        status, printed, err = self.run_main(samples(levels))
        self.assertEqual(status, 0, err)
        return printed

    def assert_error(self, text, says):
        status, printed, err = self.run_main(text)
        self.assertEqual(status, 2)
        self.assertEqual(printed, {})
        self.assertIn(says, err)


# ---- Reads ------------------------------------------------------------------

class Reads(FileCase):

    def test_all_samples_right_pass(self):
        printed = self.figures({})
        self.assertEqual(printed["chain_ok_1ghz"], 1)
        self.assertEqual(printed["chain_errors_1ghz"], 0)
        for stage in range(1, STAGES + 1):
            self.assertEqual(printed[f"chain_errors_s{stage}_1ghz"], 0)
            self.assertAlmostEqual(printed[f"chain_level_min_v_s{stage}_1ghz"], RIGHT)
        self.assertAlmostEqual(printed["chain_level_min_v_1ghz"], RIGHT)

    def test_right_just_over_half_passes(self):
        printed = self.figures({(9, 2): (HALF + STEP, WRONG)})
        self.assertEqual(printed["chain_ok_1ghz"], 1)

    def test_right_at_half_fails(self):
        printed = self.figures({(9, 2): (HALF, WRONG)})
        self.assertEqual(printed["chain_ok_1ghz"], 0)
        self.assertEqual(printed["chain_errors_1ghz"], 1)
        self.assertEqual(printed["chain_errors_s2_1ghz"], 1)

    def test_wrong_just_under_half_passes(self):
        printed = self.figures({(12, 3): (RIGHT, HALF - STEP)})
        self.assertEqual(printed["chain_ok_1ghz"], 1)

    def test_wrong_at_half_fails(self):
        printed = self.figures({(12, 3): (RIGHT, HALF)})
        self.assertEqual(printed["chain_ok_1ghz"], 0)
        self.assertEqual(printed["chain_errors_s3_1ghz"], 1)

    def test_errors_counted_by_stage(self):
        printed = self.figures({(7, 4): (0.3, 1.5), (8, 4): (0.3, 1.5), (15, 1): (0.3, 1.5)})
        self.assertEqual(printed["chain_errors_1ghz"], 3)
        self.assertEqual(printed["chain_errors_s1_1ghz"], 1)
        self.assertEqual(printed["chain_errors_s2_1ghz"], 0)
        self.assertEqual(printed["chain_errors_s3_1ghz"], 0)
        self.assertEqual(printed["chain_errors_s4_1ghz"], 2)

    def test_last_sample_wrong_fails(self):
        printed = self.figures({(19, 4): (0.3, 1.5)})
        self.assertEqual(printed["chain_ok_1ghz"], 0)
        self.assertEqual(printed["chain_errors_s4_1ghz"], 1)

    def test_400mhz_tag(self):
        text = samples(values={"frequency_hz": 4e8}, rows=[
            f"{cycle} {stage} {(cycle + stage / 2) / 4e8:.6g} {DATA[cycle]} {RIGHT} {WRONG}"
            for cycle in CHECKED for stage in range(1, STAGES + 1)])
        status, printed, err = self.run_main(text)
        self.assertEqual(status, 0, err)
        self.assertEqual(printed["chain_ok_400mhz"], 1)


# ---- Least level ------------------------------------------------------------

class LeastLevel(FileCase):

    def assert_least(self, levels, value, stage, cycle):
        printed = self.figures(levels)
        self.assertAlmostEqual(printed["chain_level_min_v_1ghz"], value)
        self.assertEqual(printed["chain_level_stage_1ghz"], stage)
        self.assertEqual(printed["chain_level_cycle_1ghz"], cycle)

    def test_lower_level_in_earlier_cycle(self):
        self.assert_least({(8, 2): (1.2, WRONG), (14, 2): (1.3, WRONG)}, 1.2, 2, 8)

    def test_lower_level_in_later_cycle(self):
        self.assert_least({(8, 2): (1.3, WRONG), (14, 2): (1.2, WRONG)}, 1.2, 2, 14)

    def test_lower_level_in_lower_stage(self):
        self.assert_least({(10, 1): (1.1, WRONG), (10, 4): (1.4, WRONG)}, 1.1, 1, 10)

    def test_lower_level_in_higher_stage(self):
        self.assert_least({(10, 1): (1.4, WRONG), (10, 4): (1.1, WRONG)}, 1.1, 4, 10)

    def test_tie_goes_to_earlier_cycle(self):
        self.assert_least({(11, 3): (1.0, WRONG), (9, 3): (1.0, WRONG)}, 1.0, 3, 9)

    def test_tie_in_one_cycle_goes_to_lower_stage(self):
        self.assert_least({(11, 3): (1.0, WRONG), (11, 2): (1.0, WRONG)}, 1.0, 2, 11)

    def test_stage_least_in_both_orders(self):
        printed = self.figures({(7, 3): (1.25, WRONG), (16, 3): (1.05, WRONG),
                                (7, 1): (1.05, WRONG), (16, 1): (1.25, WRONG)})
        self.assertAlmostEqual(printed["chain_level_min_v_s3_1ghz"], 1.05)
        self.assertAlmostEqual(printed["chain_level_min_v_s1_1ghz"], 1.05)
        self.assertAlmostEqual(printed["chain_level_min_v_s2_1ghz"], RIGHT)


# ---- Unreadable input -------------------------------------------------------

class Unreadable(FileCase):

    def test_missing_file_fails(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = measure.main([os.path.join(self.folder.name, "absent.txt")])
        self.assertEqual(status, 2)
        self.assertEqual(out.getvalue(), "")
        self.assertIn("absent.txt", err.getvalue())

    def test_no_file_and_no_folder_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        self.addCleanup(lambda: saved is None or os.environ.__setitem__("SIGNOFF_DIR", saved))
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            self.assertEqual(measure.main([]), 2)

    def test_empty_file_fails(self):
        self.assert_error("", "no value for vdd_v")

    def test_garbled_level_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "10 2 1.1e-08 1 1.6.0 0.2")
        self.assert_error(text, "not a number")

    def test_garbled_line_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "Error: no such vector x2 here")
        self.assert_error(text, "not a number")

    def test_short_row_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "10 2 1.1e-08 1 1.6")
        self.assert_error(text, "fields where the header has")

    def test_missing_column_fails(self):
        self.assert_error(samples(header="cycle stage time_s d right_v"), "no column wrong_v")

    def test_missing_header_fails(self):
        self.assert_error(samples(header=None), "no column")

    def test_repeated_header_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", HEADER)
        self.assert_error(text, "given twice")

    def test_missing_value_fails(self):
        self.assert_error(samples(values={"frequency_hz": None}), "no value for frequency_hz")

    def test_repeated_value_fails(self):
        self.assert_error("vdd_v = 1.8\n" + samples(), "vdd_v is given twice")

    def test_value_after_header_fails(self):
        text = samples(values={"stage_rows": None}).replace(HEADER, HEADER + "\nstage_rows = 56")
        self.assert_error(text, "follows the header")

    def test_not_finite_level_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "10 2 1.1e-08 1 nan 0.2")
        self.assert_error(text, "not finite")

    def test_d_other_than_zero_or_one_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "10 2 1.1e-08 2 1.6 0.2")
        self.assert_error(text, "is not 0 or 1")

    def test_d_changing_within_cycle_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "10 2 1.1e-08 0 1.6 0.2")
        self.assert_error(text, "stage 1 of its cycle has another")

    def test_missing_row_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2\n", "")
        self.assert_error(text, "55 rows where 56 are stated")

    def test_repeated_row_fails(self):
        text = samples(values={"stage_rows": 57}).replace(
            "10 2 1.1e-08 1 1.6 0.2\n", "10 2 1.1e-08 1 1.6 0.2\n10 2 1.1e-08 1 1.6 0.2\n")
        self.assert_error(text, "no whole number of cycles")

    def test_rows_out_of_order_fail(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "10 3 1.15e-08 1 1.6 0.2", 1)
        self.assert_error(text, "stands where cycle 10 stage 2 is due")

    def test_sample_off_its_instant_fails(self):
        text = samples().replace("10 2 1.1e-08 1 1.6 0.2", "10 2 1.1002e-08 1 1.6 0.2")
        self.assert_error(text, "not at 1.1e-08 s")

    def test_stage_rows_other_than_stated_fail(self):
        self.assert_error(samples(values={"stage_rows": 60}), "56 rows where 60 are stated")


if __name__ == "__main__":
    unittest.main()
