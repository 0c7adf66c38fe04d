#!/usr/bin/env python3
# ======================================================================
# block_function.py
# Function margin and wake of the extracted block
# ======================================================================
"""Function figures of benches/block_function.sp.

The deck writes block_function.txt in its run folder. It holds the lines vdd_v, frequency_hz,
function_rows, wake_rows, wake_evaluate and stage_rows as "name = value", then the header
"run cycle time_s d q_v" and one row a sample of q. A row of run function is a checked cycle k
of the running block, sampled at (k + 2) T. A row of run wake is a cycle k of the run that
wakes from parking Z, from s1's first evaluate after waking, k = W = wake_evaluate, on.

A second table follows under the header "cycle stage time_s d level_v", one row a stage
sample of the function run. For each checked cycle k, in order, it holds stages i = 1 to 4,
each sampled at the end of the evaluate in which stage si takes D[k], (k + i/2) T. level_v is
the output that should be high there, xi where d = 1 and xi_n where d = 0.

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
    stage_level_min_v_F     least level of the stage table, the least high level
    stage_level_stage_F     stage 1 to 4 of that sample
    stage_level_cycle_F     cycle k of that sample
    stage_level_ok_F        1 when the least level is at least STAGE_LEVEL_SHARE vdd, else 0
    stage_level_margin_v_F  least level less STAGE_LEVEL_SHARE vdd, negative when it misses;
                            the deficit that the sizer's repair phase raises

Where two stage samples tie for the least level, the first in order of cycle and then stage
sets stage_level_stage_F and stage_level_cycle_F.

Blank lines and lines that start with "#" carry no data. The file fails to read, and the script
prints nothing and exits 2, when it is missing, when a line is neither a value, a header nor a
full row, when a value, column or header is missing or repeated, when a number is not finite,
when d is not 0 or 1, when a run's cycles do not follow one another or their count differs from
the one stated, when the wake run starts at another cycle than W, and when a sample lies off
(k + 2) T. The stage table fails it as well when its count differs from the one stated or from
four rows a function row, when its rows do not run through stages 1 to 4 of each function cycle
in order, when a row's d differs from that of the function row of its cycle, and when a sample
lies off (k + i/2) T.

usage:
    block_function.py [SAMPLES]

SAMPLES defaults to $SIGNOFF_DIR/block_function.txt.
"""

import math
import os
import re
import sys

# ---- Settings ---------------------------------------------------------------

HIGH_SHARE        = 0.8     # of vdd, least q that reads 1
LOW_SHARE         = 0.2     # of vdd, greatest q that reads 0
STAGE_LEVEL_SHARE = 0.75    # of vdd, least high level of a stage output
TIME_TOLERANCE    = 1e-3    # of T, distance of a sample from its instant
LATENCY           = 2       # cycles from s1's evaluate to q
STAGES            = 4       # stages s1 to s4

# Round the stage level limit to 1 nV, so that a level written at the limit meets it. In
# binary 0.75 x 1.6 comes to 1.2000000000000002.
LIMIT_DIGITS = 9

SAMPLES_FILE  = "block_function.txt"
COLUMNS       = ("run", "cycle", "time_s", "d", "q_v")
STAGE_COLUMNS = ("cycle", "stage", "time_s", "d", "level_v")
RUNS          = ("function", "wake")
VALUES        = ("vdd_v", "frequency_hz", "function_rows", "wake_rows", "wake_evaluate",
                 "stage_rows")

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


def is_header(fields, columns):
    return sorted(fields) == sorted(columns) and len(set(fields)) == len(fields)


def data_bit(text, where):
    value = whole(text, f"{where} d")
    if value not in (0, 1):
        raise SamplesError(f"{where}: d = {value} is not 0 or 1")
    return value


def sample_row(header, fields, where, line):
    """The row of fields under header, checked for its field count."""
    if len(fields) != len(header):
        raise SamplesError(f"{where}: {len(fields)} fields where the header has "
                           f"{len(header)}: {line!r}")
    return dict(zip(header, fields))


def parse(lines):
    """The values, q rows and stage rows of a samples file, each row a dict of its columns."""
    values = {}
    header = None
    stage_header = None
    rows = []
    levels = []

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
            if not is_header(fields, COLUMNS):
                missing = [c for c in COLUMNS if c not in fields]
                if missing:
                    raise SamplesError(f"{where}: no column {', '.join(missing)} in {line!r}")
                raise SamplesError(f"{where}: header {line!r} is not {' '.join(COLUMNS)}")
            header = fields
            continue

        # the stage header ends the q table
        if is_header(fields, STAGE_COLUMNS):
            if stage_header is not None:
                raise SamplesError(f"{where}: header {' '.join(STAGE_COLUMNS)} is given twice")
            stage_header = fields
            continue

        if stage_header is None:
            row = sample_row(header, fields, where, line)
            if row["run"] not in RUNS:
                raise SamplesError(f"{where}: unknown run {row['run']!r}")
            row["cycle"] = whole(row["cycle"], f"{where} cycle")
            row["time_s"] = number(row["time_s"], f"{where} time_s")
            row["d"] = data_bit(row["d"], where)
            row["q_v"] = number(row["q_v"], f"{where} q_v")
            rows.append(row)
            continue

        level = sample_row(stage_header, fields, where, line)
        level["cycle"] = whole(level["cycle"], f"{where} cycle")
        level["stage"] = whole(level["stage"], f"{where} stage")
        level["time_s"] = number(level["time_s"], f"{where} time_s")
        level["d"] = data_bit(level["d"], where)
        level["level_v"] = number(level["level_v"], f"{where} level_v")
        levels.append(level)

    for name in VALUES:
        if name not in values:
            raise SamplesError(f"no value for {name}")
    if header is None:
        raise SamplesError(f"no header {' '.join(COLUMNS)}")
    if stage_header is None:
        raise SamplesError(f"no header {' '.join(STAGE_COLUMNS)}")
    return values, rows, levels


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


def stage_levels_of(values, levels, function_rows):
    """Stage rows, checked for count, order, data and sample instant against the function run."""
    period = 1.0 / values["frequency_hz"]
    stated = int(values["stage_rows"])
    if len(levels) != stated:
        raise SamplesError(f"stage table has {len(levels)} rows where {stated} are stated")
    if stated != STAGES * len(function_rows):
        raise SamplesError(f"stage_rows = {stated} where {len(function_rows)} function rows "
                           f"of {STAGES} stages give {STAGES * len(function_rows)}")

    due = [(row, stage) for row in function_rows for stage in range(1, STAGES + 1)]
    for level, (row, stage) in zip(levels, due):
        if (level["cycle"], level["stage"]) != (row["cycle"], stage):
            raise SamplesError(f"stage table: cycle {level['cycle']} stage {level['stage']} "
                               f"stands where cycle {row['cycle']} stage {stage} is due")
        if level["d"] != row["d"]:
            raise SamplesError(f"stage table: cycle {level['cycle']} has d = {level['d']} "
                               f"where run function has d = {row['d']}")
        instant = (level["cycle"] + level["stage"] / 2) * period
        if abs(level["time_s"] - instant) > TIME_TOLERANCE * period:
            raise SamplesError(f"stage table: cycle {level['cycle']} stage {level['stage']} "
                               f"sampled at {level['time_s']:.6g} s, not at {instant:.6g} s")
    return levels


def read_lines(path):
    """The lines of a samples file; SamplesError when it can't be read."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise SamplesError(f"{path}: {error.strerror}") from error


def read_samples(path):
    """The values, rows of each run and stage rows of a samples file."""
    lines = read_lines(path)
    try:
        values, rows, levels = parse(lines)
        runs = runs_of(values, rows)
        return values, runs, stage_levels_of(values, levels, runs["function"])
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


def stage_level_figures(levels, vdd):
    """Least high level of the stage outputs, its stage and cycle, and whether it holds."""
    if not levels:
        raise SamplesError("stage table has no rows")

    # ties go to the first sample in order of cycle and then stage
    least = min(levels, key=lambda level: (level["level_v"], level["cycle"], level["stage"]))
    limit = round(STAGE_LEVEL_SHARE * vdd, LIMIT_DIGITS)
    return [("stage_level_min_v", least["level_v"]),
            ("stage_level_stage", least["stage"]),
            ("stage_level_cycle", least["cycle"]),
            ("stage_level_ok", 1 if least["level_v"] >= limit else 0),
            ("stage_level_margin_v", round(least["level_v"] - limit, LIMIT_DIGITS))]


def tag(frequency):
    if frequency >= 1e9 and frequency % 1e9 == 0:
        return f"{int(frequency // 1e9)}ghz"
    return f"{int(round(frequency / 1e6))}mhz"


def evaluate(values, runs, levels):
    """All printed lines, as (name, value) pairs."""
    vdd = values["vdd_v"]
    suffix = tag(values["frequency_hz"])
    output = function_figures(runs["function"], vdd)
    output += wake_figures(runs["wake"], vdd, int(values["wake_evaluate"]))
    output += stage_level_figures(levels, vdd)
    return [(f"{name}_{suffix}", value) for name, value in output]


# ---- Command line -----------------------------------------------------------

def post_main(argv, usage, script, samples_file, figures_of):
    """Exit status of a bench post that reads one samples file and prints its figures.

    SAMPLES is argv's one word, or samples_file in $SIGNOFF_DIR. figures_of(path) returns the
    (name, value) pairs to print, or raises SamplesError, which prints nothing and exits 2.
    """
    if len(argv) > 1:
        print(usage.split("usage:")[1], file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], samples_file)
    else:
        print(f"{script}: no SAMPLES and no SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        output = figures_of(path)
    except SamplesError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 2

    for name, value in output:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return post_main(argv, __doc__, "block_function", SAMPLES_FILE,
                     lambda path: evaluate(*read_samples(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
