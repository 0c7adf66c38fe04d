#!/usr/bin/env python3
# ======================================================================
# hold_hand_calc.py
# Hand calculation of the CDCAL hold charge sharing
# ======================================================================
"""Hand calculation of the CDCAL hold charge sharing, against one measured point.

When A and A_N swap in hold, the rising input turns on MN2 (or MN1) and joins the
held-high output Y to the discharged foot node. benches/cdcal_hold.sp prints that event
at hold 16 of xdut: Y and the foot when A_N crosses vdd/2 (mid, where MN2 starts to
conduct) and at the end of A_N's ramp plus T/50 (after).

The textbook estimate, with the foot at 0 V and the two nodes equalising, is

    V_after = V_before * C_out / (C_out + C_foot)

It does not hold in this cell: the foot starts at the low output's level, not at 0 V, and
MN2 cuts off when the foot reaches V(A_N) - Vt, well below Y, so the two never equalise.
This file therefore writes the same charge balance with the foot's measured end points and
the one coupling that the swap adds, MN2's gate-drain overlap (A_N rises vdd/2 while MN2
conducts):

    (C_out + C_c) (V_mid - V_after) = C_foot (Vf_after - Vf_mid) - C_c vdd/2

and reports the textbook figure beside it. The overlaps of MN1 and MN2 onto the foot move
by -vdd/2 and +vdd/2 over the same window and cancel.

Schematic capacitances (no --netlist)
-------------------------------------
C_out and C_foot come from the device sizes in the cell's CDL (w times m) and per-um
capacitances read off ngspice operating points of a 0.42/0.15 device with the combined
sky130 models (the schematic has no AS/AD, so its junctions are the gate-edge sidewall
only; a point measured on the extracted netlist also carries the drawn diffusion area,
which this table leaves out), plus the 2 fF load and the gate of the next stage's MN1:

    C_foot = MN1 s + MN2 s + MN3 d: n junction (averaged over the foot's swing) + n overlap
    C_out  = 2 fF + next MN1 gate (on) + MN2 d junction + MP2 d, MP1 s, MP2 s, MP3 d
             junctions + MP2 d, MP2 s, MP1 g-d, MP3 d overlaps + MP2 gate (on, Y_N side)
             + MP1 gate (off)
    C_c    = MN2 d overlap

Extracted capacitances (--netlist CELLS.SPICE)
----------------------------------------------
CELLS.SPICE is the Magic netlist of dcs_cdcal_buf_1 that signoff simulated. Each
capacitance of the cell is taken as a capacitor between two nets:

    junctions   each drain and source from its ad, pd or as, ps, with the area, sidewall and
                gate-edge coefficients of the card that ngspice bins the device into. The
                cards come from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice at the
                corner, the files that run.sp includes, at the corner's temperature. As in
                BSIM4 with permod 1, the gate edge is w - 2 dwj and the sidewall is the
                perimeter less the gate edge. Junctions are averaged over the foot's swing
                and over Y's, and taken at Y's mid level on head.
    wiring      every capacitor Cw* of the cell, and those of its A net on Y, since the next
                stage's A is Y
    overlaps    the per-um table below times the extracted widths (L = 0.15 um only), with
    and gates   the gate terms of the schematic sum

The balance counts the charge of the island that MN2 joins, Y and the foot, which nothing
else feeds while MN1 and MN3 are off. A capacitor moves C times the change across it, so:

    to a still net     grounded in C_out or C_foot: only the island's plate moves
    Y to A_N           C_c (MN2's gate-drain overlap and the wiring)
    foot to A and A_N, grounded, as MN1's and MN2's overlaps on the foot are; the ramps
    Y to A             cancel up to the wires to A less those to A_N, which the report
                       gives and the balance leaves out
    Y to foot          left out: both plates are in the island and their charges cancel
    to head            the series path below

The still nets are the rails and wells, the clocks, Y_N and the next stage's own nets. The
clocks are at their extremes: the swap comes at 3/4 of the period, where PC is at its
minimum and PCBAR at its maximum, so over the window of T/40 + T/50 each moves by
vdd/2 (1 - cos(2 pi 0.045)), 2 % of vdd. Y_N floats, but it carries the 2 fF load and the
next stage's A_N, and the rising foot and A_N pull it up while the falling Y and A pull it
down. The next stage evaluates from its own clocks in this half-cycle, which hold its nets.

The schematic sum counts head with Y, since MP2 is on; the extracted sum does not. In the
extracted cell head carries about 2 fF of its own (junctions, wiring to PC and the rails),
and over the window MP2 moves little of that charge: its source-drain voltage is only what
Y has fallen so far, so head ends nearer its start than Y does. Head is therefore left
floating (MP2 moves no charge over the window), and a floating node is a series path:
with C_head in all on head and C_still of it to still nets, a net joined to head by C adds
C C_still / C_head to its own sum. The charge that MP2 does move over the window flows from
head to the falling Y and makes the drop smaller, so this reading leans toward a larger
drop; head tied to Y, as in the schematic sum, leans the other way.

The predicted drop V_mid - V_after must lie within TOLERANCE of the measured one; a factor
of 2 in C_foot, C_out or the measurement moves it well outside.

usage:
    hold_hand_calc.py FIGURES [--freq 400mhz] [--corner tt] [--vdd 1.8] [--cdl CELL.cdl]
    hold_hand_calc.py FIGURES --netlist CELLS.SPICE [--freq 400mhz] [--corner tt]

FIGURES holds only lines "name = number" (blank lines and '#' comments allowed), such as
    grep -E '^[a-z0-9_]+ = ' run.log > FIGURES
--netlist reads the model files under $PDK_ROOT. Exit status: 0 within tolerance, 1
outside it, 2 for input that can't be read.
"""

import argparse
import ast
import math
import os
import re
import sys
from collections import namedtuple

# ---- Settings ---------------------------------------------------------------

TOLERANCE = 0.30  # relative error of the predicted drop

C_LOAD_FF = 2.0
CELL      = "dcs_cdcal_buf_1"

# vdd in V and temperature in C, as signoff runs each corner
CORNERS = {
    "tt": (1.8, 25.0),
    "ss": (1.6, 100.0),
}

# Per um of drawn width, fF, from ngspice operating points (sky130 combined models, device
# 0.42/0.15, ngspice 45): tt at 25 C, ss at 100 C. n_junction is the gate-edge junction of
# one diffusion against its reverse bias in V; p_junction is taken at 0.4 V reverse.
COEFF = {
    "tt": {
        "n_overlap": 0.2463,
        "n_junction": [(0.3, 0.1915), (0.6, 0.1613), (1.0, 0.1343), (1.4, 0.1158)],
        "n_gate_on": 1.0076,
        "p_overlap": 0.0788,
        "p_junction": 0.2076,
        "p_gate_on": 1.1164,
        "p_gate_off": 0.3750,
    },
    "ss": {
        "n_overlap": 0.2377,
        "n_junction": [(0.3, 0.2199), (0.6, 0.1852), (1.0, 0.1543), (1.4, 0.1329)],
        "n_gate_on": 0.9977,
        "p_overlap": 0.0765,
        "p_junction": 0.2205,
        "p_gate_on": 1.0807,
        "p_gate_off": 0.3769,
    },
}
TABLE_LENGTH_UM = 0.15

FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DEVICE_RE = re.compile(r"^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$", re.IGNORECASE)
DEVICES   = ("MN1", "MN2", "MN3", "MP1", "MP2", "MP3")

# ---- Extracted netlist and model files --------------------------------------

LIBRARY = os.path.join("sky130A", "libs.tech", "combined", "sky130.lib.spice")
MODELS  = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}
BULK    = {"n": "vnb", "p": "vpb"}

# CDL device: kind, gate, the nets of its two diffusions
ROLES = {
    "MN1": ("n", "a",     {"y_n", "foot"}),
    "MN2": ("n", "a_n",   {"y", "foot"}),
    "MN3": ("n", "pc",    {"foot", "pcbar"}),
    "MP1": ("p", "y",     {"y_n", "head"}),
    "MP2": ("p", "y_n",   {"y", "head"}),
    "MP3": ("p", "pcbar", {"head", "pc"}),
}
OUTPUT  = "y"
FOOT    = "foot"
HEAD    = "head"
ISLAND  = (OUTPUT, FOOT)
RISING  = "a_n"
FALLING = "a"

# The next stage's A is Y and its A_N is Y_N; its other nets are its own
NEXT_STAGE = {"a_n": "y_n"}

INTEGRATION_STEPS = 50
BIN_TOLERANCE     = 1e-9  # relative, on the bin limits
LENGTH_TOLERANCE  = 1e-6  # um
JUNCTION_KEYS     = ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs",
                     "pbs", "pbsws", "pbswgs", "tnom")
TEMPERATURE_KEYS  = ("tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg")
DRAIN_KEYS        = ("cjd", "cjswd", "cjswgd", "mjd", "mjswd", "mjswgd", "pbd", "pbswd", "pbswgd")
EDGE_KEYS         = ("dwj", "dwc", "wint")  # first given wins, as BSIM4 defaults them
UNREAD_EDGE_KEYS  = ("wlc", "wwc", "wwlc")

Device      = namedtuple("Device", "name drain gate source bulk kind width length multiplier "
                                   "drain_area drain_perimeter source_area source_perimeter")
Wire        = namedtuple("Wire", "name first second femtofarads")
Netlist     = namedtuple("Netlist", "path devices wires")
Junction    = namedtuple("Junction", "area side edge area_grading side_grading edge_grading "
                                     "area_potential side_potential edge_potential edge_cut")
Element     = namedtuple("Element", "first second femtofarads")
Capacitance = namedtuple("Capacitance", "output foot coupling notes")
Result      = namedtuple("Result", "ok lines predicted measured capacitance")


class InputError(Exception):
    """A figures, CDL, netlist or model file that can't be read as such."""


# ---- Figures and CDL --------------------------------------------------------

def read_figures(path):
    """name -> float from a file of 'name = number' lines; anything else is an error."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    figures = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            match = FIGURE_RE.match(text)
            if not match:
                raise InputError(f"{path}:{number}: not 'name = number': {text!r}")
            name, value = match.groups()
            try:
                figure = float(value)
            except ValueError:
                raise InputError(f"{path}:{number}: {name} is not a number: {value!r}") from None
            if not math.isfinite(figure):
                raise InputError(f"{path}:{number}: {name} is not finite: {value!r}")
            if name in figures:
                raise InputError(f"{path}:{number}: {name} given twice")
            figures[name] = figure
    return figures


def read_widths(path):
    """Total width w * m in um of MN1..MP3 from the cell's CDL."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    widths = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = DEVICE_RE.match(line.strip())
            if not match:
                continue
            name = match.group(1).upper()
            params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(2)))
            try:
                widths[name] = float(params["w"]) * float(params.get("m", 1))
            except (KeyError, ValueError):
                raise InputError(f"{path}: {name} has no readable w and m") from None
    missing = [name for name in DEVICES if name not in widths]
    if missing:
        raise InputError(f"{path}: no device {', '.join(missing)}")
    return widths


# ---- Extracted netlist ------------------------------------------------------

def spice_lines(path):
    """(line number, text) of each statement, comments dropped and '+' lines joined."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    lines = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = re.split(r";| \$ ", line)[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise InputError(f"{path}:{number}: continuation of nothing")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))
    return lines


def read_device(path, number, words):
    """One transistor of the cell; lengths in um and areas in um^2."""
    if len(words) < 6 or words[5].lower() not in MODELS:
        raise InputError(f"{path}:{number}: not a device of {', '.join(MODELS)}: "
                         f"{' '.join(words)!r}")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        try:
            params[key.lower()] = float(value) if equals else float("nan")
        except ValueError:
            params[key.lower()] = float("nan")
        if not math.isfinite(params[key.lower()]):
            raise InputError(f"{path}:{number}: {word!r} is not name=number")
    missing = [key for key in ("w", "l", "ad", "pd", "as", "ps") if key not in params]
    if missing:
        raise InputError(f"{path}:{number}: {words[0]} has no {', '.join(missing)}")
    if params.get("nf", 1) != 1:
        raise InputError(f"{path}:{number}: {words[0]} has nf = {params['nf']:g}; "
                         "fingers are read only as separate devices")
    drain, gate, source, bulk = (net.lower() for net in words[1:5])
    return Device(words[0], drain, gate, source, bulk, MODELS[words[5].lower()],
                  params["w"], params["l"], params.get("m", 1.0),
                  params["ad"], params["pd"], params["as"], params["ps"])


def read_wire(path, number, words):
    """One wire capacitor of the cell, in fF."""
    if len(words) != 4:
        raise InputError(f"{path}:{number}: not 'Cname net net farads': {' '.join(words)!r}")
    try:
        farads = float(words[3])
    except ValueError:
        raise InputError(f"{path}:{number}: {words[3]!r} is not a capacitance in F") from None
    return Wire(words[0], words[1].lower(), words[2].lower(), farads * 1e15)


def read_netlist(path, cell=CELL):
    """Devices and wire capacitors of one cell in a Magic netlist."""
    devices, wires, found, inside = [], [], 0, None
    for number, text in spice_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            inside = words[1]
            found += inside == cell
        elif keyword == ".ends":
            inside = None
        elif inside is None:
            raise InputError(f"{path}:{number}: outside any subcircuit: {text!r}")
        elif inside != cell:
            continue
        elif keyword.startswith("x"):
            devices.append(read_device(path, number, words))
        elif keyword.startswith("c"):
            wires.append(read_wire(path, number, words))
        else:
            raise InputError(f"{path}:{number}: not a device or capacitor: {text!r}")
    if found != 1:
        raise InputError(f"{path}: {found} subcircuits {cell}, one expected")
    netlist = Netlist(path, devices, wires)
    check_netlist(netlist)
    return netlist


def role_of(device):
    """The CDL device that an extracted device draws, or None."""
    for name, (kind, gate, pair) in ROLES.items():
        if device.kind == kind and device.gate == gate and {device.drain, device.source} == pair:
            return name
    return None


def check_netlist(netlist):
    """Foot and head are there, and every CDL device is drawn by devices that fit it."""
    nets = {net for device in netlist.devices for net in (device.drain, device.source)}
    for net in (FOOT, HEAD):
        if net not in nets:
            raise InputError(f"{netlist.path}: no diffusion on net {net} in {CELL}")
    drawn = set()
    for device in netlist.devices:
        role = role_of(device)
        if role is None:
            raise InputError(f"{netlist.path}: {device.name} fits no device of the CDL")
        if device.bulk != BULK[device.kind]:
            raise InputError(f"{netlist.path}: {device.name} has bulk {device.bulk}, "
                             f"not {BULK[device.kind]}")
        if abs(device.length - TABLE_LENGTH_UM) > LENGTH_TOLERANCE:
            raise InputError(f"{netlist.path}: {device.name} has l = {device.length:g} um; "
                             f"the overlap and gate table holds {TABLE_LENGTH_UM:g} um only")
        drawn.add(role)
    missing = [name for name in DEVICES if name not in drawn]
    if missing:
        raise InputError(f"{netlist.path}: no device {', '.join(missing)}")


# ---- Model files ------------------------------------------------------------

class ModelLibrary:
    """The .param values and the model cards of MODELS in one corner of the sky130 library."""

    def __init__(self, pdk_root, corner):
        self.raw, self.values, self.cards = {}, {}, {}
        path = os.path.join(pdk_root, LIBRARY)
        for include in self.read_section(path, corner):
            self.read_file(include)
        missing = [model for model in MODELS if not self.cards.get(model)]
        if missing:
            raise InputError(f"{path}: .lib {corner} has no model cards of {', '.join(missing)}")

    def read_section(self, path, corner):
        """Reads the .params of the .lib section and returns the files it includes."""
        includes, inside, found = [], False, False
        for _, text in spice_lines(path):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2:
                inside = words[1].lower() == corner
                found |= inside
            elif keyword == ".endl":
                inside = False
            elif inside and keyword == ".param":
                self.read_params(text[len(words[0]):])
            elif inside and keyword == ".include" and len(words) == 2:
                includes.append(os.path.join(os.path.dirname(path), words[1].strip("\"'")))
        if not found:
            raise InputError(f"{path}: no section .lib {corner}")
        return includes

    def read_file(self, path):
        """Top-level .params, and the .model cards inside the subcircuits of MODELS."""
        subckt = None
        for _, text in spice_lines(path):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) >= 2:
                subckt = words[1].lower()
            elif keyword == ".ends":
                subckt = None
            elif keyword == ".param" and subckt is None:
                self.read_params(text[len(words[0]):])
            elif keyword == ".model" and subckt in MODELS and len(words) >= 3:
                card = {key.lower(): value for key, value in
                        re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s=]+)", text)}
                self.cards.setdefault(subckt, []).append((words[1], card))

    def read_params(self, text):
        """name = value pairs; a value runs to the next name = or the end."""
        starts = list(re.finditer(r"(\w+)\s*=(?!=)", text))
        for match, following in zip(starts, starts[1:] + [None]):
            end = following.start() if following else len(text)
            self.raw[match.group(1).lower()] = text[match.end():end].strip()

    def value(self, expression, seen=()):
        """A number, a {} expression or a .param name, evaluated."""
        text = expression.replace("{", "(").replace("}", ")").replace("^", "**")
        try:
            tree = ast.parse(text.strip(), mode="eval")
        except SyntaxError:
            raise InputError(f"model files: cannot read {expression!r}") from None
        return self.evaluate(tree.body, seen)

    def evaluate(self, node, seen):
        operators = {ast.Add: float.__add__, ast.Sub: float.__sub__, ast.Mult: float.__mul__,
                     ast.Div: float.__truediv__, ast.Pow: float.__pow__}
        functions = {"exp": math.exp, "sqrt": math.sqrt, "abs": abs, "log": math.log,
                     "min": min, "max": max, "pow": math.pow}
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.evaluate(node.operand, seen)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            try:
                return operators[type(node.op)](self.evaluate(node.left, seen),
                                                self.evaluate(node.right, seen))
            except (ZeroDivisionError, OverflowError):
                raise InputError(f"model files: {ast.unparse(node)!r} has no value") from None
        if isinstance(node, ast.Name):
            return self.parameter(node.id.lower(), seen)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.args:
            name = node.func.id.lower()
            args = [self.evaluate(arg, seen) for arg in node.args]
            # A random draw is taken at its mean; the kit multiplies every draw by MC_*_SWITCH = 0
            if name in ("gauss", "agauss"):
                return args[0]
            if name in functions:
                return float(functions[name](*args))
        raise InputError(f"model files: cannot evaluate {ast.unparse(node)!r}")

    def parameter(self, name, seen):
        if name not in self.values:
            if name not in self.raw:
                raise InputError(f"model files: no .param {name}")
            if name in seen:
                raise InputError(f"model files: .param {name} refers to itself")
            self.values[name] = self.value(self.raw[name], seen + (name,))
        return self.values[name]

    def card(self, model, width_um, length_um):
        """(name, card) of the one bin that holds a device of this size, as ngspice picks it."""
        width, length = width_um * 1e-6, length_um * 1e-6
        low = 1 - BIN_TOLERANCE
        chosen = []
        for name, card in self.cards.get(model, []):
            try:
                lmin, lmax, wmin, wmax = (float(card[key])
                                          for key in ("lmin", "lmax", "wmin", "wmax"))
            except (KeyError, ValueError):
                raise InputError(f"model files: {name} has no plain lmin, lmax, wmin, "
                                 "wmax") from None
            if lmin * low <= length < lmax * low and wmin * low <= width < wmax * low:
                chosen.append((name, card))
        if len(chosen) != 1:
            raise InputError(f"model files: {len(chosen)} cards of {model} hold "
                             f"w = {width_um:g} um, l = {length_um:g} um; one expected")
        return chosen[0]

    def junction(self, model, width_um, length_um, temperature):
        """Junction coefficients of a device at a temperature, fF/um^2 and fF/um."""
        name, card = self.card(model, width_um, length_um)
        given = [key for key in DRAIN_KEYS if key in card]
        given += [key for key in UNREAD_EDGE_KEYS if key in card and self.value(card[key]) != 0]
        if given:
            raise InputError(f"model files: {name} gives {', '.join(given)}, which this file "
                             "does not read")
        missing = [key for key in JUNCTION_KEYS if key not in card]
        if missing:
            raise InputError(f"model files: {name} has no {', '.join(missing)}")
        if "permod" in card and self.value(card["permod"]) != 1:
            raise InputError(f"model files: {name} is not permod 1; perimeters are read "
                             "as permod 1")
        get = {key: self.value(card[key]) if key in card else 0.0
               for key in JUNCTION_KEYS + TEMPERATURE_KEYS}
        edge_key = next((key for key in EDGE_KEYS if key in card), None)
        edge_cut = self.value(card[edge_key]) * 1e6 if edge_key else 0.0

        rise = temperature - get["tnom"]
        scales = [1 + get[key] * rise for key in ("tcj", "tcjsw", "tcjswg")]
        potentials = [get[key] - get[shift] * rise
                      for key, shift in (("pbs", "tpb"), ("pbsws", "tpbsw"), ("pbswgs", "tpbswg"))]
        # BSIM4 clamps these; a card that reaches a clamp is outside what this file reads
        if any(scale <= 0 for scale in scales) or any(volts < 0.1 for volts in potentials):
            raise InputError(f"model files: {name} at {temperature:g} C has a junction "
                             "potential under 0.1 V or a negative capacitance")
        return Junction(get["cjs"] * scales[0] * 1e3, get["cjsws"] * scales[1] * 1e9,
                        get["cjswgs"] * scales[2] * 1e9, get["mjs"], get["mjsws"], get["mjswgs"],
                        *potentials, edge_cut)


def junction_capacitance(zero_bias, potential, grading, reverse):
    """BSIM4 junction capacitance per unit at a reverse bias; linear once forward biased."""
    if reverse >= 0:
        return zero_bias * (1 + reverse / potential) ** -grading
    return zero_bias * (1 - grading * reverse / potential)


def diffusion_capacitance(junction, area, perimeter, width, reverse_from, reverse_to):
    """Charge-weighted mean junction capacitance of one drain or source over a swing, fF."""
    edge = width - 2 * junction.edge_cut
    if edge <= 0:
        raise InputError(f"w = {width:g} um is not wider than twice dwj")
    # BSIM4 permod 1: a perimeter shorter than the gate edge leaves no sidewall
    side = max(perimeter - edge, 0.0)
    parts = ((area, junction.area, junction.area_potential, junction.area_grading),
             (side, junction.side, junction.side_potential, junction.side_grading),
             (edge, junction.edge, junction.edge_potential, junction.edge_grading))
    total = 0.0
    for step in range(INTEGRATION_STEPS):
        reverse = reverse_from + (reverse_to - reverse_from) * (step + 0.5) / INTEGRATION_STEPS
        total += sum(size * junction_capacitance(unit, potential, grading, reverse)
                     for size, unit, potential, grading in parts)
    return total / INTEGRATION_STEPS


def device_junctions(netlist, library, temperature):
    """Junction coefficients of each device of the netlist, by device name."""
    model_of = {kind: model for model, kind in MODELS.items()}
    return {device.name: library.junction(model_of[device.kind], device.width, device.length,
                                          temperature)
            for device in netlist.devices}


# ---- Capacitances -----------------------------------------------------------

def n_junction(table, volts):
    """Gate-edge junction per um at a reverse bias, by linear interpolation (clamped)."""
    if volts <= table[0][0]:
        return table[0][1]
    for (v0, c0), (v1, c1) in zip(table, table[1:]):
        if volts <= v1:
            return c0 + (c1 - c0) * (volts - v0) / (v1 - v0)
    return table[-1][1]


def n_junction_mean(table, v_from, v_to, steps=50):
    """Charge-weighted junction per um over a swing: integral of C dV over the swing."""
    if abs(v_to - v_from) < 1e-9:
        return n_junction(table, v_from)
    total = 0.0
    for i in range(steps):
        volts = v_from + (v_to - v_from) * (i + 0.5) / steps
        total += n_junction(table, volts)
    return total / steps


def capacitances(widths, corner, v_out, vf_from, vf_to):
    """C_out, C_foot, C_c in fF for the Y-high, A_N-rising event."""
    k = COEFF[corner]
    w = widths
    c_foot = (w["MN1"] + w["MN2"] + w["MN3"]) * (
        k["n_overlap"] + n_junction_mean(k["n_junction"], vf_from, vf_to))
    next_gate = w["MN1"] * (k["n_gate_on"] + 2 * k["n_overlap"])
    c_out = (C_LOAD_FF
             + next_gate
             + w["MN2"] * n_junction(k["n_junction"], v_out)
             + (2 * w["MP2"] + w["MP1"] + w["MP3"]) * k["p_junction"]
             + (2 * w["MP2"] + w["MP1"] + w["MP3"]) * k["p_overlap"]
             + w["MP2"] * k["p_gate_on"]
             + w["MP1"] * k["p_gate_off"])
    c_c = w["MN2"] * k["n_overlap"]
    return c_out, c_foot, c_c


def extracted_elements(netlist, junctions, corner, vdd, output_swing, foot_swing):
    """Every capacitance of the cell and its load, as Element(net, net, fF)."""
    table = COEFF[corner]
    swings = {OUTPUT: output_swing, FOOT: foot_swing, HEAD: (output_swing[0], output_swing[0])}
    elements = [Element(OUTPUT, "0", C_LOAD_FF)]
    width = dict.fromkeys(ROLES, 0.0)

    for device in netlist.devices:
        role = role_of(device)
        total_width = device.width * device.multiplier
        width[role] += total_width
        overlap = table[device.kind + "_overlap"] * total_width
        for net, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                     (device.source, device.source_area, device.source_perimeter)):
            elements.append(Element(net, device.gate, overlap))
            if net in swings:
                reverse = [volts if device.kind == "n" else vdd - volts for volts in swings[net]]
                junction = diffusion_capacitance(junctions[device.name], area, perimeter,
                                                 device.width, *reverse)
                elements.append(Element(net, device.bulk, device.multiplier * junction))

    # gates, as in the schematic sum
    elements.append(Element(OUTPUT, "y_n", width["MP2"] * table["p_gate_on"]))
    elements.append(Element(OUTPUT, "vpb", width["MP1"] * table["p_gate_off"]))
    elements.append(Element(OUTPUT, "next.foot",
                            width["MN1"] * (table["n_gate_on"] + 2 * table["n_overlap"])))

    for wire in netlist.wires:
        elements.append(Element(wire.first, wire.second, wire.femtofarads))
        for near, far in ((wire.first, wire.second), (wire.second, wire.first)):
            if near == FALLING:
                elements.append(Element(OUTPUT, NEXT_STAGE.get(far, "next." + far),
                                        wire.femtofarads))
    return elements


def island_capacitance(elements):
    """C_out, C_foot and C_c from the elements, head taken as a floating series path."""
    island = dict.fromkeys(ISLAND, 0.0)
    to_head = dict.fromkeys(ISLAND, 0.0)
    head_still = coupling = inside = unbalanced = 0.0

    for element in elements:
        for near, far in ((element.first, element.second), (element.second, element.first)):
            if near == HEAD and far not in ISLAND:
                head_still += element.femtofarads
            elif near in ISLAND and far == HEAD:
                to_head[near] += element.femtofarads
            elif near in ISLAND and far in ISLAND:
                inside += element.femtofarads / 2
            elif near == OUTPUT and far == RISING:
                coupling += element.femtofarads
            elif near in ISLAND:
                island[near] += element.femtofarads
                unbalanced += {FALLING: 1, RISING: -1}.get(far, 0) * element.femtofarads

    head_total = head_still + sum(to_head.values())
    for net in ISLAND:
        island[net] += to_head[net] * head_still / head_total
    notes = ["C_c: Y to A_N, MN2 gate-drain overlap and wiring",
             f"head floating: {head_total:.3f} fF, {to_head[OUTPUT]:.3f} fF to Y, "
             f"{to_head[FOOT]:.3f} fF to the foot",
             f"left out, Y to foot inside the island: {inside:.3f} fF",
             f"left out, input ramps on the island, A less A_N: {unbalanced:.3f} fF"]
    return Capacitance(island[OUTPUT], island[FOOT], coupling, notes)


# ---- Comparison -------------------------------------------------------------

def compare(figures, freq, vdd, capacitance, scale_foot=1.0, scale_out=1.0):
    """Result of one point. capacitance(y_mid, y_after, foot_mid, foot_after) gives a
    Capacitance; scale_foot and scale_out are for the tests."""
    names = [f"share_{part}_v_{freq}" for part in ("y_mid", "foot_mid", "y_after", "foot_after")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"no figure {', '.join(missing)}")
    y_mid, f_mid, y_after, f_after = (figures[name] for name in names)
    found = capacitance(y_mid, y_after, f_mid, f_after)
    c_out = found.output * scale_out
    c_foot = found.foot * scale_foot
    c_c = found.coupling

    measured = y_mid - y_after
    predicted = (c_foot * (f_after - f_mid) - c_c * vdd / 2) / (c_out + c_c)
    textbook = y_mid * c_foot / (c_out + c_foot)
    ok = measured > 0 and abs(predicted / measured - 1) <= TOLERANCE

    lines = [
        f"C_out {c_out:.3f} fF, C_foot {c_foot:.3f} fF, C_c {c_c:.3f} fF",
        *found.notes,
        f"Y {y_mid:.4f} -> {y_after:.4f} V, foot {f_mid:.4f} -> {f_after:.4f} V",
        f"drop measured {measured * 1e3:.1f} mV, hand calculation {predicted * 1e3:.1f} mV"
        + (f" (ratio {predicted / measured:.2f})" if measured > 0 else ""),
        f"textbook V_before C_out/(C_out + C_foot): drop {textbook * 1e3:.1f} mV"
        " (foot from 0 V, full equalisation)",
        "PASS" if ok else f"FAIL: outside {TOLERANCE:.0%}",
    ]
    return Result(ok, lines, predicted, measured, found)


def schematic_capacitance(widths, corner):
    def capacitance(y_mid, y_after, foot_mid, foot_after):
        output, foot, coupling = capacitances(widths, corner, y_mid, foot_mid, foot_after)
        return Capacitance(output, foot, coupling, ["C_c: MN2 gate-drain overlap"])
    return capacitance


def extracted_capacitance(netlist, corner, vdd, pdk_root):
    """The netlist's capacitance, with the junction coefficients of the corner's model cards."""
    if not pdk_root:
        raise InputError("PDK_ROOT is not set; --netlist reads the model files under it")
    library = ModelLibrary(pdk_root, corner)
    junctions = device_junctions(netlist, library, CORNERS[corner][1])

    def capacitance(y_mid, y_after, foot_mid, foot_after):
        return island_capacitance(extracted_elements(netlist, junctions, corner, vdd,
                                                     (y_mid, y_after), (foot_mid, foot_after)))
    return capacitance


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("figures")
    parser.add_argument("--freq", default="400mhz", choices=("400mhz", "1ghz"))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--cdl", default=os.path.join(
        os.path.dirname(os.path.abspath(__file__)), os.pardir, "cells", "dcs_cdcal_buf_1.cdl"))
    parser.add_argument("--netlist", help="extracted cells.spice; replaces --cdl")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else CORNERS[args.corner][0]

    try:
        figures = read_figures(args.figures)
        if args.netlist:
            capacitance = extracted_capacitance(read_netlist(args.netlist), args.corner, vdd,
                                                os.environ.get("PDK_ROOT"))
        else:
            capacitance = schematic_capacitance(read_widths(args.cdl), args.corner)
        result = compare(figures, args.freq, vdd, capacitance)
    except InputError as error:
        print(f"hold_hand_calc: {error}", file=sys.stderr)
        return 2

    source = f"extracted {args.netlist}" if args.netlist else f"schematic {args.cdl}"
    print(f"corner {args.corner}, {args.freq}, vdd {vdd:g} V, {source}")
    print("\n".join(result.lines))
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
