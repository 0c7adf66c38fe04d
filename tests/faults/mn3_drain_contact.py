#!/usr/bin/env python3
# ======================================================================
# mn3_drain_contact.py
# Writes the MN3 drain contact fault patch
# ======================================================================
"""Write tests/faults/mn3_drain_contact.patch from the current layout.

The patch deletes every ndiffc tile of the drain contact column of MN3's
first finger in build/layout/dcs_cdcal_buf_1.mag and paints ndiff and
locali there instead, so that drain, and the diffusion that shares it,
lose their one contact to the foot net. The PLACE properties that
decalsize layout writes give the column. Exit status 2 means the layout
could not be read; the patch is then not written.
"""

import difflib
import pathlib
import sys

MAGIC_UNIT = 5          # nm per Magic unit at magscale 1 2
LICON_HALF = 85         # nm
CELL       = "dcs_cdcal_buf_1"
TARGET     = pathlib.Path("build/layout") / f"{CELL}.mag"
PATCH      = pathlib.Path("tests/faults/mn3_drain_contact.patch")
HEADER     = [
    "deliberate test bug: the first finger of MN3 of dcs_cdcal_buf_1 loses its drain contact\n",
    f"written by tests/faults/mn3_drain_contact.py from {TARGET}; lvs must fail\n",
]


def fail(message):
    print(f"mn3_drain_contact: {message}", file=sys.stderr)
    sys.exit(2)


def drain_x(lines):
    for line in lines:
        words = line.split()
        if len(words) >= 12 and words[0] == "string" and words[1].startswith("PLACE") and words[2] == "MN3":
            if words[5] != "row" or words[6] != "n" or words[7] != "drain":
                fail(f"cannot read the place line: {line.strip()}")
            return int(words[8])
    fail(f"{TARGET} has no PLACE line for MN3")


def faulted(lines, x):
    left = (x - LICON_HALF) // MAGIC_UNIT
    right = (x + LICON_HALF) // MAGIC_UNIT
    out, section, removed = [], None, []
    for line in lines:
        if line.startswith("<< "):
            section = line.split()[1]
        words = line.split()
        if section == "ndiffc" and words[:1] == ["rect"] and int(words[1]) == left and int(words[3]) == right:
            removed.append(line)
            continue
        out.append(line)
    if not removed:
        fail(f"no ndiffc tile at x = {x} nm in {TARGET}")
    # The contact area becomes plain ndiff below and locali above
    for section in ("<< ndiff >>", "<< locali >>"):
        at = next((i for i, line in enumerate(out) if line.startswith(section)), None)
        if at is None:
            fail(f"{TARGET} has no {section} section")
        out[at + 1:at + 1] = removed
    return out, removed


def main():
    if not TARGET.is_file():
        fail(f"{TARGET} is missing; run make all first")
    lines = TARGET.read_text().splitlines(keepends=True)
    x = drain_x(lines)
    out, removed = faulted(lines, x)
    diff = difflib.unified_diff(lines, out, f"a/{TARGET}", f"b/{TARGET}")
    PATCH.write_text("".join(HEADER) + "".join(diff))
    print(f"{PATCH}: {len(removed)} ndiffc tiles at x = {x} nm become ndiff")


if __name__ == "__main__":
    main()
