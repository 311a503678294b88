#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
  echo "usage: flow/run.sh WORK [ACTIVITY]" >&2
  exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
# Two routing threads on any machine, so the bench's time does not depend on its core count
threads=2
: "${FLOW_HOME:?FLOW_HOME is not set}"

# A placement that the layers can't carry stops in global routing, which exits with 3, and a
# flow that stops before global routing exits with 4.
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  NUM_CORES="$threads" finish > "$work/flow.log" 2>&1 || {
  grep -q "ERROR GRT-0116" "$work/flow.log" && exit 3
  ls "$work"/logs/asap7/orx8/base/5_1_grt*.log > /dev/null 2>&1 || exit 4
  tail -n 30 "$work/flow.log" >&2
  exit 1
}

# TIMING AND POWER
libraries() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "print-$1" |
    sed -n "s/^$1: //p"
}

check() {
  local log=$1 script=$2 list=$3
  shift 3
  env "$@" ORX8_RESULTS="$work/results/asap7/orx8/base" ORX8_FLOW="$here" \
    ORX8_LIBS="$(libraries "$list")" \
    openroad -no_init -exit "$here/$script" > "$work/$log" 2>&1 || {
    tail -n 30 "$work/$log" >&2
    exit 1
  }
}

check sta_slow.log sta.tcl SLOW_LIB_FILES ORX8_CORNER=slow
check sta_fast.log sta.tcl FAST_LIB_FILES ORX8_CORNER=fast
check power_typical.log power.tcl TC_NLDM_LIB_FILES
if [ $# -eq 2 ]; then
  check power_activity.log power.tcl TC_NLDM_LIB_FILES ORX8_ACTIVITY="$(cd "$(dirname "$2")" && pwd)/$(basename "$2")"
fi
