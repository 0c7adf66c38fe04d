#!/usr/bin/env python3
# ======================================================================
# sleep_currents.py
# Parking E leakage against device currents
# ======================================================================
"""Parking E leakage of benches/sleep_leakage.sp against the devices' own currents.

The bench takes the leakage of a cell as the sum of V I over the ammeters of its supply
pins. The devices of the cell take the power

    P_devices = sum over devices of (V_d I_d + V_s I_s + V_b I_b)

from their terminal currents and the voltages of their nodes. The outputs draw no current
at DC and the inputs none while the gate currents are zero, so the two agree. A sign
error, or a supply counted twice or left out, moves one from the other by a factor of 2 or
more.

This script takes the bench's run folder (run.sp, cells.spice, sleep_leakage.txt), maps
every device terminal of each parking E group (buffer_e_a1, buffer_e_a0) to its node from
the deck and the extracted cell, and runs ngspice on the deck's netlist with a control
block of its own that repeats step 2 of the bench for these groups: every node set and pin
at the settled level that sleep_leakage.txt gives, every other group pinned, and the
operating point at gmin 1e-18 and abstol 1e-18, where it reads the node voltages and each
device's BSIM4 currents. Without the settled levels an operating point of the whole deck
can land the chains on another solution, so a file with none fails. ngspice's
savecurrents gives BSIM4 only the drain current, so the terminal currents are rebuilt from
the device's id, ibd, ibs, isub, igidl and igisl (terminal_currents below). It prints, for
each group, GROUP_device_power_w, GROUP_supply_power_w (V I over the ammeters at the same
point), GROUP_bench_figure_w (the bench's GROUP_leakage_w_gmin18) and
GROUP_relative_difference, the greater difference of the last two from the device power.

usage:
    sleep_currents.py RUN_FOLDER

Exit status: 0 when every group agrees within TOLERANCE, 1 when one does not, 2 for a
folder, file or ngspice run that can't be read.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

# ---- Settings ---------------------------------------------------------------

GROUPS        = ("buffer_e_a1", "buffer_e_a0")
GMIN_EXPONENT = 18
ABSTOL        = 1e-18
TOLERANCE     = 0.01   # relative difference from the device power
TERMINALS     = ("d", "g", "s", "b")
PARAMETERS    = ("id", "ibd", "ibs", "isub", "igidl", "igisl",
                 "igs", "igd", "igb", "igcs", "igcd")
GATE_CURRENTS = ("igs", "igd", "igb", "igcs", "igcd")

# model name -> type, +1 n and -1 p
DEVICE_TYPES = {
    "sky130_fd_pr__nfet_01v8":     1,
    "sky130_fd_pr__pfet_01v8_hvt": -1,
}

PINNED_NODES  = ("y", "y_n", "head", "foot")
OPEN_PIN      = 1e30   # ohm, as the bench opens a pin

FIGURES_FILE = "sleep_leakage.txt"
SETTLED_RE   = re.compile(r"^(.+)_v_settled$")
FIGURE_RE    = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")


class ReadError(Exception):
    """A file or run that can't be read: exit 2."""


# ---- Netlist ----------------------------------------------------------------

def read_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReadError(f"{path}: {error.strerror}") from error


def netlist_lines(lines):
    """Element and .subckt lines, continuations joined, in lower case, .control left out."""
    joined = []
    in_control = False
    for raw in lines:
        line = raw.strip().lower()
        if line.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not line.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def words(line):
    """The positional words of a line, without name=value parameters."""
    line = re.sub(r"\s*=\s*", "=", line)
    return [word for word in line.split() if "=" not in word]


def read_subcircuits(lines):
    """{name: (ports, body lines)} and the top-level lines."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        if line.startswith(".subckt"):
            fields = words(line)
            if len(fields) < 2 or current is not None:
                raise ReadError(f"unreadable subcircuit line: {line}")
            current = (fields[1], fields[2:], [])
        elif line.startswith(".ends"):
            if current is None:
                raise ReadError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        else:
            (current[2] if current else top).append(line)
    if current is not None:
        raise ReadError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def devices_of(instance, subcircuits, top):
    """Devices under the top-level instance, each as (path, model, {terminal: node}).

    A device is an X line whose model is in DEVICE_TYPES. A node is its name in ngspice,
    or "0" for ground.
    """
    line = next((l for l in top if words(l)[:1] == [instance]), None)
    if line is None:
        raise ReadError(f"no instance {instance} in the deck")

    devices = []

    def expand(fields, path, resolve):
        nets, cell = fields[1:-1], fields[-1]
        if cell in DEVICE_TYPES:
            if len(nets) != len(TERMINALS):
                raise ReadError(f"{path}: {len(nets)} terminals, not {len(TERMINALS)}")
            devices.append((path, cell, {t: resolve(n) for t, n in zip(TERMINALS, nets)}))
            return
        if cell not in subcircuits:
            raise ReadError(f"{path}: no subcircuit or device {cell}")
        ports, body = subcircuits[cell]
        if len(ports) != len(nets):
            raise ReadError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        outer = {port: resolve(net) for port, net in zip(ports, nets)}

        def inner(net):
            if net == "0":
                return "0"
            return outer.get(net, f"{path}.{net}")

        for element in body:
            if element.startswith("x"):
                fields = words(element)
                expand(fields, f"{path}.{fields[0]}", inner)

    expand(words(line), instance, lambda net: net)
    if not devices:
        raise ReadError(f"{instance} holds no device")
    return devices


def ammeters_of(instance, subcircuits, top):
    """The ammeters of the instance's own subcircuit, as (source, node on the cell side).

    These are its voltage sources other than the pins' level sources (Vpin...).
    """
    line = next((l for l in top if words(l)[:1] == [instance]), None)
    if line is None:
        raise ReadError(f"no instance {instance} in the deck")
    cell = words(line)[-1]
    if cell not in subcircuits:
        raise ReadError(f"{instance}: no subcircuit {cell}")
    ammeters = []
    for element in subcircuits[cell][1]:
        fields = element.split()
        if fields[0].startswith("v") and not fields[0].startswith("vpin"):
            ammeters.append((f"v.{instance}.{fields[0]}", f"{instance}.{fields[2]}"))
    if not ammeters:
        raise ReadError(f"{instance}: no ammeter")
    return ammeters


# ---- Device currents --------------------------------------------------------

def terminal_currents(device_type, voltages, parameters):
    """Currents into the drain, source and bulk of one BSIM4 device.

    parameters holds ngspice's id, ibd, ibs, isub, igidl and igisl. id and isub are given
    in the device's own mode: they belong to the drain when type * (V_d - V_s) >= 0 and to
    the source otherwise. The junction and GIDL currents are already terminal ones.
    Matched to ngspice .probe terminal currents of both device types in both modes.
    """
    forward = device_type * (voltages["d"] - voltages["s"]) >= 0
    channel = parameters["id"] if forward else -parameters["id"]
    drain_isub = parameters["isub"] if forward else 0.0
    source_isub = 0.0 if forward else parameters["isub"]
    return {
        "d": device_type * (channel - parameters["ibd"] + drain_isub + parameters["igidl"]),
        "s": device_type * (-channel - parameters["ibs"] + source_isub + parameters["igisl"]),
        "b": device_type * (parameters["ibd"] + parameters["ibs"] - parameters["isub"]
                            - parameters["igidl"] - parameters["igisl"]),
    }


def device_power(device_type, voltages, parameters):
    """Sum of V I over the terminals of one device; gate currents must be zero."""
    for name in GATE_CURRENTS:
        if parameters[name] != 0:
            raise ReadError(f"gate current {name} = {parameters[name]:.3g} A is not handled")
    currents = terminal_currents(device_type, voltages, parameters)
    return sum(voltages[t] * currents[t] for t in currents)


def relative_difference(value, device):
    """|value - device| / |device|, the device power being the reference."""
    if device == 0:
        return math.inf
    return abs(value - device) / abs(device)


# ---- ngspice run ------------------------------------------------------------

def control_block(groups, settled):
    """The control block that prints every number the comparison needs.

    groups maps each group to (devices, ammeters); settled lists (parameter, level) pairs,
    the bench's node sets and pin levels.
    """
    lines = [".control"]
    lines += [f"alterparam {parameter} = {level!r}" for parameter, level in settled]
    lines += ["alterparam pinned = 1", "reset"]
    for group in groups:
        lines += [f"alter @r.x{group}.rpin_{node}[resistance] = {OPEN_PIN:g}"
                  for node in PINNED_NODES]
    lines += [f"option gmin=1e-{GMIN_EXPONENT} abstol={ABSTOL:g}",
              "op"]
    nodes = set()
    for group, (devices, ammeters) in groups.items():
        for source, node in ammeters:
            lines.append(f"let value = v({node})*i({source})")
            lines.append(f'echo "supply.{group}.{source} = $&value"')
        for path, model, terminals in devices:
            nodes.update(node for node in terminals.values() if node != "0")
            for name in PARAMETERS:
                lines.append(f"let value = @m.{path}.m{model}[{name}]")
                lines.append(f'echo "device.{path}.{name} = $&value"')
    for node in sorted(nodes):
        lines.append(f"let value = v({node})")
        lines.append(f'echo "node.{node} = $&value"')
    lines += [".endc", ".end"]
    return lines


def run_ngspice(netlist, control, folder):
    """Printed "name = value" lines of one ngspice run, as {name: text}."""
    if shutil.which("ngspice") is None:
        raise ReadError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as scratch:
        shutil.copy(os.path.join(folder, "cells.spice"), scratch)
        deck = os.path.join(scratch, "check.sp")
        with open(deck, "w", encoding="utf-8") as handle:
            handle.write("\n".join(netlist + control) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=scratch, capture_output=True,
                                text=True, check=False)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise ReadError(f"ngspice failed: {result.stderr.strip()[:300]}")
    return parse_output(result.stdout)


def parse_output(text):
    """The supply, device and node lines of ngspice's output, as {name: text}."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_RE.match(line)
        if match and match.group(1).split(".")[0] in ("supply", "device", "node"):
            if match.group(1) in values:
                raise ReadError(f"{match.group(1)} is printed more than once")
            values[match.group(1)] = match.group(2)
    return values


def number(values, name):
    if name not in values:
        raise ReadError(f"no value for {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise ReadError(f"{name} = {values[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ReadError(f"{name} is not finite")
    return value


def read_figure(path, name):
    found = [FIGURE_RE.match(line) for line in read_lines(path)]
    values = {match.group(1): match.group(2) for match in found if match}
    count = sum(1 for match in found if match and match.group(1) == name)
    if count > 1:
        raise ReadError(f"{path}: {name} is printed {count} times")
    return number(values, name)


def settled_levels(path):
    """(parameter, level) for every settled node that the bench's step 1 wrote."""
    levels = []
    for line in read_lines(path):
        match = FIGURE_RE.match(line)
        if not match or line.lstrip().startswith("#"):
            continue
        name = SETTLED_RE.match(match.group(1))
        if name:
            levels.append((f"n_{name.group(1)}", number({match.group(1): match.group(2)},
                                                         match.group(1))))
    if not levels:
        raise ReadError(f"{path}: no settled levels")
    return levels


# ---- Comparison -------------------------------------------------------------

def group_power(devices, values):
    """Device power of one group from the printed values."""
    total = 0.0
    for path, model, terminals in devices:
        voltages = {t: 0.0 if node == "0" else number(values, f"node.{node}")
                    for t, node in terminals.items()}
        parameters = {name: number(values, f"device.{path}.{name}") for name in PARAMETERS}
        total += device_power(DEVICE_TYPES[model], voltages, parameters)
    return total


def check(folder):
    """Printed lines and whether every group agrees; raises ReadError."""
    deck = read_lines(os.path.join(folder, "run.sp"))
    cells = read_lines(os.path.join(folder, "cells.spice"))
    subcircuits, top = read_subcircuits(netlist_lines(deck) + netlist_lines(cells))
    groups = {group: (devices_of(f"x{group}", subcircuits, top),
                      ammeters_of(f"x{group}", subcircuits, top)) for group in GROUPS}

    end = next((i for i, line in enumerate(deck) if line.strip().lower().startswith(".control")),
               None)
    if end is None:
        raise ReadError("run.sp has no .control block")
    settled = settled_levels(os.path.join(folder, FIGURES_FILE))
    values = run_ngspice(deck[:end], control_block(groups, settled), folder)

    output = []
    agree = True
    for group, (devices, ammeters) in groups.items():
        power = group_power(devices, values)
        supply = sum(number(values, f"supply.{group}.{source}") for source, _ in ammeters)
        figure = read_figure(os.path.join(folder, FIGURES_FILE),
                             f"{group}_leakage_w_gmin{GMIN_EXPONENT}")
        difference = max(relative_difference(figure, power), relative_difference(supply, power))
        agree = agree and difference <= TOLERANCE
        output += [f"{group}_device_power_w = {power:.6g}",
                   f"{group}_supply_power_w = {supply:.6g}",
                   f"{group}_bench_figure_w = {figure:.6g}",
                   f"{group}_relative_difference = {difference:.3g}"]
    return output, agree


# ---- Command line -----------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        print(__doc__.split("usage:")[1], file=sys.stderr)
        return 2
    try:
        output, agree = check(argv[0])
    except ReadError as error:
        print(f"sleep_currents: {error}", file=sys.stderr)
        return 2
    print("\n".join(output))
    if not agree:
        print(f"sleep_currents: device power, supply power and the bench's figure differ by "
              f"more than {TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
