#!/usr/bin/env python3
# ======================================================================
# sleep_leakage.py
# Gmin pair, solution and abstol of sleep leakage
# ======================================================================
"""Leakage figures of benches/sleep_leakage.sp, by the rule of architecture.md section 6.

The deck writes sleep_leakage.txt in its run folder. It holds, for every measured cell
NAME, its leakage NAME_leakage_w_gminG and the voltages of its nodes NAME_NODE_v_gminG at
gmin 1e-G for G = 17 to 21, and the settled levels NAME_NODE_v_settled of step 1 with the
change NAME_NODE_v_change of each over the last decade of step 1. For each figure this script
then:

    fails when any node that the figure depends on moved by more than SETTLE_TOLERANCE over the
    last decade of step 1, whose level is then no parked state yet

    steps the pair (1e-17, 1e-18) down a decade at a time until the two points agree within
    AGREEMENT (|high - low| / |low|), to (1e-20, 1e-21) at most; no agreeing pair is an error
    takes the figure at the pair's lower gmin
    fails when any node that the figure depends on moves by more than SOLUTION_TOLERANCE
    between the two points of the pair (a change of solution), or lies more than
    SOLUTION_TOLERANCE from its settled level at the lower gmin (a solution other than the
    parked state's)
    fails unless abstol times vdd is below ABSTOL_SHARE of the figure

A figure that fails is withheld, with its error on standard error, and counted in
rule_errors; a mean that takes it is withheld too. The whole run fails when the transient of
step 1 stopped before TRANSIENT_END, on a missing, garbled, repeated or non-finite value of any
name that it reads, and when settled_change_v, the greatest change that the deck prints, is
less than the change of one node. The nodes of a figure are the held nodes of its own
dcs_cdcal_buf_1 and, in a chain, those of stage 1, whose levels are its inputs.

The held lows of parking H drift by about 1 mV a decade, and a run-wide settle rule ended the
sizing runs of reports/size-dcs_cdcal_buf_1.md whichever figure the node belonged to. Judged per
figure, the same tolerance withholds the figures of the node that moved, and the others stand.

Prints, for each figure NAME:
    NAME_leakage_w           the figure, W
    NAME_pair_low_gmin       lower gmin of the pair used; the upper one is ten times it
    NAME_gmin_difference     relative difference of the pair's two points
    NAME_solution_change_v   greatest node change between the pair's two points
and the means of section 5.1 (MEANS below), the greatest difference and change over every
figure taken, settled_change_v, and rule_errors, the count of figures withheld.

SOLUTION_TOLERANCE lies between the drift that gmin alone gives a held node (6 mV from
1e-17 to 1e-18 in parking H on the unsized start) and the distance to the other solutions
of parking H (0.4 V and more). It is wider than the levels of parking Z (11 mV to 27 mV on
the outputs), so a switch between solutions that close together passes unseen.

usage:
    sleep_leakage.py [FIGURES]

FIGURES defaults to $SIGNOFF_DIR/sleep_leakage.txt. Exit status: 0 when the figures are
printed, rule_errors among them, 1 when step 1 ended early, 2 for a file that can't be
read. signoff/decalsize.limits.toml binds rule_errors to 0.
"""

import math
import os
import re
import sys
from collections import namedtuple

# ---- Settings ---------------------------------------------------------------

GMIN_EXPONENTS     = (17, 18, 19, 20, 21)
AGREEMENT          = 0.01    # relative difference of a pair's two points
ABSTOL_SHARE       = 0.01    # abstol times vdd against the figure
SOLUTION_TOLERANCE = 0.050   # V, node change that counts as another solution
SETTLE_TOLERANCE   = 0.001   # V, greatest change over the last decade of the transient
TRANSIENT_END      = 2e4     # s, tend of the deck

FIGURES_FILE = "sleep_leakage.txt"
BUFFER_NODES = ("y", "y_n", "head", "foot")
BITS         = (1, 0)

FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class LogError(Exception):
    """A figures file that can't be read: exit 2."""


class RuleError(Exception):
    """A figure that breaks the rule: exit 1."""


# ---- Figures and their nodes -----------------------------------------------

def buffer_nodes(cell):
    return [f"{cell}_{node}" for node in BUFFER_NODES]


def figure_nodes():
    """Each measured figure, in print order, with the held nodes that it depends on.

    These are the nodes of every dcs_cdcal_buf_1 that sets the figure, each with a settled
    level from step 1. An inverter's output is left out: it amplifies a change of its
    input, and a static cell has one solution.
    """
    figures = {}

    for a in BITS:
        figures[f"buffer_e_a{a}"] = buffer_nodes(f"buffer_e_a{a}")
    for parking in ("h", "z"):
        for held in BITS:
            for a in BITS:
                name = f"buffer_{parking}_held{held}_a{a}"
                figures[name] = buffer_nodes(name)
    for a in BITS:
        figures[f"inverter_a{a}"] = []

    chains = [f"chain_e_held{held}_a{a}" for held in BITS for a in BITS]
    chains += [f"chain_z_held{held}_input{data}" for held in BITS for data in BITS]
    for chain in chains:
        stage1 = buffer_nodes(f"{chain}_stage1")
        figures[f"{chain}_stage2"] = stage1 + buffer_nodes(f"{chain}_stage2")
        figures[f"{chain}_inverter"] = stage1

    return figures


# Means of section 5.1: name -> the figures averaged
MEANS = {
    "buffer_leakage_e_w":          [f"buffer_e_a{a}" for a in BITS],
    "buffer_leakage_h_w":          [f"buffer_h_held{d}_a{a}" for d in BITS for a in BITS],
    "buffer_leakage_z_rail_w":     [f"buffer_z_held{d}_a{a}" for d in BITS for a in BITS],
    "inverter_leakage_w":          [f"inverter_a{a}" for a in BITS],
    "buffer_leakage_driven_e_w":   [f"chain_e_held{d}_a{a}_stage2" for d in BITS for a in BITS],
    "inverter_leakage_driven_e_w": [f"chain_e_held{d}_a{a}_inverter" for d in BITS for a in BITS],
    "buffer_leakage_z_w":          [f"chain_z_held{d}_input{i}_stage2" for d in BITS for i in BITS],
    "inverter_leakage_driven_z_w": [f"chain_z_held{d}_input{i}_inverter"
                                    for d in BITS for i in BITS],
}


# ---- Log --------------------------------------------------------------------

def read_log(path):
    """Every "name = value" line of the log, the value as its text."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from error

    values = {}
    repeated = set()
    for line in lines:
        match = FIGURE_RE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            repeated.add(name)
        values[name] = text
    return values, repeated


class Figures:
    """Numbers of the log, read by name."""

    def __init__(self, values, repeated, path):
        self.values = values
        self.repeated = repeated
        self.path = path

    def number(self, name):
        if name in self.repeated:
            raise LogError(f"{self.path}: {name} is printed more than once")
        if name not in self.values:
            raise LogError(f"{self.path}: no value for {name}")
        text = self.values[name]
        try:
            value = float(text)
        except ValueError:
            raise LogError(f"{self.path}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise LogError(f"{self.path}: {name} = {text} is not finite")
        return value


# ---- Rule -------------------------------------------------------------------

Choice = namedtuple("Choice", "value low_exponent difference change")


def relative_difference(high, low):
    if low == 0:
        return math.inf
    return abs(high - low) / abs(low)


def greatest_change(first, second):
    """Greatest |first - second| over the nodes of second, with the node that gives it."""
    worst_node, worst = None, 0.0
    for node, level in second.items():
        change = abs(first[node] - level)
        if worst_node is None or change > worst:
            worst_node, worst = node, change
    return worst_node, worst


def choose(name, leakage, levels, settled):
    """Pick the gmin pair of one figure.

    leakage maps each exponent to the figure, levels each exponent to {node: V}, and
    settled gives the levels at the end of step 1 of the nodes that have one.
    """
    for high, low in zip(GMIN_EXPONENTS, GMIN_EXPONENTS[1:]):
        difference = relative_difference(leakage[high], leakage[low])
        if difference > AGREEMENT:
            continue

        node, change = greatest_change(levels[high], levels[low])
        if change > SOLUTION_TOLERANCE:
            raise RuleError(f"{name}: {node} moves {change:.4g} V between gmin 1e-{high} and "
                            f"1e-{low}: the solution changed")
        node, distance = greatest_change(levels[low], settled)
        if distance > SOLUTION_TOLERANCE:
            raise RuleError(f"{name}: {node} lies {distance:.4g} V from its settled level at "
                            f"gmin 1e-{low}: not the parked state's solution")
        return Choice(leakage[low], low, difference, change)

    raise RuleError(f"{name}: no gmin pair from 1e-{GMIN_EXPONENTS[0]} to "
                    f"1e-{GMIN_EXPONENTS[-1]} agrees within {AGREEMENT:.0%}")


def check_settled(name, changes):
    """Fails unless every node of the figure moved by SETTLE_TOLERANCE at most over the last
    decade of step 1; changes maps each node to its change."""
    worst_node, worst = None, 0.0
    for node, change in changes.items():
        if worst_node is None or change > worst:
            worst_node, worst = node, change
    if worst_node is not None and worst > SETTLE_TOLERANCE:
        raise RuleError(f"{name}: {worst_node} moved {worst:.4g} V over the last decade of "
                        f"step 1, against {SETTLE_TOLERANCE} V: not settled")


def check_abstol(name, value, abstol, vdd):
    if value <= 0:
        raise RuleError(f"{name}: leakage {value:.4g} W is not positive")
    if abstol * vdd >= ABSTOL_SHARE * value:
        raise RuleError(f"{name}: abstol {abstol:.3g} A at {vdd:.3g} V is not below "
                        f"{ABSTOL_SHARE:.0%} of {value:.4g} W")


# ---- Figures ----------------------------------------------------------------

def evaluate(figures):
    """All printed lines, as (name, value) pairs; raises LogError or RuleError."""
    abstol = figures.number("abstol_a")
    vdd = figures.number("vdd_v")
    transient_end = figures.number("transient_end_s")
    if abs(transient_end - TRANSIENT_END) > 1e-6 * TRANSIENT_END:
        raise RuleError(f"step 1 ended at {transient_end:.6g} s, not at {TRANSIENT_END:g} s")
    settled_change = figures.number("settled_change_v")

    output = []
    errors = []
    chosen = {}
    for name, nodes in figure_nodes().items():
        leakage = {g: figures.number(f"{name}_leakage_w_gmin{g}") for g in GMIN_EXPONENTS}
        levels = {g: {node: figures.number(f"{node}_v_gmin{g}") for node in nodes}
                  for g in GMIN_EXPONENTS}
        settled = {node: figures.number(f"{node}_v_settled") for node in nodes}
        changes = {node: figures.number(f"{node}_v_change") for node in nodes}
        for node, change in changes.items():
            if change > settled_change * (1 + 1e-6):
                raise LogError(f"{figures.path}: {node}_v_change = {change:.6g} exceeds "
                               f"settled_change_v = {settled_change:.6g}, the greatest change")

        # A figure that breaks the rule is withheld and counted, so that one state whose
        # operating point will not settle leaves the others standing
        try:
            check_settled(name, changes)
            choice = choose(name, leakage, levels, settled)
            check_abstol(name, choice.value, abstol, vdd)
        except RuleError as error:
            errors.append(str(error))
            continue
        chosen[name] = choice

        output += [(f"{name}_leakage_w", choice.value),
                   (f"{name}_pair_low_gmin", 10.0 ** -choice.low_exponent),
                   (f"{name}_gmin_difference", choice.difference),
                   (f"{name}_solution_change_v", choice.change)]

    for mean, names in MEANS.items():
        if all(name in chosen for name in names):
            output.append((mean, sum(chosen[name].value for name in names) / len(names)))

    if chosen:
        output.append(("greatest_gmin_difference", max(c.difference for c in chosen.values())))
        output.append(("greatest_solution_change_v", max(c.change for c in chosen.values())))
    output.append(("settled_change_v", settled_change))
    output.append(("rule_errors", len(errors)))
    return output, errors


# ---- Command line -----------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        print(__doc__.split("usage:")[1], file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], FIGURES_FILE)
    else:
        print("sleep_leakage: no FIGURES and no SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        values, repeated = read_log(path)
        output, errors = evaluate(Figures(values, repeated, path))
    except LogError as error:
        print(f"sleep_leakage: {error}", file=sys.stderr)
        return 2
    except RuleError as error:
        print(f"sleep_leakage: {error}", file=sys.stderr)
        return 1

    for error in errors:
        print(f"sleep_leakage: {error}", file=sys.stderr)
    for name, value in output:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
