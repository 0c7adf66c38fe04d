#!/usr/bin/env python3
# ======================================================================
# size_tables.py
# Figure tables of sizing run folders
# ======================================================================
"""Print the tables of reports/size-dcs_cdcal_buf_1.md and the datasheet from run folders.

Each folder is one evaluation of `decalsize size`, OUT/CELL/eNN. The script reads the figures
that its benches printed, bench/cdcal_hold/CORNER/run.log and bench/sleep_leakage/tt/post.log,
and the cell's LEF, build/lef/CELL.lef. It runs nothing.

    python3 reports/size_tables.py --cell dcs_cdcal_buf_1 minimum=FOLDER start=FOLDER result=FOLDER

Each NAME=FOLDER pair is one column, in the order given. A figure that a bench prints only in
some runs, such as a resolve delay where an evaluate does not resolve, is shown as a dash. A
folder, log or figure line that can't be read ends the script with exit status 2; a figure
that every column lacks does too, except a resolve delay.
"""

import argparse
import math
import os
import re
import sys

# ---- Settings ---------------------------------------------------------------

CORNERS     = ("tt", "ss")
FREQUENCIES = (("400mhz", "400 MHz"), ("1ghz", "1 GHz"))
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SIZE_LINE   = r"MACRO\s+{cell}\b[\s\S]*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;"

# Rows of the table: label, source, figure, scale, format. A resolve delay is
# printed only where every checked evaluate resolves, so it alone may be absent.
LEAKAGE_ROWS = [
    ("leakage in parking Z, the objective, fW", "sleep", "buffer_leakage_z_w", 1e15, "%.3f"),
    ("leakage in parking E, pW", "sleep", "buffer_leakage_e_w", 1e12, "%.3f"),
    ("leakage in parking H, pW", "sleep", "buffer_leakage_h_w", 1e12, "%.3f"),
]
HOLD_ROWS = [
    ("resolve delay, ps", "resolve_delay_ps_{tag}", 1.0, "%.1f"),
    ("energy per cycle, unchanged data, fJ", "energy_steady_fj_{tag}", 1.0, "%.3f"),
    ("energy per cycle, changed data, fJ", "energy_change_fj_{tag}", 1.0, "%.3f"),
    ("lowest held high after a swap, V", "held_high_min_v_{tag}", 1.0, "%.3f"),
    ("highest held low after a swap, V", "held_low_max_v_{tag}", 1.0, "%.3f"),
    ("second stage reads every cycle", "second_stage_ok_{tag}", 1.0, "%.0f"),
]


class InputError(Exception):
    """A folder, log or figure that can't be read: exit 2."""


# ---- Reading ----------------------------------------------------------------

def read_figures(path):
    """Lines 'name = number' of a log; a value that is no number, or two values, fail."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    figures, garbled = {}, {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                garbled[name] = word
                continue
            if not math.isfinite(value):
                garbled[name] = word
            elif name in figures and figures[name] != value:
                garbled[name] = "two values"
            else:
                figures[name] = value
    for name, word in garbled.items():
        figures.pop(name, None)
        figures[name] = InputError(f"{path}: figure {name} is garbled: {word}")
    return figures


def read_area(folder, cell):
    path = os.path.join(folder, "build", "lef", cell + ".lef")
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        match = re.search(SIZE_LINE.format(cell=re.escape(cell)), handle.read())
    if not match:
        raise InputError(f"{path}: no SIZE for MACRO {cell}")
    width, height = float(match.group(1)), float(match.group(2))
    return width, width * height


def read_folder(folder, cell):
    if not os.path.isdir(folder):
        raise InputError(f"{folder}: no such folder")
    column = {"sleep": read_figures(os.path.join(folder, "bench", "sleep_leakage", "tt", "post.log"))}
    for corner in CORNERS:
        column[corner] = read_figures(os.path.join(folder, "bench", "cdcal_hold", corner, "run.log"))
    column["width"], column["area"] = read_area(folder, cell)
    return column


def value(figures, name):
    found = figures.get(name)
    if isinstance(found, InputError):
        raise found
    return found


# ---- Tables -----------------------------------------------------------------

def table(columns, cell):
    """Markdown rows of every figure; NAME=FOLDER pairs as columns."""
    names = [name for name, _ in columns]
    data = [read_folder(folder, cell) for _, folder in columns]
    lines = ["| figure | corner | frequency | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]

    def add(label, corner, frequency, cells, optional=False):
        if all(text == "-" for text in cells) and not optional:
            raise InputError(f"no column holds '{label}' at {corner} {frequency}")
        lines.append(f"| {label} | {corner} | {frequency} | " + " | ".join(cells) + " |")

    for label, source, name, scale, pattern in LEAKAGE_ROWS:
        cells = []
        for column in data:
            found = value(column[source], name)
            cells.append("-" if found is None else pattern % (found * scale))
        add(label, "tt", "sleep", cells)
    for label, pattern_name, scale, pattern in HOLD_ROWS:
        for corner in CORNERS:
            for tag, frequency in FREQUENCIES:
                cells = []
                for column in data:
                    found = value(column[corner], pattern_name.format(tag=tag))
                    cells.append("-" if found is None else pattern % (found * scale))
                add(label, corner, frequency, cells, optional=pattern_name.startswith("resolve_delay"))
    add("width, um", "any", "any", ["%.2f" % column["width"] for column in data])
    add("area, um2", "any", "any", ["%.3f" % column["area"] for column in data])
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("columns", nargs="+", metavar="NAME=FOLDER")
    arguments = parser.parse_args(argv)
    columns = []
    for pair in arguments.columns:
        name, equals, folder = pair.partition("=")
        if not equals or not name or not folder:
            print(f"size_tables: {pair!r} is not NAME=FOLDER", file=sys.stderr)
            return 2
        columns.append((name, folder))
    try:
        lines = table(columns, arguments.cell)
    except InputError as error:
        print(f"size_tables: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
