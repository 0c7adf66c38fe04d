#!/usr/bin/env python3
# ======================================================================
# load.py
# Greatest load and names of the block's CDCAL outputs
# ======================================================================
"""Greatest extracted load of a CDCAL stage output in the routed block, and the stage outputs' names.

Reads the block's extracted netlist, which block/extract.tcl writes with Magic, and the block's
Verilog. Writes a SPICE file holding

    .param block_load = VALUE

in farads, with comments that name the net, for benches/cdcal_load.sp. Writes a second SPICE file
whose control section sets, for each stage output NET of the Verilog, the variable stage_NET to
its extracted name in lower case, as ngspice names it, for benches/block_function.sp:

    set stage_x1 = "dcs_cdcal_buf_1_3/a"

The extracted netlist is one flat subckt (ext2spice hierarchy off). Its devices are the kit's
sky130_fd_pr fets as X lines and its parasitics are C lines, every coupling kept (cthresh 0) and
no wire resistance. Magic names a routed net after a label that it carries, so the outputs of
the stages bear names such as dcs_cdcal_buf_1_3/A_N, not the Verilog names x1 to x4_n. The script
finds each stage by its structure and matches it to the Verilog.
    Stage      a pair of cross-coupled pfets, each gated by the other's channel net, gives the
               outputs. The nfets with an output in their channel pull that output down. They
               are the fingers of one device and share one gate, A for Y_N and A_N for Y.
    Matching   the Verilog instance whose A is the block port d matches the stage pulled down
               by net d. Its Y and Y_N then give the A of the next instance, and so on.

The load of a net is the sum of every capacitor with the net at one terminal, whatever the other
terminal is, so coupling capacitors to other signal nets count in full, as to ground. Because the
netlist is flat, that sum holds the parasitics inside the driving cell and inside the receiving
cell's input as well as the routed wire. A bench whose stages carry their own extracted
parasitics therefore counts those parts twice, and the figure is on the heavy side.

The script fails, prints a message and exits 1, when a file is missing or can't be read, when a
line of the netlist is not a fet, a capacitor, a subckt line or a comment, when a capacitor
value is not a finite, non-negative number, when the netlist holds more than one subckt, when an
output of a Verilog instance is not found in the extraction, and when an output net carries no
capacitor.

usage:
    load.py [--netlist SPICE] [--verilog V] [--cell CELL] [--out SPICE] [--nets SPICE]

Paths default to the files of make block, from the project's root.
"""

import argparse
import math
import os
import re
import sys

# ---- Settings ---------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLIST = os.path.join("build", "block", "dcs_block.spice")
VERILOG = os.path.join("block", "dcs_block.v")
OUTPUT  = os.path.join("build", "block", "load.spice")
NETS    = os.path.join("build", "block", "stage_nets.spice")
CELL    = "dcs_cdcal_buf_1"

PARAMETER = "block_load"
PINS      = ("A", "A_N", "Y", "Y_N")
FET_RE    = re.compile(r"^sky130_fd_pr__([np])fet_", re.I)

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?$", re.I)


class LoadError(Exception):
    """A netlist or Verilog file that can't give the load: exit 1."""


# ---- Files ------------------------------------------------------------------

def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise LoadError(f"can't read the {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LoadError(f"the {what} {path} is not text") from None


def farads(text, where):
    """A SPICE value with an optional scale suffix, in farads."""
    match = VALUE_RE.match(text)
    if not match:
        raise LoadError(f"{where}: capacitance {text!r} is not a number")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if not math.isfinite(value) or value < 0:
        raise LoadError(f"{where}: capacitance {text!r} is not a finite, non-negative value")
    return value


# ---- Extracted netlist ------------------------------------------------------

def logical_lines(text):
    """(line number, words) of each SPICE line, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # inline comments, as Magic's "$ **FLOATING"
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise LoadError(f"line {number}: continuation with no line before it")
            lines[-1][1].extend(line[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def parse_netlist(text):
    """Subckt name and ports, fets as (kind, drain, gate, source), capacitors as
    (line, net, net, farads)."""
    subckts = []
    fets = []
    capacitors = []
    inside = False

    for number, words in logical_lines(text):
        where = f"line {number}"
        head = words[0].lower()

        if head == ".subckt":
            if len(words) < 2:
                raise LoadError(f"{where}: .subckt without a name")
            if inside:
                raise LoadError(f"{where}: .subckt {words[1]} inside another subckt")
            subckts.append((words[1], words[2:]))
            inside = True
        elif head == ".ends":
            if not inside:
                raise LoadError(f"{where}: .ends without a .subckt")
            inside = False
        elif head == ".end":
            continue
        elif not inside:
            raise LoadError(f"{where}: {words[0]} outside the subckt")
        elif head.startswith("c"):
            if len(words) != 4:
                raise LoadError(f"{where}: capacitor {words[0]} has {len(words)} fields, "
                                "not name, two nets and a value")
            capacitors.append((number, words[1], words[2],
                               farads(words[3], f"{where} {words[0]}")))
        elif head.startswith("x"):
            # nets, then the fet model, then its key=value sizes
            if len(words) < 6 or FET_RE.match(words[5]) is None or \
                    any("=" not in word for word in words[6:]):
                raise LoadError(f"{where}: {words[0]} is not a sky130_fd_pr fet with four nets; "
                                "the netlist must be flat")
            kind = FET_RE.match(words[5]).group(1).lower()
            fets.append((kind, words[1], words[2], words[3]))
        else:
            raise LoadError(f"{where}: element {words[0]} is neither a fet nor a capacitor")

    if inside:
        raise LoadError("the netlist ends inside a subckt, with no .ends")
    if len(subckts) != 1:
        raise LoadError(f"the netlist holds {len(subckts)} subckts, not the one flat subckt "
                        "that block/extract.tcl writes")
    if not capacitors:
        raise LoadError("the netlist holds no capacitor")
    name, ports = subckts[0]
    return name, ports, fets, capacitors


def find_stages(fets):
    """Each CDCAL stage of the extraction, as its two outputs and the gate that pulls each down."""
    pfets = [fet for fet in fets if fet[0] == "p"]
    nfets = [fet for fet in fets if fet[0] == "n"]

    # cross-coupled pfet pairs, as the sets of their two outputs
    pairs = set()
    for _, drain, gate, source in pfets:
        for output in (drain, source):
            if output == gate:
                continue
            for _, other_drain, other_gate, other_source in pfets:
                if other_gate == output and gate in (other_drain, other_source):
                    pairs.add(frozenset((output, gate)))

    stages = []
    for pair in sorted(pairs, key=sorted):
        pull = {}
        for output in pair:
            gates = {gate for _, drain, gate, source in nfets if output in (drain, source)}
            if len(gates) != 1:
                break
            pull[output] = gates.pop()
        if len(pull) != 2:
            continue

        # inputs apart from the outputs and from each other
        first, second = sorted(pair)
        if pull[first] in pair or pull[second] in pair or pull[first] == pull[second]:
            continue
        stages.append({"outputs": (first, second), "pull": pull})
    return stages


# ---- Verilog ----------------------------------------------------------------

def parse_verilog(text, cell):
    """Module name and the instances of cell as (name, {pin: net})."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    module = re.search(r"\bmodule\s+(\w+)\s*\(", text)
    if module is None:
        raise LoadError("the Verilog holds no module header")

    instances = []
    for match in re.finditer(rf"\b{re.escape(cell)}\s+(\w+)\s*\((.*?)\)\s*;", text, flags=re.S):
        name, body = match.groups()
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)", body))
        missing = [pin for pin in PINS if pin not in pins]
        if missing:
            raise LoadError(f"Verilog instance {name} connects no {', '.join(missing)}")
        instances.append((name, pins))
    if not instances:
        raise LoadError(f"the Verilog holds no instance of {cell}")
    return module.group(1), instances


# ---- Matching ---------------------------------------------------------------

def match_outputs(instances, stages, ports):
    """Extracted net of each Verilog output net, in the order of the instances."""
    known = {port: port for port in ports}
    outputs = {}
    left = list(instances)

    while left:
        progress = False
        for instance in list(left):
            name, pins = instance
            if pins["A"] not in known:
                continue
            net_a = known[pins["A"]]

            found = []
            for stage in stages:
                first, second = stage["outputs"]
                pull = stage["pull"]
                for y_net, y_n_net in ((first, second), (second, first)):
                    if pull[y_n_net] == net_a:
                        found.append((y_net, y_n_net, pull[y_net]))
            if len(found) > 1:
                raise LoadError(f"{len(found)} stages of the extraction take A = {net_a}, "
                                f"the A of {name}")
            if not found:
                continue

            y_net, y_n_net, a_n_net = found[0]
            if known.get(pins["A_N"], a_n_net) != a_n_net:
                raise LoadError(f"{name}: A_N is {known[pins['A_N']]} in the extraction's "
                                f"wiring but the stage that takes A = {net_a} has {a_n_net}")
            known[pins["A_N"]] = a_n_net
            for pin, net in (("Y", y_net), ("Y_N", y_n_net)):
                if known.get(pins[pin], net) != net:
                    raise LoadError(f"{name}: {pin} {pins[pin]} is two nets of the extraction")
                known[pins[pin]] = net
                outputs[pins[pin]] = net
            left.remove(instance)
            progress = True
        if not progress:
            break

    if left:
        missing = [f"{pins['Y']} and {pins['Y_N']} of {name}" for name, pins in left]
        raise LoadError(f"output nets not found in the extraction: {'; '.join(missing)}")

    ordered = {}
    for _, pins in instances:
        for pin in ("Y", "Y_N"):
            ordered[pins[pin]] = outputs[pins[pin]]
    if len(set(ordered.values())) != len(ordered):
        raise LoadError("two Verilog outputs match the same extracted net")
    return ordered


def net_loads(outputs, capacitors):
    """(farads, capacitor count) of each output net."""
    loads = {}
    for name, net in outputs.items():
        values = [value for _, first, second, value in capacitors if net in (first, second)]
        if not values:
            raise LoadError(f"output net {name} ({net}) carries no capacitor")
        loads[name] = (math.fsum(values), len(values))
    return loads


# ---- Report -----------------------------------------------------------------

def load_text(name, net, value, count, netlist):
    return "\n".join([
        "* " + "=" * 70,
        "* load.spice",
        "* Greatest extracted load of a CDCAL output",
        "* " + "=" * 70,
        f"* Written by block/load.py from {netlist}",
        f"* Net {name}, extracted as {net}, {count} capacitors, {value * 1e15:.5f} fF",
        f".param {PARAMETER} = {value:.6e}",
        "",
    ])


def nets_text(outputs, netlist):
    lines = [
        "* " + "=" * 70,
        "* stage_nets.spice",
        "* Extracted names of the block's stage outputs",
        "* " + "=" * 70,
        f"* Written by block/load.py from {netlist}",
        ".control",
    ]
    lines += [f'set stage_{name} = "{net.lower()}"' for name, net in outputs.items()]
    lines += [".endc", ""]
    return "\n".join(lines)


def write_text(target, text):
    """Writes text through a part file; an error is a LoadError."""
    try:
        os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
        with open(target + ".part", "w", encoding="utf-8") as handle:
            handle.write(text)
        os.replace(target + ".part", target)
    except OSError as error:
        raise LoadError(f"can't write {target}: {error.strerror}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Greatest extracted load of a CDCAL output")
    parser.add_argument("--netlist", default=NETLIST, help="extracted block netlist")
    parser.add_argument("--verilog", default=VERILOG, help="Verilog of the block")
    parser.add_argument("--cell", default=CELL, help="CDCAL stage cell")
    parser.add_argument("--out", default=OUTPUT, help="SPICE file of the load to write")
    parser.add_argument("--nets", default=NETS, help="SPICE file of the stage nets to write")
    options = parser.parse_args(arguments)

    def path(name):
        return name if os.path.isabs(name) else os.path.join(ROOT, name)

    try:
        top, ports, fets, capacitors = parse_netlist(read_text(path(options.netlist), "netlist"))
        module, instances = parse_verilog(read_text(path(options.verilog), "Verilog"),
                                             options.cell)
        if module != top:
            raise LoadError(f"the netlist's subckt is {top}, the Verilog's module {module}")
        outputs = match_outputs(instances, find_stages(fets), ports)
        loads = net_loads(outputs, capacitors)
    except LoadError as error:
        print(f"load.py: {error}", file=sys.stderr)
        return 1

    # greatest load, the first in Verilog order on a tie
    name = max(loads, key=lambda key: loads[key][0])
    value, count = loads[name]

    width = max(len(net) for net in outputs.values())
    print(f"{'net':<6}  {'extracted':<{width}}  {'capacitors':>10}  {'load_fF':>8}")
    for key, net in outputs.items():
        print(f"{key:<6}  {net:<{width}}  {loads[key][1]:>10}  {loads[key][0] * 1e15:>8.4f}")
    print(f"greatest: {name}, {value * 1e15:.4f} fF")

    try:
        write_text(path(options.out), load_text(name, outputs[name], value, count, options.netlist))
        write_text(path(options.nets), nets_text(outputs, options.netlist))
    except LoadError as error:
        print(f"load.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out} and {options.nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
