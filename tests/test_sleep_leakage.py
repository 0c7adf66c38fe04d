#!/usr/bin/env python3
# ======================================================================
# test_sleep_leakage.py
# Cases for the sleep leakage gmin rule
# ======================================================================
"""Cases for benches/sleep_leakage.py.

The whole-file cases read tests/cases/sleep_leakage_tt.txt, the figures that
benches/sleep_leakage.sp wrote at tt on the unsized start, and change single lines of it.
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
import sleep_leakage as rule  # noqa: E402

CASE = os.path.join(HERE, "cases", "sleep_leakage_tt.txt")

EXPONENTS = rule.GMIN_EXPONENTS


def read_text(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def ladder(*values):
    """Map the gmin exponents to the values given, in order."""
    return dict(zip(EXPONENTS, values))


def flat_levels(**nodes):
    """The same node levels at every gmin."""
    return {g: dict(nodes) for g in EXPONENTS}


def set_value(text, name, value):
    """text with the value of one name replaced; the name must be there."""
    new, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    if count != 1:
        raise KeyError(name)
    return new


def value_of(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, flags=re.M).group(1))


class FileCase(unittest.TestCase):
    """main() on a changed copy of the case file, with its output held back."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.text = read_text(CASE)
        self.output = ""
        self.errors = ""

    def tearDown(self):
        self.folder.cleanup()

    def run_text(self, text):
        path = os.path.join(self.folder.name, "sleep_leakage.txt")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return self.run_main(path)

    def run_main(self, *argv):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = rule.main(list(argv))
        self.output = output.getvalue()
        self.errors = errors.getvalue()
        return status

    def printed(self, name):
        return value_of(self.output, name)


# ---- Gmin pair --------------------------------------------------------------

class PairTest(unittest.TestCase):
    LEVELS = flat_levels(cell_y=1.7, cell_y_n=0.7)
    SETTLED = {"cell_y": 1.7, "cell_y_n": 0.7}

    def choose(self, leakage, levels=None, settled=None):
        return rule.choose("cell", leakage, levels or self.LEVELS, settled or self.SETTLED)

    def test_pair_within_one_percent_is_taken(self):
        choice = self.choose(ladder(1.0099, 1.0, 1.0, 1.0, 1.0))
        self.assertEqual(choice.low_exponent, 18)
        self.assertEqual(choice.value, 1.0)

    def test_pair_just_past_one_percent_steps_down(self):
        choice = self.choose(ladder(1.0101, 1.0, 1.0, 1.0, 1.0))
        self.assertEqual(choice.low_exponent, 19)

    def test_steps_down_to_the_last_pair(self):
        choice = self.choose(ladder(1.6, 1.4, 1.2, 1.0099, 1.0))
        self.assertEqual(choice.low_exponent, 21)
        self.assertEqual(choice.value, 1.0)

    def test_no_pair_agrees_by_1e21_fails(self):
        with self.assertRaisesRegex(rule.RuleError, "no gmin pair"):
            self.choose(ladder(1.6, 1.4, 1.2, 1.0101, 1.0))

    def test_difference_is_taken_against_the_lower_gmin(self):
        self.assertAlmostEqual(rule.relative_difference(1.01, 1.0), 0.01)
        self.assertEqual(rule.relative_difference(1.0, 0.0), float("inf"))


# ---- Solution ---------------------------------------------------------------

class SolutionTest(unittest.TestCase):
    LEAKAGE = ladder(1.0, 1.0, 1.0, 1.0, 1.0)

    def levels(self, moved_node, change):
        """Every node at its settled level, but moved_node moved by change at gmin 1e-18."""
        levels = flat_levels(cell_y=1.7, cell_y_n=0.7)
        levels[18] = dict(levels[18])
        levels[18][moved_node] += change
        return levels

    def choose(self, levels, settled=None):
        settled = settled or {"cell_y": 1.7, "cell_y_n": 0.7}
        return rule.choose("cell", self.LEAKAGE, levels, settled)

    def test_change_within_tolerance_is_taken(self):
        self.assertAlmostEqual(self.choose(self.levels("cell_y", -0.049)).change, 0.049)

    def test_change_just_past_tolerance_fails(self):
        with self.assertRaisesRegex(rule.RuleError, "cell_y moves .* the solution changed"):
            self.choose(self.levels("cell_y", -0.051))

    def test_switch_between_the_points_fails_in_either_node(self):
        for node in ("cell_y", "cell_y_n"):
            with self.subTest(node=node):
                with self.assertRaisesRegex(rule.RuleError, f"{node} moves"):
                    self.choose(self.levels(node, -0.6))

    def test_switch_at_an_earlier_pair_is_stepped_past(self):
        leakage = ladder(1.0, 1.5, 1.0, 1.0, 1.0)
        levels = flat_levels(cell_y=1.7, cell_y_n=0.7)
        levels[18] = {"cell_y": 0.7, "cell_y_n": 1.7}
        choice = rule.choose("cell", leakage, levels, {"cell_y": 1.7, "cell_y_n": 0.7})
        self.assertEqual(choice.low_exponent, 20)

    def test_settled_distance_just_past_tolerance_fails(self):
        levels = flat_levels(cell_y=1.7, cell_y_n=0.7)
        with self.assertRaisesRegex(rule.RuleError, "from its settled level"):
            self.choose(levels, {"cell_y": 1.7 + 0.051, "cell_y_n": 0.7})
        self.choose(levels, {"cell_y": 1.7 + 0.049, "cell_y_n": 0.7})

    def test_greatest_change_in_both_orders(self):
        first = {"a": 1.0, "b": 2.0}
        for second, node in (({"a": 1.3, "b": 2.1}, "a"), ({"a": 1.1, "b": 2.3}, "b")):
            with self.subTest(node=node):
                worst_node, worst = rule.greatest_change(first, second)
                self.assertEqual(worst_node, node)
                self.assertAlmostEqual(worst, 0.3)

    def test_no_held_nodes_is_no_change(self):
        choice = rule.choose("inverter", self.LEAKAGE, {g: {} for g in EXPONENTS}, {})
        self.assertEqual(choice.change, 0.0)


# ---- Abstol -----------------------------------------------------------------

class AbstolTest(unittest.TestCase):
    def test_abstol_below_one_percent_passes(self):
        rule.check_abstol("cell", 1e-15, 5.5e-18, 1.8)

    def test_abstol_just_past_one_percent_fails(self):
        with self.assertRaisesRegex(rule.RuleError, "abstol"):
            rule.check_abstol("cell", 1e-15, 5.6e-18, 1.8)

    def test_negative_and_zero_figures_fail(self):
        for value in (0.0, -4.9e-15):
            with self.subTest(value=value):
                with self.assertRaisesRegex(rule.RuleError, "not positive"):
                    rule.check_abstol("cell", value, 1e-18, 1.8)


# ---- Whole file -------------------------------------------------------------

class RunTest(FileCase):
    def test_case_file_passes_with_the_objective(self):
        self.assertEqual(self.run_main(CASE), 0, self.errors)
        self.assertAlmostEqual(self.printed("buffer_leakage_z_w"), 4.92106e-15, delta=1e-20)
        self.assertEqual(self.printed("buffer_z_held1_a1_pair_low_gmin"), 1e-19)

    def test_objective_is_the_mean_of_the_z_chains(self):
        self.assertEqual(self.run_main(CASE), 0, self.errors)
        names = [f"chain_z_held{d}_input{i}_stage2_leakage_w" for d in (1, 0) for i in (1, 0)]
        mean = sum(self.printed(name) for name in names) / 4
        self.assertAlmostEqual(self.printed("buffer_leakage_z_w"), mean, delta=1e-20)

    def test_switch_of_a_held_state_fails(self):
        text = set_value(self.text, "buffer_h_held1_a0_y_n_v_gmin18", 1.7364)
        self.assertEqual(self.run_text(text), 0)
        self.assertIn("buffer_h_held1_a0_y_n moves", self.errors)
        self.assertEqual(self.printed("rule_errors"), 1)
        self.assertNotIn("buffer_h_held1_a0_leakage_w =", self.output)
        self.assertIn("buffer_h_held0_a1_leakage_w =", self.output)

    def test_case_file_has_no_rule_error(self):
        self.assertEqual(self.run_main(CASE), 0, self.errors)
        self.assertEqual(self.printed("rule_errors"), 0)

    def test_failed_chain_withholds_the_objective(self):
        text = self.text
        for exponent in (17, 18, 19, 20, 21):
            name = f"chain_z_held0_input0_stage2_leakage_w_gmin{exponent}"
            text = set_value(text, name, value_of(self.text, name) * (1 + 0.02 * exponent))
        self.assertEqual(self.run_text(text), 0)
        self.assertEqual(self.printed("rule_errors"), 1)
        self.assertIn("chain_z_held0_input0_stage2: no gmin pair", self.errors)
        self.assertNotIn("buffer_leakage_z_w =", self.output)

    def unsettled(self, node, change):
        """The case file with one node's change over the last decade of step 1 set."""
        text = set_value(self.text, f"{node}_v_change", change)
        return set_value(text, "settled_change_v", max(change, value_of(self.text, "settled_change_v")))

    def test_unsettled_node_withholds_its_figure(self):
        self.assertEqual(self.run_text(self.unsettled("buffer_h_held0_a1_y_n", 0.0011)), 0)
        self.assertIn("buffer_h_held0_a1: buffer_h_held0_a1_y_n moved 0.0011 V", self.errors)
        self.assertEqual(self.printed("rule_errors"), 1)
        self.assertNotIn("buffer_h_held0_a1_leakage_w =", self.output)
        self.assertNotIn("buffer_leakage_h_w =", self.output)
        self.assertIn("buffer_h_held1_a0_leakage_w =", self.output)
        self.assertIn("buffer_leakage_z_w =", self.output)

    def test_node_change_at_and_past_the_limit(self):
        self.assertEqual(self.run_text(self.unsettled("buffer_h_held0_a1_y_n", 0.001)), 0)
        self.assertEqual(self.printed("rule_errors"), 0)
        self.assertEqual(self.run_text(self.unsettled("buffer_h_held0_a1_y_n", 0.00101)), 0)
        self.assertEqual(self.printed("rule_errors"), 1)

    def test_unsettled_stage_one_withholds_its_chain(self):
        self.assertEqual(self.run_text(self.unsettled("chain_z_held0_input0_stage1_foot", 0.0011)), 0)
        self.assertEqual(self.printed("rule_errors"), 2)
        self.assertIn("chain_z_held0_input0_stage2: chain_z_held0_input0_stage1_foot moved", self.errors)
        self.assertIn("chain_z_held0_input0_inverter: chain_z_held0_input0_stage1_foot moved", self.errors)
        self.assertNotIn("buffer_leakage_z_w =", self.output)

    def test_worst_node_in_both_orders(self):
        for changes in ({"cell_y": 0.0005, "cell_y_n": 0.0012}, {"cell_y_n": 0.0012, "cell_y": 0.0005}):
            with self.subTest(changes=changes):
                with self.assertRaisesRegex(rule.RuleError, "cell_y_n moved 0.0012 V"):
                    rule.check_settled("cell", changes)
        rule.check_settled("cell", {"cell_y": 0.0005, "cell_y_n": 0.0009})
        rule.check_settled("inverter", {})

    def test_node_change_over_the_greatest_fails(self):
        text = set_value(self.text, "buffer_e_a1_y_v_change", 0.0005)
        self.assertEqual(self.run_text(text), 2)
        self.assertIn("exceeds settled_change_v", self.errors)

    def test_transient_stopped_early_fails(self):
        self.assertEqual(self.run_text(set_value(self.text, "transient_end_s", 2.048e-9)), 1)
        self.assertIn("step 1 ended", self.errors)

    def test_abstol_too_large_for_parking_z_fails(self):
        self.assertEqual(self.run_text(set_value(self.text, "abstol_a", 1e-16)), 0)
        self.assertIn("abstol", self.errors)
        self.assertGreater(self.printed("rule_errors"), 0)
        self.assertNotIn("buffer_leakage_z_w =", self.output)

    def test_greatest_difference_in_both_orders(self):
        low_a = value_of(self.text, "buffer_e_a1_leakage_w_gmin18")
        low_b = value_of(self.text, "buffer_e_a0_leakage_w_gmin18")
        for first, second in ((0.005, 0.0095), (0.0095, 0.005)):
            with self.subTest(first=first, second=second):
                text = set_value(self.text, "buffer_e_a1_leakage_w_gmin17", low_a * (1 + first))
                text = set_value(text, "buffer_e_a0_leakage_w_gmin17", low_b * (1 + second))
                self.assertEqual(self.run_text(text), 0, self.errors)
                self.assertAlmostEqual(self.printed("greatest_gmin_difference"), 0.0095, places=5)


# ---- Input that can't be read -----------------------------------------------

class InputTest(FileCase):
    def test_missing_file_fails(self):
        self.assertEqual(self.run_main(os.path.join(self.folder.name, "absent.txt")), 2)

    def test_empty_file_fails(self):
        self.assertEqual(self.run_text(""), 2)

    def test_short_file_fails(self):
        lines = self.text.splitlines(keepends=True)
        self.assertEqual(self.run_text("".join(lines[:len(lines) // 2])), 2)
        self.assertIn("no value for", self.errors)

    def test_garbled_value_fails(self):
        text = set_value(self.text, "buffer_z_held1_a1_leakage_w_gmin19", "4.9e-15x")
        self.assertEqual(self.run_text(text), 2)
        self.assertIn("is not a number", self.errors)

    def test_missing_node_change_fails(self):
        text = re.sub(r"^buffer_z_held1_a1_foot_v_change = .*\n", "", self.text, flags=re.M)
        self.assertEqual(self.run_text(text), 2)
        self.assertIn("no value for buffer_z_held1_a1_foot_v_change", self.errors)

    def test_split_line_fails(self):
        text = self.text.replace("chain_z_held0_input0_stage2_foot_v_settled =",
                                 "_held0_input0_stage2_foot_v_settled =")
        self.assertEqual(self.run_text(text), 2)

    def test_nan_fails(self):
        text = set_value(self.text, "buffer_h_held0_a0_leakage_w_gmin18", "nan")
        self.assertEqual(self.run_text(text), 2)

    def test_repeated_name_fails(self):
        self.assertEqual(self.run_text(self.text + "buffer_e_a1_leakage_w_gmin17 = 4.1e-12\n"), 2)

    def test_no_path_and_no_run_folder_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            self.assertEqual(self.run_main(), 2)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
