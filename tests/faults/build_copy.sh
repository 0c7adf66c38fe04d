#!/usr/bin/env bash
# ======================================================================
# build_copy.sh
# Builds one test program inside a fault copy
# ======================================================================
# The copy's build/cmake cache names the original tree by absolute path,
# so a fresh build folder is configured here with relative paths only.
# The first argument names the program, test_layout by default.
set -euo pipefail
target="${1:-test_layout}"
cmake -S . -B build/fault -DPython3_EXECUTABLE="$(pwd)/build/venv/bin/python" > build/fault.configure.txt
cmake --build build/fault --parallel 2 --target "$target" > build/fault.build.txt
