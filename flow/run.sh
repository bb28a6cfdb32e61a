#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=$(realpath -m "${1:-build/flow/orfs}")
log=$work/flow.log
flow=(make --no-print-directory -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile"
      DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# yosys-abc hangs under a long TMPDIR when TERM is unset or dumb
export TMPDIR=/tmp

stages() {
    "${flow[@]}" finish >> "$log" 2>&1 || return 1
    # density rules are judged on the chip, after its fill
    "${flow[@]}" KLAYOUT_CMD="klayout -rd densityRules=false" drc >> "$log" 2>&1
}

rm -rf "$work"
mkdir -p "$work"
TIMEFORMAT='%3U %3S %3R'
if ! { time stages; } 2> "$work/time.txt"; then
    tail -30 "$log" >&2
    echo "flow failed, log in $log" >&2
    exit 1
fi

read -r user sys wall < "$work/time.txt"
awk -v user="$user" -v sys="$sys" -v wall="$wall" \
    'BEGIN { printf "flow_cpu_s = %.1f\nflow_wall_s = %.1f\n", user + sys, wall }'
