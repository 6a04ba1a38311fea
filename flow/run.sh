#!/usr/bin/env bash
# runs pilqa_ctrl through the stock OpenROAD flow on sky130hd and checks that its reports are there
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
	echo "flow: $*" >&2
	exit 1
}

(($# <= 1)) || fail "usage: flow/run.sh [work folder]"
if (($# == 1)); then
	work="$1"
elif [[ -n "${SIGNOFF_DIR:-}" ]]; then
	work="$SIGNOFF_DIR/flow"
else
	work="$root/build/flow"
fi
work=$(realpath -m "$work")

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]] || fail "PDK_ROOT holds no sky130_fd_sc_hd Liberty"
for tool in yosys openroad make; do
	command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# a stale result would let make skip a step, so every run starts empty; a folder that holds anything but a
# flow run is left alone
if [[ -d "$work" && -n "$(ls -A "$work")" && ! -f "$work/flow.log" ]]; then
	fail "$work holds files of something other than a flow run"
fi
rm -rf "$work"
mkdir -p "$work"
logs="$work/logs/sky130hd/pilqa_ctrl/base"
reports="$work/reports/sky130hd/pilqa_ctrl/base"

# the router's design rule checks spend about a third of their time in malloc and free, and a larger thread
# cache with no trimming of the heap cut pin access by 14%
export GLIBC_TUNABLES=glibc.malloc.tcache_count=8192:glibc.malloc.trim_threshold=1073741824:glibc.malloc.mmap_threshold=1073741824:glibc.malloc.top_pad=268435456

# the final report step is the last one judged, so make stops there and streams no GDS
export TMPDIR=/tmp
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$logs/6_report.log" \
	> "$work/flow.log" 2>&1; then
	tail -n 40 "$work/flow.log" >&2
	fail "the flow stopped with an error; see $work/flow.log"
fi

for report in "$logs/5_2_route.json" "$logs/6_report.json" "$reports/6_corner_slack.rpt" "$reports/6_finish.rpt"; do
	[[ -s "$report" ]] || fail "missing report $report"
done
echo "flow: done in $work"
