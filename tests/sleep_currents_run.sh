#!/usr/bin/env bash
# ======================================================================
# sleep_currents_run.sh
# Device current check on the signoff sleep_leakage tt run
# ======================================================================
# Run after `signoff run signoff/decalsize.toml`. Reads the run folder of
# the sleep_leakage bench at tt, runs ngspice once on its netlist, and
# exits as tests/sleep_currents.py does: 0 within tolerance, 1 outside
# it, 2 for a run that can't be read.
set -euo pipefail

# ---- Run -------------------------------------------------------------
cd "$(dirname "${BASH_SOURCE[0]}")/.."

run_folder=build/signoff/decalsize/spec/sleep_leakage/tt

fail() {
    echo "sleep_currents_run: $1" >&2
    exit 2
}

[[ -d $run_folder ]] || fail "$run_folder: no such folder; run signoff run signoff/decalsize.toml first"

# ---- Comparison ------------------------------------------------------
status=0
python3 tests/sleep_currents.py "$run_folder" || status=$?
exit "$status"
