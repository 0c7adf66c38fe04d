#!/usr/bin/env python3
# ======================================================================
# hold_rerun_check.py
# Resolve delay and energy of the hold bench, rechecked
# ======================================================================
"""Resolve delay and energy per cycle of benches/cdcal_hold.sp, against a second simulation.

The bench prints the resolve delay and the energy per cycle of dcs_cdcal_buf_1; signoff judges
neither against a second source. This file compares three pairs at 400 MHz:

    step        resolve_delay_ps_400mhz, 1000 steps a period, against
                resolve_delay_fine_ps_400mhz, the bench's own rerun at 10000 steps a period
    resolve     the same figure against this file's own measurement on a rerun of the deck,
                with its own search for PC's rising crossing of vdd/2 and for the right
                output's last upward crossing of the resolve level
    energy      energy_steady_fj + energy_next_steady_fj + energy_inputs_steady_fj, every
                source of the deck over cycle 8, against the energy that the transistors and
                resistors of both extracted cells dissipate over the same cycle in the rerun

The rerun is the deck's own netlist (run.sp up to .control: signoff's models, corner, cells)
with a 0 V source in series with each terminal of each transistor of the extracted cell, and
one transient of 20 periods at 1000 steps a period. A transistor dissipates the sum over its
terminals of V I, where I is the full terminal current through its 0 V source; ngspice's
@m[id] of a BSIM4 device holds only the DC drain current and is no use here. A resistor
dissipates (V1 - V2)^2 / R. The supplies of the rerun are summed as well, and that sum must
equal the bench's three energy figures; this catches a source that the bench leaves out.

Tolerances
----------
The figures quoted here come from the signoff run at tt of commit 4b6e365, the start of
dcs_cdcal_buf_1, that tests/hold_rerun_run.sh read.

RESOLVE_TOLERANCE, 1 %: the fine step moved the delay from 559.31 to 559.32 ps, and a crossing
interpolated between steps of T/1000 is off by less than 0.4 % of a 560 ps delay. The falling
output, PC's falling edge or a factor of 2 moves the delay by far more than 10 %.

ENERGY_TOLERANCE, 2 %: over a cycle of unchanged data every node returns to its start, so the
energy stored in the wiring, the loads and the device charges returns too, and the supplies'
energy equals the dissipated energy up to the trapezoid rule and the bench's interpolation
onto its even grid. The run measured a ratio of 0.999. xdut's and xnext's figures each make
about half the sum, so a factor of 2 or a sign error in either moves the sum by more than
40 %. The inputs' energy over a cycle of unchanged data is near 0 fJ, so an error in that
figure alone goes unseen.

SUPPLY_TOLERANCE, 1 %: the same integral of the same sources in two runs of one netlist.

usage:
    hold_rerun_check.py FIGURES --deck RUN.SP --netlist CELLS.SPICE --work FOLDER

FIGURES holds only lines "name = number", as for tests/hold_hand_calc.py. RUN.SP and
CELLS.SPICE are the deck and netlist of the signoff run; the rerun writes into FOLDER.
Exit status: 0 within tolerance, 1 outside it, 2 for input that can't be read or a rerun
that fails.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hold_hand_calc import InputError, read_figures, spice_lines  # noqa: E402

# ---- Settings ---------------------------------------------------------------

RESOLVE_TOLERANCE = 0.01  # relative
ENERGY_TOLERANCE  = 0.02  # relative
SUPPLY_TOLERANCE  = 0.01  # relative

# As benches/cdcal_hold.sp
FIRST_CHECKED  = 6
CHECKED        = 14
STEADY_CYCLE   = 8
PERIODS        = 20
STEPS          = 1000
FREQUENCY_TAGS = {400e6: "400mhz", 1e9: "1ghz"}

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
TERMINALS   = ("d", "g", "s", "b")
PROBE       = "vprobe_{device}_{terminal}"

RERUN_DECK    = "rerun.sp"
RERUN_CELLS   = "cells_probed.spice"
RERUN_RAW     = "rerun.raw"
RERUN_LOG     = "rerun.log"
CELLS_INCLUDE = re.compile(r"^\.include\s+\"?cells\.spice\"?\s*$", re.IGNORECASE)

Deck       = namedtuple("Deck", "path lines frequency level data sources instances")
Source     = namedtuple("Source", "name plus minus")
Instance   = namedtuple("Instance", "name nets cell")
Cell       = namedtuple("Cell", "path name ports transistors resistors")
Transistor = namedtuple("Transistor", "name nets")
Resistor   = namedtuple("Resistor", "name first second ohms")
Check      = namedtuple("Check", "ok lines")


# ---- Deck and netlist -------------------------------------------------------

def read_deck(path):
    """The netlist part of run.sp, and the settings that this file repeats."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    lines = text.splitlines()
    netlist = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        netlist.append(line)
    else:
        raise InputError(f"{path}: no .control block")
    if not any(CELLS_INCLUDE.match(line.strip()) for line in netlist):
        raise InputError(f"{path}: no '.include cells.spice' line")

    frequency = param_value(path, text, "freq")
    if frequency not in FREQUENCY_TAGS:
        raise InputError(f"{path}: .param freq = {frequency:g}, not one of the bench's")
    level = param_value(path, text, "resolve_level")
    match = re.search(r"^\s*compose\s+dat\s+values\s+([01 ]+)$", text, re.MULTILINE)
    if not match:
        raise InputError(f"{path}: no 'compose dat values' line of 0 and 1")
    data = [int(word) for word in match.group(1).split()]
    if len(data) != PERIODS:
        raise InputError(f"{path}: {len(data)} data values, {PERIODS} expected")

    sources, instances, depth = [], [], 0
    for _, statement in spice_lines(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".control":
            break
        elif depth == 0 and keyword.startswith("v") and len(words) >= 3:
            sources.append(Source(keyword, words[1].lower(), words[2].lower()))
        elif depth == 0 and keyword.startswith("x"):
            instances.append(Instance(keyword, [word.lower() for word in words[1:-1]],
                                      words[-1].lower()))
    if not sources or not instances:
        raise InputError(f"{path}: no voltage source or no cell instance")
    return Deck(path, netlist, frequency, level, data, sources, instances)


def param_value(path, text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise InputError(f"{path}: no '.param {name} = number' line")
    try:
        value = float(match.group(1))
    except ValueError:
        raise InputError(f"{path}: .param {name} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{path}: .param {name} = {value}")
    return value


def read_cell(path):
    """The one subcircuit of CELLS.SPICE: transistors and resistors; capacitors are skipped."""
    name, ports, transistors, resistors = None, None, [], []
    for number, statement in spice_lines(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise InputError(f"{path}:{number}: a second subcircuit")
            name, ports = words[1].lower(), [word.lower() for word in words[2:]]
        elif keyword == ".ends":
            continue
        elif name is None:
            raise InputError(f"{path}:{number}: {words[0]} outside a subcircuit")
        elif keyword.startswith("x") and len(words) >= 6 and words[5].lower() in TRANSISTORS:
            transistors.append(Transistor(keyword, [word.lower() for word in words[1:5]]))
        elif keyword.startswith("r") and len(words) >= 4:
            resistors.append(Resistor(keyword, words[1].lower(), words[2].lower(),
                                      spice_number(path, number, words[3])))
        elif keyword.startswith("c") and len(words) >= 4:
            continue
        else:
            raise InputError(f"{path}:{number}: not a transistor, resistor or capacitor: "
                             f"{statement!r}")
    if name is None or not transistors:
        raise InputError(f"{path}: no subcircuit with transistors")
    return Cell(path, name, ports, transistors, resistors)


def spice_number(path, number, word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    try:
        value = float(match.group(1)) * scale.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise InputError(f"{path}:{number}: {word!r} is not a value") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{path}:{number}: {word!r} is not a positive value")
    return value


def probed_cell(cell):
    """CELLS.SPICE text with a 0 V source in series with every transistor terminal."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    devices = {transistor.name: transistor for transistor in cell.transistors}
    for _, statement in spice_lines(cell.path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends"):
            continue
        if keyword in devices:
            inner = []
            for terminal, net in zip(TERMINALS, devices[keyword].nets):
                node = f"{keyword}_{terminal}"
                lines.append(f"{PROBE.format(device=keyword, terminal=terminal)} {net} {node} 0")
                inner.append(node)
            lines.append(" ".join([words[0]] + inner + words[5:]))
        else:
            lines.append(statement)
    lines.append(f".ends {cell.name}")
    header = [f"* {RERUN_CELLS}: {os.path.basename(cell.path)} with a 0 V source on each "
              "transistor terminal, written by tests/hold_rerun_check.py"]
    return "\n".join(header + lines) + "\n"


def rerun_deck(deck):
    """The deck's netlist on the probed cells, one transient written whole."""
    period = 1.0 / deck.frequency
    step = period / STEPS
    lines = ["* rerun of benches/cdcal_hold.sp, written by tests/hold_rerun_check.py"]
    for line in deck.lines[1:]:
        lines.append(f".include {RERUN_CELLS}" if CELLS_INCLUDE.match(line.strip()) else line)
    lines += [".control", "set filetype=binary",
              f"tran {step:.6e} {PERIODS * period:.6e} 0 {step:.6e}",
              f"write {RERUN_RAW}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_rerun(deck, cell, work):
    """Writes and runs the rerun in WORK; returns the path of its raw file."""
    os.makedirs(work, exist_ok=True)
    raw = os.path.join(work, RERUN_RAW)
    if os.path.exists(raw):
        os.remove(raw)
    with open(os.path.join(work, RERUN_CELLS), "w", encoding="utf-8") as handle:
        handle.write(probed_cell(cell))
    with open(os.path.join(work, RERUN_DECK), "w", encoding="utf-8") as handle:
        handle.write(rerun_deck(deck))
    with open(os.path.join(work, RERUN_LOG), "w", encoding="utf-8") as log:
        try:
            status = subprocess.call(["ngspice", "-b", RERUN_DECK], cwd=work,
                                     stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise InputError(f"ngspice: {error}") from None
    if status != 0 or not os.path.isfile(raw):
        raise InputError(f"ngspice on {os.path.join(work, RERUN_DECK)} exited {status}; "
                         f"see {os.path.join(work, RERUN_LOG)}")
    with open(os.path.join(work, RERUN_LOG), encoding="utf-8", errors="replace") as log:
        for line in log:
            if re.match(r"^\s*error", line, re.IGNORECASE):
                raise InputError(f"{os.path.join(work, RERUN_LOG)}: {line.strip()}")
    return raw


# ---- Raw file ---------------------------------------------------------------

def read_raw(path):
    """name -> array from an ngspice binary raw file of real data."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise InputError(f"{path}: no 'Binary:' section")
    header = data[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.MULTILINE))
    if fields.get("Flags", "").strip() != "real":
        raise InputError(f"{path}: flags {fields.get('Flags')!r}, real expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise InputError(f"{path}: no variable or point count") from None
    names = []
    for line in header.split("Variables:", 1)[-1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            names.append(words[1].lower())
    if len(names) != count or names[0] != "time":
        raise InputError(f"{path}: {len(names)} variables listed, {count} stated")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise InputError(f"{path}: {len(body)} bytes of data for {points} points of "
                         f"{count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise InputError(f"{path}: values not finite or time not rising")
    return {name: values[:, index] for index, name in enumerate(names)}


def vector(raw, name):
    if name not in raw:
        raise InputError(f"raw file: no vector {name}")
    return raw[name]


def voltage(raw, net):
    return np.zeros_like(raw["time"]) if net in ("0", "gnd") else vector(raw, f"v({net})")


def window_integral(time, values, start, stop):
    """Trapezoid integral from START to STOP, with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise InputError(f"window {start:g} to {stop:g} s outside the run, {time[0]:g} to "
                         f"{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


# ---- Energy -----------------------------------------------------------------

def dissipated(raw, deck, cell, start, stop):
    """Joules that the transistors and resistors of every instance of CELL dissipate."""
    total = 0.0
    instances = [instance for instance in deck.instances if instance.cell == cell.name]
    if not instances:
        raise InputError(f"{deck.path}: no instance of {cell.name}")
    for instance in instances:
        if len(instance.nets) != len(cell.ports):
            raise InputError(f"{deck.path}: {instance.name} has {len(instance.nets)} nets, "
                             f"{cell.name} {len(cell.ports)} ports")
        top = dict(zip(cell.ports, instance.nets))

        def net_of(net):
            return top.get(net, f"{instance.name}.{net}")

        for transistor in cell.transistors:
            power = 0.0
            for terminal, net in zip(TERMINALS, transistor.nets):
                probe = PROBE.format(device=transistor.name, terminal=terminal)
                current = vector(raw, f"i(v.{instance.name}.{probe})")
                power = power + voltage(raw, net_of(net)) * current
            total += window_integral(raw["time"], power, start, stop)
        for resistor in cell.resistors:
            drop = voltage(raw, net_of(resistor.first)) - voltage(raw, net_of(resistor.second))
            total += window_integral(raw["time"], drop * drop / resistor.ohms, start, stop)
    return total


def supplied(raw, deck, start, stop):
    """Joules that every voltage source of the deck delivers."""
    total = 0.0
    for source in deck.sources:
        across = voltage(raw, source.plus) - voltage(raw, source.minus)
        total -= window_integral(raw["time"], across * vector(raw, f"i({source.name})"),
                                 start, stop)
    return total


def compare_energy(figures, tag, dissipated_fj, supplied_fj):
    names = [f"energy_steady_fj_{tag}", f"energy_next_steady_fj_{tag}",
             f"energy_inputs_steady_fj_{tag}"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"no figure {', '.join(missing)}")
    bench = sum(figures[name] for name in names)
    ok_dissipated = bench > 0 and abs(dissipated_fj / bench - 1) <= ENERGY_TOLERANCE
    ok_supplied = bench > 0 and abs(supplied_fj / bench - 1) <= SUPPLY_TOLERANCE
    lines = [
        f"energy, cycle {STEADY_CYCLE}: bench xdut {figures[names[0]]:.4f} + xnext "
        f"{figures[names[1]]:.4f} + inputs {figures[names[2]]:.4f} = {bench:.4f} fJ",
        f"  dissipated in the rerun's transistors and resistors {dissipated_fj:.4f} fJ"
        + (f" (ratio {dissipated_fj / bench:.4f})" if bench > 0 else "")
        + ("" if ok_dissipated else f", FAIL: outside {ENERGY_TOLERANCE:.0%}"),
        f"  supplied by the rerun's sources {supplied_fj:.4f} fJ"
        + (f" (ratio {supplied_fj / bench:.4f})" if bench > 0 else "")
        + ("" if ok_supplied else f", FAIL: outside {SUPPLY_TOLERANCE:.0%}"),
    ]
    return Check(ok_dissipated and ok_supplied, lines)


# ---- Resolve delay ----------------------------------------------------------

def rising_crossing(time, values, level, start, stop):
    """Times in (START, STOP] at which VALUES rise through LEVEL, interpolated."""
    below = values[:-1] < level
    above = values[1:] >= level
    found = np.nonzero(below & above)[0]
    times = time[found] + (level - values[found]) / (values[found + 1] - values[found]) * (
        time[found + 1] - time[found])
    return times[(times > start) & (times <= stop)]


def measure_resolve(time, pc, y, y_n, vdd, level, data, period):
    """(resolved evaluates, greatest delay in s or None) over the checked evaluates."""
    resolved, worst = 0, None
    for k in range(FIRST_CHECKED, FIRST_CHECKED + CHECKED):
        edges = rising_crossing(time, pc, vdd / 2, (k - 0.25) * period, (k + 0.25) * period)
        if len(edges) != 1:
            raise InputError(f"PC rises through vdd/2 {len(edges)} times near cycle {k}")
        start = edges[0]
        stop = start + period / 2
        right = y if data[k] else y_n
        inside = (time > start) & (time < stop)
        window_time = np.concatenate(([start], time[inside], [stop]))
        window = np.concatenate(([np.interp(start, time, right)], right[inside],
                                 [np.interp(stop, time, right)]))
        crossings = rising_crossing(window_time, window, level, start, stop)
        changed = data[k] != data[k - 1]
        if window[-1] >= level and (not changed or len(crossings)):
            resolved += 1
            if len(crossings):
                delay = crossings[-1] - start
                worst = delay if worst is None else max(worst, delay)
    return resolved, worst


def compare_resolve(figures, tag, resolved, worst_s):
    """Step comparison and this file's own measurement against the bench's figures."""
    names = [f"resolve_ok_{tag}", f"resolve_cycles_{tag}", f"resolve_ok_fine_{tag}"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"no figure {', '.join(missing)}")
    coarse = figures.get(f"resolve_delay_ps_{tag}")
    fine = figures.get(f"resolve_delay_fine_ps_{tag}")
    lines, ok = [], True

    for flag, delay, what in ((names[0], coarse, "resolve_delay_ps"),
                              (names[2], fine, "resolve_delay_fine_ps")):
        if (figures[flag] == 1) != (delay is not None):
            lines.append(f"FAIL: {flag} = {figures[flag]:g} with "
                         f"{'a' if delay is not None else 'no'} {what}_{tag}")
            ok = False
    if coarse is None or fine is None:
        lines.append(f"FAIL: no delay to compare at {tag}; every checked evaluate must "
                     "resolve at this point")
        return Check(False, lines)

    step_ok = abs(fine / coarse - 1) <= RESOLVE_TOLERANCE
    own_ps = None if worst_s is None else worst_s * 1e12
    own_ok = own_ps is not None and abs(own_ps / coarse - 1) <= RESOLVE_TOLERANCE
    count_ok = resolved == figures[names[1]]
    lines += [
        f"resolve delay at {tag}: bench {coarse:.2f} ps, fine step {fine:.2f} ps "
        f"(ratio {fine / coarse:.4f})"
        + ("" if step_ok else f", FAIL: outside {RESOLVE_TOLERANCE:.0%}"),
        "  own measurement on the rerun "
        + (f"{own_ps:.2f} ps (ratio {own_ps / coarse:.4f})" if own_ps is not None
           else "gives no delay")
        + ("" if own_ok else f", FAIL: outside {RESOLVE_TOLERANCE:.0%}"),
        f"  resolved evaluates: bench {figures[names[1]]:g}, own {resolved} of {CHECKED}"
        + ("" if count_ok else ", FAIL"),
    ]
    return Check(ok and step_ok and own_ok and count_ok, lines)


# ---- Main -------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("figures")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--work", required=True)
    args = parser.parse_args(argv)

    try:
        figures = read_figures(args.figures)
        deck = read_deck(args.deck)
        cell = read_cell(args.netlist)
        tag = FREQUENCY_TAGS[deck.frequency]
        raw = read_raw(run_rerun(deck, cell, args.work))

        period = 1.0 / deck.frequency
        start, stop = STEADY_CYCLE * period, (STEADY_CYCLE + 1) * period
        energy = compare_energy(figures, tag, dissipated(raw, deck, cell, start, stop) * 1e15,
                                supplied(raw, deck, start, stop) * 1e15)
        time = raw["time"]
        resolved, worst = measure_resolve(time, voltage(raw, "pc"), voltage(raw, "y"),
                                          voltage(raw, "y_n"), voltage(raw, "vpwr")[0],
                                          deck.level, deck.data, period)
        resolve = compare_resolve(figures, tag, resolved, worst)
    except InputError as error:
        print(f"hold_rerun_check: {error}", file=sys.stderr)
        return 2

    print(f"rerun of {args.deck} in {args.work}, {tag}, resolve level {deck.level:g} V")
    print("\n".join(resolve.lines + energy.lines))
    ok = resolve.ok and energy.ok
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
