#!/usr/bin/env bash
# Stock OpenROAD flow for the trim register, into the folder given
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
results=$work/results/sky130hd/mustep_trim/base

# Yosys's abc can hang with a long TMPDIR and no terminal.
export TMPDIR=/tmp

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base

for view in 1_2_yosys.v 6_final.odb 6_final.gds 6_final.spef 6_final.v 6_final_power.v; do
    if [ ! -s "$results/$view" ]; then
        echo "flow/run.sh: the flow left no $view in $results" >&2
        exit 1
    fi
done
