#!/usr/bin/env python3
# ======================================================================
# cdcal_chain.py
# Stage reads of the four-stage chain
# ======================================================================
"""Chain figures of benches/cdcal_chain.sp.

The deck writes cdcal_chain.txt in its run folder. It holds the lines vdd_v, frequency_hz and
stage_rows as "name = value", then the header "cycle stage time_s d right_v wrong_v" and one row
a stage sample. For each checked cycle k, in order, the table holds stages i = 1 to 4, each
sampled at the end of the evaluate in which stage si takes D[k], (k + i/2) T. right_v is the
output that should be high there, xi where d = 1 and xi_n where d = 0, and wrong_v the other.

A sample reads right, as the Verilog model has it, when right_v is above vdd/2 and wrong_v is
below vdd/2. A level at vdd/2 reads wrong.

Prints, with F the frequency tag (400mhz, 1ghz):
    chain_ok_F              1 when every sample of every stage reads right, else 0
    chain_errors_F          samples that read wrong, over the four stages
    chain_errors_sI_F       samples of stage sI that read wrong, I = 1 to 4
    chain_level_min_v_F     least right_v of the table
    chain_level_stage_F     stage 1 to 4 of that sample
    chain_level_cycle_F     cycle k of that sample
    chain_level_min_v_sI_F  least right_v of stage sI, I = 1 to 4

Where two samples tie for the least level, the first in order of cycle and then stage sets
chain_level_stage_F and chain_level_cycle_F.

Blank lines and lines that start with "#" carry no data. The file fails to read, and the script
prints nothing and exits 2, when it is missing, when a line is neither a value, the header nor a
full row, when a value, column or header is missing or repeated, when a number is not finite,
when d is not 0 or 1, when the count of rows differs from the one stated or is no whole number
of cycles, when the rows do not run through stages 1 to 4 of one cycle after another, when d
changes within a cycle, and when a sample lies off (k + i/2) T.

usage:
    cdcal_chain.py [SAMPLES]

SAMPLES defaults to $SIGNOFF_DIR/cdcal_chain.txt.
"""

import sys

from block_function import (VALUE_RE, SamplesError, data_bit, is_header, number, post_main,
                            read_lines, sample_row, tag, whole)

# ---- Settings ---------------------------------------------------------------

STAGES         = 4       # stages s1 to s4; s5 is a load and is not sampled
TIME_TOLERANCE = 1e-3    # of T, distance of a sample from its instant

SAMPLES_FILE = "cdcal_chain.txt"
COLUMNS      = ("cycle", "stage", "time_s", "d", "right_v", "wrong_v")
VALUES       = ("vdd_v", "frequency_hz", "stage_rows")


# ---- Samples file -----------------------------------------------------------

def parse(lines):
    """The values and stage rows of a samples file, each row a dict of its columns."""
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
            if header is not None:
                raise SamplesError(f"{where}: {name} follows the header")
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
        if is_header(fields, COLUMNS):
            raise SamplesError(f"{where}: header {' '.join(COLUMNS)} is given twice")

        row = sample_row(header, fields, where, line)
        row["cycle"] = whole(row["cycle"], f"{where} cycle")
        row["stage"] = whole(row["stage"], f"{where} stage")
        row["time_s"] = number(row["time_s"], f"{where} time_s")
        row["d"] = data_bit(row["d"], where)
        row["right_v"] = number(row["right_v"], f"{where} right_v")
        row["wrong_v"] = number(row["wrong_v"], f"{where} wrong_v")
        rows.append(row)

    for name in VALUES:
        if name not in values:
            raise SamplesError(f"no value for {name}")
    if header is None:
        raise SamplesError(f"no header {' '.join(COLUMNS)}")
    return values, rows


def checked_rows(values, rows):
    """Rows checked for count, order, data and sample instant."""
    period = 1.0 / values["frequency_hz"]
    stated = values["stage_rows"]
    if stated != int(stated) or stated <= 0 or int(stated) % STAGES != 0:
        raise SamplesError(f"stage_rows = {stated:g} is no whole number of cycles of "
                           f"{STAGES} stages")
    if len(rows) != int(stated):
        raise SamplesError(f"stage table has {len(rows)} rows where {int(stated)} are stated")

    first = rows[0]["cycle"]
    for index, row in enumerate(rows):
        cycle = first + index // STAGES
        stage = 1 + index % STAGES
        if (row["cycle"], row["stage"]) != (cycle, stage):
            raise SamplesError(f"stage table: cycle {row['cycle']} stage {row['stage']} "
                               f"stands where cycle {cycle} stage {stage} is due")
        if row["d"] != rows[index - index % STAGES]["d"]:
            raise SamplesError(f"stage table: cycle {row['cycle']} stage {row['stage']} has "
                               f"d = {row['d']} where stage 1 of its cycle has another")
        instant = (row["cycle"] + row["stage"] / 2) * period
        if abs(row["time_s"] - instant) > TIME_TOLERANCE * period:
            raise SamplesError(f"stage table: cycle {row['cycle']} stage {row['stage']} "
                               f"sampled at {row['time_s']:.6g} s, not at {instant:.6g} s")
    return rows


def read_samples(path):
    """The values and checked stage rows of a samples file."""
    lines = read_lines(path)
    try:
        values, rows = parse(lines)
        return values, checked_rows(values, rows)
    except SamplesError as error:
        raise SamplesError(f"{path}: {error}") from None


# ---- Measure ----------------------------------------------------------------

def reads_right(row, vdd):
    return row["right_v"] > vdd / 2 and row["wrong_v"] < vdd / 2


def least(rows):
    """The sample of least right level; ties go to the first in order of cycle and stage."""
    return min(rows, key=lambda row: (row["right_v"], row["cycle"], row["stage"]))


def evaluate(values, rows):
    """All printed lines, as (name, value) pairs."""
    vdd = values["vdd_v"]
    suffix = tag(values["frequency_hz"])

    errors = sum(1 for row in rows if not reads_right(row, vdd))
    lowest = least(rows)
    output = [("chain_ok", 1 if errors == 0 else 0),
              ("chain_errors", errors)]
    for stage in range(1, STAGES + 1):
        own = [row for row in rows if row["stage"] == stage]
        output.append((f"chain_errors_s{stage}",
                       sum(1 for row in own if not reads_right(row, vdd))))
    output += [("chain_level_min_v", lowest["right_v"]),
               ("chain_level_stage", lowest["stage"]),
               ("chain_level_cycle", lowest["cycle"])]
    for stage in range(1, STAGES + 1):
        own = [row for row in rows if row["stage"] == stage]
        output.append((f"chain_level_min_v_s{stage}", least(own)["right_v"]))
    return [(f"{name}_{suffix}", value) for name, value in output]


# ---- Command line -----------------------------------------------------------

def main(argv):
    return post_main(argv, __doc__, "cdcal_chain", SAMPLES_FILE,
                     lambda path: evaluate(*read_samples(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
