#!/usr/bin/env python3
# ======================================================================
# test_hold_rerun_check.py
# Cases for the hold bench rerun check
# ======================================================================
"""Cases for tests/hold_rerun_check.py.

The deck and figure cases are tests/cases/hold_rerun_deck.sp and hold_rerun_figures.txt; the
cell is tests/cases/hand_calc_cell.spice. Raw files and waveforms are written by the cases
themselves, from round values.
"""

import contextlib
import io
import os
import struct
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hold_rerun_check as check  # noqa: E402

# ---- Inputs -----------------------------------------------------------------

CASES   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
DECK    = os.path.join(CASES, "hold_rerun_deck.sp")
FIGURES = os.path.join(CASES, "hold_rerun_figures.txt")
CELL    = os.path.join(CASES, "hand_calc_cell.spice")
TAG     = "400mhz"
PERIOD  = 2.5e-9
DATA    = [0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 1]
LEVEL   = 0.95
VDD     = 1.8
LOW     = 0.2
HIGH    = 1.6
SLOPE   = 4e9  # V/s of a written output ramp


def raw_bytes(vectors, flags="real"):
    """An ngspice binary raw file of VECTORS, time first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: written", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *(vectors[name][point] for name in names))
                    for point in range(points))
    return ("\n".join(header) + "\nBinary:\n").encode("ascii") + body


def waveforms(delays, reach=HIGH, start_high=()):
    """time, pc, y, y_n over 20 periods. In a cycle whose data differs from the one before,
    the right output ramps through LEVEL at k T + delays[k] and stops at REACH; in the others,
    and in those of START_HIGH, it stays at REACH. The wrong output stays at LOW."""
    time = np.linspace(0, 20 * PERIOD, 20 * 2000 + 1)
    pc = VDD / 2 * (1 + np.sin(2 * np.pi * time / PERIOD))
    y = np.full_like(time, LOW)
    y_n = np.full_like(time, LOW)
    for k in range(1, 20):
        inside = (time >= k * PERIOD) & (time < (k + 1) * PERIOD)
        if DATA[k] != DATA[k - 1] and k not in start_high:
            ramp = LEVEL + SLOPE * (time[inside] - k * PERIOD - delays.get(k, 300e-12))
            right = np.clip(ramp, LOW, reach)
        else:
            right = np.full(np.count_nonzero(inside), reach)
        (y if DATA[k] else y_n)[inside] = right
    return time, pc, y, y_n


class FolderCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, content):
        path = os.path.join(self.folder.name, name)
        with open(path, "wb" if isinstance(content, bytes) else "w") as handle:
            handle.write(content)
        return path


# ---- Deck and cell ----------------------------------------------------------

class DeckTest(FolderCase):
    def test_written_deck_reads(self):
        deck = check.read_deck(DECK)
        self.assertEqual(deck.frequency, 400e6)
        self.assertEqual(deck.level, 0.95)
        self.assertEqual(deck.data, DATA)
        self.assertEqual([instance.name for instance in deck.instances], ["xdut", "xnext"])
        self.assertIn(check.Source("vpc_next", "pc_next", "0"), deck.sources)

    def garbled(self, old, new):
        with open(DECK, encoding="utf-8") as handle:
            text = handle.read()
        self.assertIn(old, text)
        return self.write("deck.sp", text.replace(old, new))

    def test_missing_cells_include_fails(self):
        with self.assertRaises(check.InputError):
            check.read_deck(self.garbled(".include cells.spice", "* no cells"))

    def test_missing_data_fails(self):
        with self.assertRaises(check.InputError):
            check.read_deck(self.garbled("compose dat values", "compose dat vals"))

    def test_short_data_fails(self):
        with self.assertRaises(check.InputError):
            check.read_deck(self.garbled("0 0 1\n.endc", "0 0\n.endc"))

    def test_unknown_frequency_fails(self):
        with self.assertRaises(check.InputError):
            check.read_deck(self.garbled(".param freq = 400e6", ".param freq = 500e6"))

    def test_garbled_level_fails(self):
        with self.assertRaises(check.InputError):
            check.read_deck(self.garbled(".param resolve_level = 0.95", ".param resolve_level = x"))

    def test_missing_deck_fails(self):
        with self.assertRaises(check.InputError):
            check.read_deck(os.path.join(self.folder.name, "none.sp"))


class CellTest(FolderCase):
    def test_written_cell_reads(self):
        cell = check.read_cell(CELL)
        self.assertEqual(cell.name, "dcs_cdcal_buf_1")
        self.assertEqual(len(cell.transistors), 6)
        self.assertEqual(cell.resistors, [])

    def test_resistor_reads(self):
        with open(CELL, encoding="utf-8") as handle:
            text = handle.read().replace(".ends", "R0 foot foot_2 1k\n.ends", 1)
        cell = check.read_cell(self.write("cell.spice", text))
        self.assertEqual(cell.resistors, [check.Resistor("r0", "foot", "foot_2", 1e3)])

    def test_unknown_element_fails(self):
        with open(CELL, encoding="utf-8") as handle:
            text = handle.read().replace(".ends", "D0 foot VNB diode\n.ends", 1)
        with self.assertRaises(check.InputError):
            check.read_cell(self.write("cell.spice", text))

    def test_garbled_resistor_fails(self):
        with open(CELL, encoding="utf-8") as handle:
            text = handle.read().replace(".ends", "R0 foot foot_2 one\n.ends", 1)
        with self.assertRaises(check.InputError):
            check.read_cell(self.write("cell.spice", text))

    def test_probes_on_every_terminal(self):
        cell = check.read_cell(CELL)
        lines = check.probed_cell(cell).splitlines()
        probes = [line for line in lines if line.startswith("vprobe_")]
        self.assertEqual(len(probes), 4 * len(cell.transistors))
        self.assertIn("vprobe_x0_d y_n x0_d 0", lines)
        self.assertTrue(any(line.startswith("X0 x0_d x0_g x0_s x0_b ") for line in lines))

    def test_rerun_deck_includes_probed_cells(self):
        text = check.rerun_deck(check.read_deck(DECK))
        self.assertIn(f".include {check.RERUN_CELLS}", text)
        self.assertNotIn(".include cells.spice", text)
        self.assertIn("tran 2.500000e-12 5.000000e-08 0 2.500000e-12", text)

    def test_rerun_that_fails_fails(self):
        # the written deck names no model library, so ngspice stops on it
        deck = check.read_deck(DECK)
        with self.assertRaises(check.InputError):
            check.run_rerun(deck, check.read_cell(CELL), os.path.join(self.folder.name, "work"))


# ---- Raw file and integrals -------------------------------------------------

class RawTest(FolderCase):
    VECTORS = {"time": [0.0, 1e-9, 2e-9], "v(a)": [1.0, 1.0, 1.0]}

    def test_written_raw_reads(self):
        raw = check.read_raw(self.write("a.raw", raw_bytes(self.VECTORS)))
        self.assertEqual(list(raw["v(a)"]), [1.0, 1.0, 1.0])

    def test_truncated_raw_fails(self):
        with self.assertRaises(check.InputError):
            check.read_raw(self.write("a.raw", raw_bytes(self.VECTORS)[:-8]))

    def test_complex_raw_fails(self):
        with self.assertRaises(check.InputError):
            check.read_raw(self.write("a.raw", raw_bytes(self.VECTORS, "complex")))

    def test_ascii_raw_fails(self):
        text = raw_bytes(self.VECTORS).split(b"Binary:")[0] + b"Values:\n 0 0 1\n"
        with self.assertRaises(check.InputError):
            check.read_raw(self.write("a.raw", text))

    def test_window_integral_interpolates_ends(self):
        time = np.array([0.0, 1.0, 2.0])
        values = np.array([0.0, 2.0, 4.0])
        self.assertAlmostEqual(check.window_integral(time, values, 0.5, 1.5), 2.0)

    def test_window_outside_run_fails(self):
        with self.assertRaises(check.InputError):
            check.window_integral(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 1.5)


class EnergyTest(FolderCase):
    """One cell of one transistor and one 1 kohm resistor, from a to b, at 1 V for 1 ns."""

    def setUp(self):
        super().setUp()
        cell_text = (".subckt one a b\n"
                     "X0 a a b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                     "R0 a b 1k\n"
                     "C0 a b 1f\n"
                     ".ends\n")
        self.cell = check.read_cell(self.write("one.spice", cell_text))
        self.deck = check.Deck("deck.sp", [], 400e6, LEVEL, DATA,
                               [check.Source("v1", "top", "0")],
                               [check.Instance("x1", ["top", "0"], "one")])
        time = np.array([0.0, 1e-9])
        milliamp = np.full(2, 1e-3)
        self.raw = {"time": time, "v(top)": np.ones(2), "i(v1)": -2 * milliamp,
                    "i(v.x1.vprobe_x0_d)": milliamp, "i(v.x1.vprobe_x0_g)": 0 * milliamp,
                    "i(v.x1.vprobe_x0_s)": -milliamp, "i(v.x1.vprobe_x0_b)": 0 * milliamp}

    def test_transistor_and_resistor_dissipate(self):
        self.assertAlmostEqual(check.dissipated(self.raw, self.deck, self.cell, 0, 1e-9) * 1e12,
                               2.0)

    def test_source_supplies(self):
        self.assertAlmostEqual(check.supplied(self.raw, self.deck, 0, 1e-9) * 1e12, 2.0)

    def test_missing_probe_fails(self):
        del self.raw["i(v.x1.vprobe_x0_s)"]
        with self.assertRaises(check.InputError):
            check.dissipated(self.raw, self.deck, self.cell, 0, 1e-9)

    def test_instance_with_wrong_net_count_fails(self):
        deck = self.deck._replace(instances=[check.Instance("x1", ["top"], "one")])
        with self.assertRaises(check.InputError):
            check.dissipated(self.raw, deck, self.cell, 0, 1e-9)


class CompareEnergyTest(unittest.TestCase):
    def setUp(self):
        self.figures = check.read_figures(FIGURES)

    def ok(self, dissipated, supplied=2.1):
        return check.compare_energy(self.figures, TAG, dissipated, supplied).ok

    def test_within_tolerance(self):
        self.assertTrue(self.ok(2.1 * 0.995))

    def test_just_past_tolerance_both_sides(self):
        self.assertFalse(self.ok(2.1 * (1 + check.ENERGY_TOLERANCE + 1e-3)))
        self.assertFalse(self.ok(2.1 * (1 - check.ENERGY_TOLERANCE - 1e-3)))
        self.assertTrue(self.ok(2.1 * (1 + check.ENERGY_TOLERANCE - 1e-3)))

    def test_supply_just_past_tolerance_both_sides(self):
        self.assertFalse(self.ok(2.1, 2.1 * (1 + check.SUPPLY_TOLERANCE + 1e-3)))
        self.assertFalse(self.ok(2.1, 2.1 * (1 - check.SUPPLY_TOLERANCE - 1e-3)))

    def test_factor_two_and_sign_in_one_stage_fail(self):
        for steady in (2.2, 0.55, -1.1):
            figures = dict(self.figures, energy_steady_fj_400mhz=steady)
            self.assertFalse(check.compare_energy(figures, TAG, 2.1, 2.1).ok, steady)

    def test_missing_figure_fails(self):
        del self.figures["energy_next_steady_fj_400mhz"]
        with self.assertRaises(check.InputError):
            check.compare_energy(self.figures, TAG, 2.1, 2.1)


# ---- Resolve delay ----------------------------------------------------------

class MeasureResolveTest(unittest.TestCase):
    def measure(self, **options):
        time, pc, y, y_n = waveforms(**options)
        return check.measure_resolve(time, pc, y, y_n, VDD, LEVEL, DATA, PERIOD)

    def test_written_delay_is_found(self):
        resolved, worst = self.measure(delays={})
        self.assertEqual(resolved, 14)
        self.assertAlmostEqual(worst * 1e12, 300.0, places=3)

    def test_greatest_delay_in_both_orders(self):
        # changed cycles 10 and 14: the greater delay wins in either order
        for first, second in ((200e-12, 500e-12), (500e-12, 200e-12)):
            resolved, worst = self.measure(delays={10: first, 14: second})
            self.assertEqual(resolved, 14)
            self.assertAlmostEqual(worst * 1e12, 500.0, places=3)

    def test_output_short_of_level_does_not_resolve(self):
        resolved, worst = self.measure(delays={}, reach=LEVEL - 0.01)
        self.assertEqual(resolved, 0)
        self.assertIsNone(worst)

    def test_changed_data_without_crossing_does_not_resolve(self):
        resolved, _ = self.measure(delays={}, start_high=(10,))
        self.assertEqual(resolved, 13)

    def test_pc_edge_missing_fails(self):
        time, pc, y, y_n = waveforms(delays={})
        with self.assertRaises(check.InputError):
            check.measure_resolve(time, np.zeros_like(pc), y, y_n, VDD, LEVEL, DATA, PERIOD)


class CompareResolveTest(unittest.TestCase):
    def setUp(self):
        self.figures = check.read_figures(FIGURES)

    def ok(self, own_ps=650.0, resolved=14, **changes):
        figures = dict(self.figures, **changes)
        return check.compare_resolve(figures, TAG, resolved, own_ps * 1e-12).ok

    def test_within_tolerance(self):
        self.assertTrue(self.ok())

    def test_fine_step_just_past_tolerance_both_orders(self):
        past = 1 + check.RESOLVE_TOLERANCE + 1e-3
        self.assertFalse(self.ok(resolve_delay_fine_ps_400mhz=650 * past))
        self.assertFalse(self.ok(resolve_delay_fine_ps_400mhz=650 / past))

    def test_own_measurement_just_past_tolerance_both_orders(self):
        past = 1 + check.RESOLVE_TOLERANCE + 1e-3
        self.assertFalse(self.ok(own_ps=650 * past))
        self.assertFalse(self.ok(own_ps=650 / past))

    def test_falling_edge_and_factor_two_fail(self):
        # PC's falling edge is half a period, 1250 ps, later
        for own in (650 + 1250, 1300, 325):
            self.assertFalse(self.ok(own_ps=own), own)

    def test_resolve_count_mismatch_fails(self):
        self.assertFalse(self.ok(resolved=13))

    def test_flag_without_delay_fails(self):
        figures = dict(self.figures)
        del figures["resolve_delay_fine_ps_400mhz"]
        self.assertFalse(check.compare_resolve(figures, TAG, 14, 650e-12).ok)

    def test_unresolved_point_fails(self):
        figures = dict(self.figures, resolve_ok_400mhz=0, resolve_ok_fine_400mhz=0)
        del figures["resolve_delay_ps_400mhz"]
        del figures["resolve_delay_fine_ps_400mhz"]
        self.assertFalse(check.compare_resolve(figures, TAG, 10, None).ok)

    def test_missing_figure_fails(self):
        figures = dict(self.figures)
        del figures["resolve_cycles_400mhz"]
        with self.assertRaises(check.InputError):
            check.compare_resolve(figures, TAG, 14, 650e-12)


# ---- Command line -----------------------------------------------------------

class MainTest(FolderCase):
    def run_main(self, figures):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return check.main([figures, "--deck", DECK, "--netlist", CELL,
                               "--work", os.path.join(self.folder.name, "work")])

    def test_missing_figures_fail(self):
        self.assertEqual(self.run_main(os.path.join(self.folder.name, "none.txt")), 2)

    def test_garbled_figures_fail(self):
        self.assertEqual(self.run_main(self.write("f.txt", "resolve_ok_400mhz = one\n")), 2)

    def test_failed_rerun_fails(self):
        self.assertEqual(self.run_main(FIGURES), 2)


if __name__ == "__main__":
    unittest.main()
