#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh    calibrator through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"

# The flow writes under the first argument, else under $SIGNOFF_DIR when
# signoff runs it as a bench, else under build/flow.
if [ $# -gt 0 ]; then
  work="$1"
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR/orfs"
else
  work="$root/build/flow"
fi
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME $FLOW_HOME holds no flow Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
command -v klayout >/dev/null || fail "klayout is not on PATH"
python3 -c "import yaml" 2>/dev/null || fail "python3 lacks the yaml module that the flow's scripts import"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Every run starts empty, so neither make nor the report reader can pick up
# a result of an earlier run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# A parallel make above this script (make -j signoff) hands its job server
# down through MAKEFLAGS, and the flow's own targets then race: its
# floorplan SDC was asked for before it was written. The flow's make runs
# serially, and NUM_CORES gives its tools their threads.
start=$SECONDS
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed; its log is $work/flow.log"
fi
echo "run_flow: flow finished in $((SECONDS - start)) s, log $work/flow.log" >&2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 "$root/tools/flow_report.py" "$work/reports/sky130hd/diaxtal_calibrator/base"
