#!/usr/bin/env bash
# ======================================================================
# build_copy.sh
# Builds the layout tests inside a fault copy
# ======================================================================
# The copy's build/cmake cache names the original tree by absolute path,
# so a fresh build folder is configured here with relative paths only.
set -euo pipefail
cmake -S . -B build/fault -DPython3_EXECUTABLE="$(pwd)/build/venv/bin/python" > build/fault.configure.txt
cmake --build build/fault --parallel 2 --target test_layout > build/fault.build.txt
