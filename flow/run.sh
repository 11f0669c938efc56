#!/usr/bin/env bash
# The logic through the kit's stock OpenROAD flow, from synthesis to the final report
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# abc hangs on a long TMPDIR
export TMPDIR=/tmp

# fresh work folder, so no stale result passes
rm -rf "$work"
mkdir -p "$work/rtl"
cp "$root"/rtl/*.sv "$work/rtl/"
cp "$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/flow/post_cts.tcl "$root"/flow/final_report.tcl "$work/"

# The flow's LVS step fails as installed, so the run ends at the final report.
# Two threads, because one thread saves only a little CPU time and on a loaded machine took 21 of
# the bench's 25 minutes.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

python3 "$root/flow/report.py" "$work"
