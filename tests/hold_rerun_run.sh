#!/usr/bin/env bash
# ======================================================================
# hold_rerun_run.sh
# Hold bench rerun check on the signoff cdcal_hold tt run
# ======================================================================
# Run after `signoff run signoff/decalsize.toml`. Reads the run's log,
# deck and extracted netlist, reruns the deck in build/hold_rerun/tt, and
# exits as tests/hold_rerun_check.py does: 0 within tolerance, 1 outside
# it, 2 for a run that can't be read or a rerun that fails.
set -euo pipefail

# ---- Run -------------------------------------------------------------
cd "$(dirname "${BASH_SOURCE[0]}")/.."

run_folder=build/signoff/decalsize/spec/cdcal_hold/tt
run_log=$run_folder/run.log
deck=$run_folder/run.sp
netlist=$run_folder/cells.spice
work=build/hold_rerun/tt

fail() {
    echo "hold_rerun_run: $1" >&2
    exit 2
}

[[ -d $run_folder ]] || fail "$run_folder: no such folder; run signoff run signoff/decalsize.toml first"
[[ -f $run_log ]]    || fail "$run_log: no such file"
[[ -f $deck ]]       || fail "$deck: no such file"
[[ -f $netlist ]]    || fail "$netlist: no such file"

# ---- Figures ---------------------------------------------------------
figures=$(mktemp)
trap 'rm -f "$figures"' EXIT

# Exit 2 when no figure line is found, since grep's own status 1 would
# read as a result outside tolerance
grep -E '^[a-z0-9_]+ = ' "$run_log" > "$figures" || fail "$run_log: no figure lines"

# ---- Check -----------------------------------------------------------
status=0
python3 tests/hold_rerun_check.py "$figures" --deck "$deck" --netlist "$netlist" --work "$work" \
    || status=$?
exit "$status"
