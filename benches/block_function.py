#!/usr/bin/env python3
# ======================================================================
# block_function.py
# Function margin and wake of the extracted block
# ======================================================================
"""Function figures of benches/block_function.sp.

The deck writes block_function.txt in its run folder. It holds the lines vdd_v, frequency_hz,
function_rows, wake_rows and wake_evaluate as "name = value", then the header
"run cycle time_s d q_v" and one row a sample of q. A row of run function is a checked cycle k
of the running block, sampled at (k + 2) T. A row of run wake is a cycle k of the run that
wakes from parking Z, from s1's first evaluate after waking, k = W = wake_evaluate, on.

A sample reads right when q is at or above HIGH_SHARE vdd where d = 1, and at or below
LOW_SHARE vdd where d = 0. Its margin is q minus the high level where d = 1, and the low level
minus q where d = 0, so a sample reads right exactly when its margin is not negative.

Prints, with F the frequency tag (400mhz):
    function_ok_F           1 when every checked cycle reads right, else 0
    function_margin_v_F     least margin over the checked cycles
    function_errors_F       checked cycles that read wrong
    function_cycles_F       checked cycles
    wake_follows_F          1 when the last sample of the wake run reads right, else 0
    wake_cycles_F           cycles from W T, the start of s1's first evaluate after waking, to
                            the first sample from which q reads right at every later one;
                            printed only when wake_follows_F is 1. A block that passes on the
                            data of its first evaluate gives 2, the delay of the line.
    wake_margin_v_F         least margin over those samples; printed with wake_cycles_F

Blank lines and lines that start with "#" carry no data. The file fails to read, and the script
prints nothing and exits 2, when it is missing, when a line is neither a value, the header nor a
full row, when a value or column is missing or repeated, when a number is not finite, when d is
not 0 or 1, when a run's cycles do not follow one another or their count differs from the one
stated, when the wake run starts at another cycle than W, and when a sample lies off (k + 2) T.

usage:
    block_function.py [SAMPLES]

SAMPLES defaults to $SIGNOFF_DIR/block_function.txt.
"""

import math
import os
import re
import sys

# ---- Settings ---------------------------------------------------------------

HIGH_SHARE     = 0.8     # of vdd, least q that reads 1
LOW_SHARE      = 0.2     # of vdd, greatest q that reads 0
TIME_TOLERANCE = 1e-3    # of T, distance of a sample from (k + 2) T
LATENCY        = 2       # cycles from s1's evaluate to q

SAMPLES_FILE = "block_function.txt"
COLUMNS      = ("run", "cycle", "time_s", "d", "q_v")
RUNS         = ("function", "wake")
VALUES       = ("vdd_v", "frequency_hz", "function_rows", "wake_rows", "wake_evaluate")

VALUE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SamplesError(Exception):
    """A samples file that can't be read: exit 2."""


# ---- Samples file -----------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SamplesError(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SamplesError(f"{what} = {text} is not finite")
    return value


def whole(text, what):
    value = number(text, what)
    if value != int(value):
        raise SamplesError(f"{what} = {text} is not a whole number")
    return int(value)


def parse(lines):
    """The values and rows of a samples file, each row a dict of its columns."""
    values = {}
    header = None
    rows = []

    for index, line in enumerate(lines, start=1):
        where = f"line {index}"
        if not line.strip() or line.startswith("#"):
            continue

        match = VALUE_RE.match(line)
        if match:
            name, text = match.groups()
            if name not in VALUES:
                raise SamplesError(f"{where}: unknown value {name}")
            if name in values:
                raise SamplesError(f"{where}: {name} is given twice")
            values[name] = number(text, name)
            continue

        fields = line.split()
        if header is None:
            if sorted(fields) != sorted(COLUMNS) or len(set(fields)) != len(fields):
                missing = [c for c in COLUMNS if c not in fields]
                if missing:
                    raise SamplesError(f"{where}: no column {', '.join(missing)} in {line!r}")
                raise SamplesError(f"{where}: header {line!r} is not {' '.join(COLUMNS)}")
            header = fields
            continue

        if len(fields) != len(header):
            raise SamplesError(f"{where}: {len(fields)} fields where the header has "
                               f"{len(header)}: {line!r}")
        row = dict(zip(header, fields))
        if row["run"] not in RUNS:
            raise SamplesError(f"{where}: unknown run {row['run']!r}")
        row["cycle"] = whole(row["cycle"], f"{where} cycle")
        row["time_s"] = number(row["time_s"], f"{where} time_s")
        row["d"] = whole(row["d"], f"{where} d")
        if row["d"] not in (0, 1):
            raise SamplesError(f"{where}: d = {row['d']} is not 0 or 1")
        row["q_v"] = number(row["q_v"], f"{where} q_v")
        rows.append(row)

    for name in VALUES:
        if name not in values:
            raise SamplesError(f"no value for {name}")
    if header is None:
        raise SamplesError(f"no header {' '.join(COLUMNS)}")
    return values, rows


def runs_of(values, rows):
    """Rows of each run, checked for count, order and sample instant."""
    period = 1.0 / values["frequency_hz"]
    runs = {}
    for run in RUNS:
        own = [row for row in rows if row["run"] == run]
        stated = int(values[f"{run}_rows"])
        if len(own) != stated:
            raise SamplesError(f"run {run} has {len(own)} rows where {stated} are stated")
        for first, second in zip(own, own[1:]):
            if second["cycle"] != first["cycle"] + 1:
                raise SamplesError(f"run {run}: cycle {second['cycle']} follows "
                                   f"{first['cycle']}")
        for row in own:
            instant = (row["cycle"] + LATENCY) * period
            if abs(row["time_s"] - instant) > TIME_TOLERANCE * period:
                raise SamplesError(f"run {run}: cycle {row['cycle']} sampled at "
                                   f"{row['time_s']:.6g} s, not at {instant:.6g} s")
        runs[run] = own
    wake_evaluate = values["wake_evaluate"]
    if runs["wake"] and runs["wake"][0]["cycle"] != wake_evaluate:
        raise SamplesError(f"run wake starts at cycle {runs['wake'][0]['cycle']}, not at "
                           f"wake_evaluate = {wake_evaluate:g}")
    return runs


def read_samples(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SamplesError(f"{path}: {error.strerror}") from error
    try:
        values, rows = parse(lines)
        return values, runs_of(values, rows)
    except SamplesError as error:
        raise SamplesError(f"{path}: {error}") from None


# ---- Measure ----------------------------------------------------------------

def margin(row, vdd):
    """Distance of q past the level that its d calls for; negative when it reads wrong."""
    if row["d"] == 1:
        return row["q_v"] - HIGH_SHARE * vdd
    return LOW_SHARE * vdd - row["q_v"]


def function_figures(rows, vdd):
    if not rows:
        raise SamplesError("run function has no rows")
    margins = [margin(row, vdd) for row in rows]
    errors = sum(1 for value in margins if value < 0)
    return [("function_ok", 1 if errors == 0 else 0),
            ("function_margin_v", min(margins)),
            ("function_errors", errors),
            ("function_cycles", len(rows))]


def wake_figures(rows, vdd, wake_evaluate):
    if not rows:
        raise SamplesError("run wake has no rows")
    margins = [margin(row, vdd) for row in rows]
    if margins[-1] < 0:
        return [("wake_follows", 0)]

    # first sample after the last wrong one
    first = 0
    for index, value in enumerate(margins):
        if value < 0:
            first = index + 1
    cycles = rows[first]["cycle"] + LATENCY - wake_evaluate
    return [("wake_follows", 1),
            ("wake_cycles", cycles),
            ("wake_margin_v", min(margins[first:]))]


def tag(frequency):
    if frequency >= 1e9 and frequency % 1e9 == 0:
        return f"{int(frequency // 1e9)}ghz"
    return f"{int(round(frequency / 1e6))}mhz"


def evaluate(values, runs):
    """All printed lines, as (name, value) pairs."""
    vdd = values["vdd_v"]
    suffix = tag(values["frequency_hz"])
    output = function_figures(runs["function"], vdd)
    output += wake_figures(runs["wake"], vdd, int(values["wake_evaluate"]))
    return [(f"{name}_{suffix}", value) for name, value in output]


# ---- Command line -----------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        print(__doc__.split("usage:")[1], file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], SAMPLES_FILE)
    else:
        print("block_function: no SAMPLES and no SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        values, runs = read_samples(path)
        output = evaluate(values, runs)
    except SamplesError as error:
        print(f"block_function: {error}", file=sys.stderr)
        return 2

    for name, value in output:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
