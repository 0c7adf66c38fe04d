#!/usr/bin/env python3
# ======================================================================
# test_block_function.py
# Cases for the block function measure
# ======================================================================
"""Cases for benches/block_function.py.

The whole-file cases read tests/cases/block_function_right.txt, synthetic samples in which
every cycle reads right, with tests/cases/block_function_levels.txt, a stage table in which
every level is 1.6 V, appended, and change single lines of them. At vdd 1.8 V the high level
is 1.44 V, the low level 0.36 V and the stage level limit 1.35 V. At vdd 1.6 V the stage
level limit is 1.20 V.
"""

import contextlib
import io
import os
import re
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import block_function as measure  # noqa: E402

CASE   = os.path.join(HERE, "cases", "block_function_right.txt")
LEVELS = os.path.join(HERE, "cases", "block_function_levels.txt")

VDD   = 1.8
HIGH  = 0.8 * VDD
LOW   = 0.2 * VDD
STEP  = 0.001   # V, just past a level
LEVEL = 1.6     # V, every level of the stage table

# Stage level limits, 0.75 vdd, as written in a samples file
LIMITS = {"1.8": "1.35", "1.6": "1.2"}
UNDER  = {"1.8": "1.349", "1.6": "1.199"}


def read_text(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def set_q(text, run, cycle, q):
    """text with q of one row replaced; the row must be there."""
    new, count = re.subn(rf"^({run} {cycle} \S+ \S+) \S+$", rf"\g<1> {q}", text, flags=re.M)
    if count != 1:
        raise KeyError(f"{run} {cycle}")
    return new


def set_level(text, cycle, stage, level):
    """text with the level of one stage row replaced; the row must be there."""
    new, count = re.subn(rf"^({cycle} {stage} \S+ \S+) \S+$", rf"\g<1> {level}", text,
                         flags=re.M)
    if count != 1:
        raise KeyError(f"{cycle} {stage}")
    return new


def row(cycle, d, q, run="function"):
    return {"run": run, "cycle": cycle, "time_s": (cycle + 2) / 4e8, "d": d, "q_v": q}


def stage_row(cycle, stage, value, d=1):
    return {"cycle": cycle, "stage": stage, "time_s": (cycle + stage / 2) / 4e8, "d": d,
            "level_v": value}


def figures(output):
    return dict(output)


class FileCase(unittest.TestCase):
    """main() on a changed copy of the case file, with its output held back."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.text = read_text(CASE) + read_text(LEVELS)

    def run_main(self, text):
        """Exit status and printed figures of main() on text."""
        path = os.path.join(self.folder.name, "block_function.txt")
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

    def assert_error(self, text, says):
        status, printed, err = self.run_main(text)
        self.assertEqual(status, 2)
        self.assertEqual(printed, {})
        self.assertIn(says, err)


# ---- Measure ----------------------------------------------------------------

class Right(FileCase):

    def test_all_cycles_right_pass(self):
        status, printed, _ = self.run_main(self.text)
        self.assertEqual(status, 0)
        self.assertEqual(printed["function_ok_400mhz"], 1)
        self.assertEqual(printed["function_errors_400mhz"], 0)
        self.assertEqual(printed["function_cycles_400mhz"], 16)
        self.assertAlmostEqual(printed["function_margin_v_400mhz"], 0.26, places=9)
        self.assertEqual(printed["wake_follows_400mhz"], 1)
        self.assertEqual(printed["wake_cycles_400mhz"], 2)

    def test_just_at_high_level_passes(self):
        text = set_q(self.text, "function", 6, HIGH + STEP)
        status, printed, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertEqual(printed["function_ok_400mhz"], 1)
        self.assertAlmostEqual(printed["function_margin_v_400mhz"], STEP, places=9)

    def test_just_past_high_level_fails(self):
        text = set_q(self.text, "function", 6, HIGH - STEP)
        status, printed, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertEqual(printed["function_ok_400mhz"], 0)
        self.assertEqual(printed["function_errors_400mhz"], 1)
        self.assertAlmostEqual(printed["function_margin_v_400mhz"], -STEP, places=9)

    def test_just_past_low_level_fails(self):
        text = set_q(self.text, "function", 12, LOW + STEP)
        status, printed, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertEqual(printed["function_ok_400mhz"], 0)
        self.assertEqual(printed["function_errors_400mhz"], 1)
        self.assertAlmostEqual(printed["function_margin_v_400mhz"], -STEP, places=9)

    def test_just_inside_low_level_passes(self):
        text = set_q(self.text, "function", 12, LOW - STEP)
        status, printed, _ = self.run_main(text)
        self.assertEqual(printed["function_ok_400mhz"], 1)
        self.assertAlmostEqual(printed["function_margin_v_400mhz"], STEP, places=9)


class Least(unittest.TestCase):
    """The least margin, whichever order unequal margins come in."""

    def test_smaller_high_margin_first(self):
        rows = [row(4, 1, HIGH + 0.05), row(5, 0, LOW - 0.20)]
        self.assertAlmostEqual(figures(measure.function_figures(rows, VDD))["function_margin_v"],
                               0.05, places=9)

    def test_smaller_high_margin_last(self):
        rows = [row(4, 0, LOW - 0.20), row(5, 1, HIGH + 0.05)]
        self.assertAlmostEqual(figures(measure.function_figures(rows, VDD))["function_margin_v"],
                               0.05, places=9)

    def test_smaller_low_margin_first(self):
        rows = [row(4, 0, LOW - 0.03), row(5, 1, HIGH + 0.30)]
        self.assertAlmostEqual(figures(measure.function_figures(rows, VDD))["function_margin_v"],
                               0.03, places=9)

    def test_smaller_low_margin_last(self):
        rows = [row(4, 1, HIGH + 0.30), row(5, 0, LOW - 0.03)]
        self.assertAlmostEqual(figures(measure.function_figures(rows, VDD))["function_margin_v"],
                               0.03, places=9)

    def test_two_wrong_cycles_in_both_orders(self):
        for rows in ([row(4, 1, HIGH - 0.10), row(5, 0, LOW + 0.40)],
                     [row(4, 0, LOW + 0.40), row(5, 1, HIGH - 0.10)]):
            result = figures(measure.function_figures(rows, VDD))
            self.assertAlmostEqual(result["function_margin_v"], -0.40, places=9)
            self.assertEqual(result["function_errors"], 2)
            self.assertEqual(result["function_ok"], 0)


class Wake(unittest.TestCase):
    """Cycles from s1's first evaluate after waking to the sample from which q follows d."""

    def wake_rows(self, wrong):
        """Wake rows of cycles 5 to 12, those in wrong reading wrong."""
        return [row(k, 1, LOW if k in wrong else VDD, run="wake") for k in range(5, 13)]

    def test_follows_from_first_evaluate(self):
        result = figures(measure.wake_figures(self.wake_rows(()), VDD, 5))
        self.assertEqual(result["wake_follows"], 1)
        self.assertEqual(result["wake_cycles"], 2)

    def test_follows_after_last_wrong_sample(self):
        result = figures(measure.wake_figures(self.wake_rows((5, 7)), VDD, 5))
        self.assertEqual(result["wake_cycles"], 5)
        self.assertAlmostEqual(result["wake_margin_v"], VDD - HIGH, places=9)

    def test_wrong_last_sample_never_follows(self):
        result = figures(measure.wake_figures(self.wake_rows((12,)), VDD, 5))
        self.assertEqual(result, {"wake_follows": 0})


class StageLevel(FileCase):
    """The least high level of the stage outputs against 0.75 vdd."""

    def assert_level(self, text, value, stage, cycle, ok, margin=None):
        status, printed, _ = self.run_main(text)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(printed["stage_level_min_v_400mhz"], value, places=9)
        self.assertEqual(printed["stage_level_stage_400mhz"], stage)
        self.assertEqual(printed["stage_level_cycle_400mhz"], cycle)
        self.assertEqual(printed["stage_level_ok_400mhz"], ok)
        if margin is not None:
            self.assertAlmostEqual(printed["stage_level_margin_v_400mhz"], margin, places=9)

    def test_equal_levels_give_first_sample(self):
        self.assert_level(self.text, LEVEL, 1, 4, 1)

    def test_level_at_limit_passes(self):
        for vdd, limit in LIMITS.items():
            with self.subTest(vdd=vdd):
                text = self.text.replace("vdd_v = 1.8", f"vdd_v = {vdd}")
                self.assert_level(set_level(text, 9, 3, limit), float(limit), 3, 9, 1, margin=0.0)

    def test_level_just_under_limit_fails(self):
        for vdd, under in UNDER.items():
            with self.subTest(vdd=vdd):
                text = self.text.replace("vdd_v = 1.8", f"vdd_v = {vdd}")
                self.assert_level(set_level(text, 9, 3, under), float(under), 3, 9, 0, margin=-0.001)

    def test_lower_level_in_later_cycle_and_higher_stage(self):
        text = set_level(set_level(self.text, 6, 2, 1.50), 17, 3, 1.45)
        self.assert_level(text, 1.45, 3, 17, 1)

    def test_lower_level_in_earlier_cycle_and_lower_stage(self):
        text = set_level(set_level(self.text, 6, 2, 1.45), 17, 3, 1.50)
        self.assert_level(text, 1.45, 2, 6, 1)

    def test_function_figures_unchanged(self):
        status, printed, _ = self.run_main(set_level(self.text, 9, 3, 0.2))
        self.assertEqual(status, 0)
        self.assertEqual(printed["function_ok_400mhz"], 1)
        self.assertEqual(printed["stage_level_ok_400mhz"], 0)


class LeastLevel(unittest.TestCase):
    """The least level, its stage and cycle, whichever order unequal levels come in."""

    def least(self, levels, vdd=VDD):
        result = figures(measure.stage_level_figures(levels, vdd))
        return (round(result["stage_level_min_v"], 9), result["stage_level_stage"],
                result["stage_level_cycle"], result["stage_level_ok"])

    def test_lower_level_in_earlier_cycle(self):
        levels = [stage_row(4, 2, 1.40), stage_row(5, 2, 1.50)]
        self.assertEqual(self.least(levels), (1.40, 2, 4, 1))

    def test_lower_level_in_later_cycle(self):
        levels = [stage_row(4, 2, 1.50), stage_row(5, 2, 1.40)]
        self.assertEqual(self.least(levels), (1.40, 2, 5, 1))

    def test_lower_level_in_lower_stage(self):
        levels = [stage_row(4, 1, 1.40), stage_row(4, 3, 1.50)]
        self.assertEqual(self.least(levels), (1.40, 1, 4, 1))

    def test_lower_level_in_higher_stage(self):
        levels = [stage_row(4, 1, 1.50), stage_row(4, 3, 1.40)]
        self.assertEqual(self.least(levels), (1.40, 3, 4, 1))

    def test_tie_goes_to_earlier_cycle(self):
        for levels in ([stage_row(4, 3, 1.40), stage_row(5, 1, 1.40)],
                       [stage_row(5, 1, 1.40), stage_row(4, 3, 1.40)]):
            self.assertEqual(self.least(levels), (1.40, 3, 4, 1))

    def test_tie_in_one_cycle_goes_to_lower_stage(self):
        for levels in ([stage_row(4, 2, 1.40), stage_row(4, 4, 1.40)],
                       [stage_row(4, 4, 1.40), stage_row(4, 2, 1.40)]):
            self.assertEqual(self.least(levels), (1.40, 2, 4, 1))

    def test_limit_at_both_supplies(self):
        for vdd, limit, under in ((1.8, 1.35, 1.349), (1.6, 1.2, 1.199)):
            with self.subTest(vdd=vdd):
                self.assertEqual(self.least([stage_row(4, 1, limit)], vdd)[3], 1)
                self.assertEqual(self.least([stage_row(4, 1, under)], vdd)[3], 0)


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

    def test_garbled_row_fails(self):
        text = self.text.replace("function 9 2.75e-08 1 1.7", "function 9 2.75e-08 1 1.7.0")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "not a number")

    def test_garbled_line_fails(self):
        text = self.text.replace("function 9 2.75e-08 1 1.7", "Error: no such vector q")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "unknown run 'Error:'")

    def test_short_row_fails(self):
        text = self.text.replace("function 9 2.75e-08 1 1.7", "function 9 2.75e-08 1")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "fields where the header has")

    def test_missing_column_fails(self):
        text = self.text.replace("run cycle time_s d q_v", "run cycle time_s d")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "no column q_v")

    def test_missing_header_fails(self):
        text = self.text.replace("run cycle time_s d q_v\n", "")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "no column run, cycle, time_s, d, q_v")

    def test_missing_value_fails(self):
        text = self.text.replace("vdd_v = 1.8\n", "")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "no value for vdd_v")

    def test_repeated_value_fails(self):
        text = self.text.replace("vdd_v = 1.8\n", "vdd_v = 1.8\nvdd_v = 1.6\n")
        self.assert_error(text, "given twice")

    def test_not_finite_q_fails(self):
        self.assert_error(set_q(self.text, "function", 6, "nan"), "not finite")

    def test_d_other_than_zero_or_one_fails(self):
        text = self.text.replace("function 9 2.75e-08 1 1.7", "function 9 2.75e-08 2 1.7")
        self.assert_error(text, "is not 0 or 1")

    def test_missing_row_fails(self):
        text = self.text.replace("function 9 2.75e-08 1 1.7\n", "")
        self.assert_error(text, "15 rows where 16 are stated")

    def test_repeated_row_fails(self):
        text = self.text.replace("function 9 2.75e-08 1 1.7\n",
                                 "function 9 2.75e-08 1 1.7\nfunction 9 2.75e-08 1 1.7\n")
        self.assert_error(text, "rows where 16 are stated")

    def test_sample_off_its_instant_fails(self):
        text = self.text.replace("function 9 2.75e-08 1 1.7", "function 9 2.8e-08 1 1.7")
        self.assert_error(text, "not at")

    def test_wake_run_from_other_cycle_fails(self):
        text = self.text.replace("wake_evaluate = 5", "wake_evaluate = 4")
        self.assert_error(text, "run wake starts at cycle 5")

    def test_empty_file_fails(self):
        self.assert_error("", "no value for vdd_v")


class UnreadableStages(FileCase):
    """Stage tables that fail the read."""

    def test_samples_without_stage_table_fail(self):
        self.assert_error(read_text(CASE), "no value for stage_rows")

    def test_missing_stage_rows_value_fails(self):
        text = self.text.replace("stage_rows = 64\n", "")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "no value for stage_rows")

    def test_missing_stage_header_fails(self):
        text = self.text.replace("cycle stage time_s d level_v\n", "")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "unknown run '4'")

    def test_repeated_stage_header_fails(self):
        text = self.text.replace("cycle stage time_s d level_v\n",
                                 "cycle stage time_s d level_v\ncycle stage time_s d level_v\n")
        self.assert_error(text, "is given twice")

    def test_missing_stage_line_fails(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6\n", "")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "63 rows where 64 are stated")

    def test_repeated_stage_line_fails(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6\n",
                                 "9 3 2.625e-08 1 1.6\n9 3 2.625e-08 1 1.6\n")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "65 rows where 64 are stated")

    def test_garbled_stage_level_fails(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6", "9 3 2.625e-08 1 1.6.0")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "not a number")

    def test_garbled_stage_line_fails(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6", "Error: no such vector x3")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "not a number")

    def test_short_stage_line_fails(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6", "9 3 2.625e-08 1 ")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "fields where the header has")

    def test_not_finite_stage_level_fails(self):
        self.assert_error(set_level(self.text, 9, 3, "nan"), "not finite")

    def test_stage_lines_out_of_order_fail(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6\n9 4 2.75e-08 1 1.6\n",
                                 "9 4 2.75e-08 1 1.6\n9 3 2.625e-08 1 1.6\n")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "stands where cycle 9 stage 3 is due")

    def test_stage_d_against_function_run_fails(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6", "9 3 2.625e-08 0 1.6")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "where run function has d = 1")

    def test_stage_sample_off_its_instant_fails(self):
        text = self.text.replace("9 3 2.625e-08 1 1.6", "9 3 2.75e-08 1 1.6")
        self.assertNotEqual(text, self.text)
        self.assert_error(text, "not at")

    def test_stage_count_against_function_run_fails(self):
        text = self.text.replace("stage_rows = 64", "stage_rows = 60")
        for stage in range(1, 5):
            text = re.sub(rf"^19 {stage} .*\n", "", text, flags=re.M)
        self.assert_error(text, "16 function rows of 4 stages give 64")


if __name__ == "__main__":
    unittest.main()
