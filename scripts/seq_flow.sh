#!/usr/bin/env bash
# The wake-up sequencer (rtl/bindr_seq.sv) through the stock ORFS flow in
# $FLOW_HOME with the ihp-sg13g2 platform (flow/config.mk), then its worst
# slack at the slow and fast corners (flow/report_timing.tcl) and the
# router's violations, printed as figures by scripts/flow_figures.py.
#
#   scripts/seq_flow.sh [WORK_DIR]
#
# WORK_DIR defaults to $SIGNOFF_DIR/flow under signoff, else build/flow. Any
# step that fails, or a figure that cannot be read, exits non-zero.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -gt 0 ]; then
	work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
	work=$SIGNOFF_DIR/flow
else
	work=$root/build/flow
fi

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad python3; do
	command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "error: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

mkdir -p "$work"
work=$(cd "$work" && pwd)
# the flow's own folders only, so that every run starts from the RTL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

results=$work/results/ihp-sg13g2/bindr_seq/base
logs=$work/logs/ihp-sg13g2/bindr_seq/base

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" BINDR_ROOT="$root" \
	WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
	tail -n 40 "$work/flow.log" >&2
	echo "error: the stock flow failed, log in $work/flow.log" >&2
	exit 1
fi
echo "the stock flow ran in $(( $(date +%s) - start )) s, log in $work/flow.log"

for file in "$results/6_final.odb" "$results/6_final.spef"; do
	test -s "$file" || { echo "error: the flow left no $file" >&2; exit 1; }
done

if ! BINDR_ROOT=$root BINDR_RESULTS=$results openroad -exit -no_init -threads 2 \
	"$root/flow/report_timing.tcl" >"$work/timing.log" 2>&1; then
	tail -n 20 "$work/timing.log" >&2
	echo "error: timing of the routed block failed, log in $work/timing.log" >&2
	exit 1
fi
# OpenROAD can print an error and still exit 0
if grep -q '^\[ERROR' "$work/timing.log"; then
	grep '^\[ERROR' "$work/timing.log" >&2
	exit 1
fi

python3 "$root/scripts/flow_figures.py" "$logs/5_2_route.json" "$work/timing.log"
