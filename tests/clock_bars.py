#!/usr/bin/env python3
# ======================================================================
# clock_bars.py
# Power-clock bars clear of abutting cells
# ======================================================================
"""Check that no met2 power-clock bar of a cell can touch a neighbour's.

A CDCAL cell carries PC and PCBAR as met2 bars on reserved tracks. Two
cells abut in any flip, so a bar must stand at least half the met2
spacing inside each side edge; two abutted bars then keep the full
spacing and never join. Reads LEF files; exit status 0 when every bar
clears, 1 when one does not, 2 when a file cannot be read.

usage: clock_bars.py FILE.lef [FILE.lef ...]
"""

import re
import sys

MET2_SPACE = 0.14   # um
EDGE_CLEAR = MET2_SPACE / 2
GRID       = 0.0005  # um, half the 5 nm grid

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$")
LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;\s*$")
RECT = re.compile(r"^\s*RECT\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;\s*$")


class LefError(Exception):
    pass


def met2_rects(text, origin):
    """Return the cell width and every met2 rectangle of one LEF macro."""
    width = None
    layer = None
    rects = []
    for number, line in enumerate(text.splitlines(), 1):
        size = SIZE.match(line)
        if size:
            width = float(size.group(1))
            continue
        found = LAYER.match(line)
        if found:
            layer = found.group(1)
            continue
        if line.strip().startswith("RECT"):
            rect = RECT.match(line)
            if not rect:
                raise LefError(f"{origin}:{number}: cannot read '{line.strip()}'")
            if layer == "met2":
                rects.append(tuple(float(value) for value in rect.groups()))
    if width is None:
        raise LefError(f"{origin}: no SIZE")
    return width, rects


def clearance(width, rects):
    """Least distance from a met2 rectangle to either side edge, or None."""
    distances = [min(x1, width - x2) for x1, _, x2, _ in rects]
    return min(distances) if distances else None


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            with open(path) as handle:
                width, rects = met2_rects(handle.read(), path)
        except (OSError, LefError) as error:
            print(f"clock_bars: {error}", file=sys.stderr)
            return 2
        least = clearance(width, rects)
        if least is None:
            print(f"{path}: no met2")
        elif least + GRID < EDGE_CLEAR:
            print(f"{path}: met2 {least:.3f} um from a side edge, under {EDGE_CLEAR:.3f} um")
            status = 1
        else:
            print(f"{path}: met2 {least:.3f} um from the side edges")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
