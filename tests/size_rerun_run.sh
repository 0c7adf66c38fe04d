#!/usr/bin/env bash
# ======================================================================
# size_rerun_run.sh
# Sizer start row check on the signoff run
# ======================================================================
# Run after `signoff run signoff/decalsize.toml` and `make size-ci`.
# Reads the start row of build/size-ci/size-dcs_cdcal_buf_1.csv and the
# cdcal_hold and sleep_leakage logs and report of the signoff run, and
# exits as tests/size_rerun_check.py does: 0 within tolerance, 1 outside
# it, 2 for input that can't be read.
set -euo pipefail

# ---- Run -------------------------------------------------------------
cd "$(dirname "${BASH_SOURCE[0]}")/.."

csv=build/size-ci/size-dcs_cdcal_buf_1.csv
run_folder=build/signoff/decalsize
inputs=(
    "$run_folder/spec/cdcal_hold/tt/run.log"
    "$run_folder/spec/cdcal_hold/ss/run.log"
    "$run_folder/spec/sleep_leakage/tt/post.log"
    "$run_folder/report.json"
)

fail() {
    echo "size_rerun_run: $1" >&2
    exit 2
}

[[ -f $csv ]]        || fail "$csv: no such file; run make size-ci first"
[[ -d $run_folder ]] || fail "$run_folder: no such folder; run signoff run signoff/decalsize.toml first"
for input in "${inputs[@]}"; do
    [[ -f $input ]] || fail "$input: no such file"
done

# ---- Comparison ------------------------------------------------------
status=0
python3 tests/size_rerun_check.py "$csv" --signoff "$run_folder" || status=$?
exit "$status"
