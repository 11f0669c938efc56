#!/usr/bin/env bash
# Lint and synthesis check of the logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# abc fails under some TMPDIR settings, so its scratch files go to /tmp
export TMPDIR=/tmp

sources=("$root"/rtl/*.sv)

verilator --lint-only -Wall --top-module sl_logic "${sources[@]}"
yosys -q -p "read_slang ${sources[*]} --top sl_logic; synth -top sl_logic; check -assert"
echo "lint and synthesis of sl_logic passed"
