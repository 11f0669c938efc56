#!/usr/bin/env bash
# Reset test of the logic in Icarus; prints logic.x_outputs and fails unless it is 0
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/reset_test.XXXXXX")
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -o "$work/reset.vvp" "$root"/rtl/*.sv "$root/tb/reset_tb.sv"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

unknown=$(sed -n 's/^logic\.x_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.log" | tail -n 1)
if [ -z "$unknown" ]; then
  echo "reset test: no logic.x_outputs line" >&2
  exit 1
fi
if [ "$unknown" -ne 0 ]; then
  echo "reset test: $unknown outputs unknown after reset" >&2
  exit 1
fi
