#!/usr/bin/env bash
# Reset test of the logic in Icarus; prints logic.x_outputs
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/reset_test.XXXXXX")
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -o "$work/reset.vvp" "$root"/rtl/*.sv "$root/tb/reset_tb.sv"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

if ! grep -Eq '^logic\.x_outputs = [0-9]+$' "$work/reset.log"; then
  echo "reset test: no logic.x_outputs line" >&2
  exit 1
fi
