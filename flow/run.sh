#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  logic through the stock OpenROAD flow
# ------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------
# Tools and folders
# ------------------------------------------------------------------
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"

# an unset or read-only HOME moves into the work folder
if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then
    export HOME=$work/home
    mkdir -p "$HOME"
fi

# revision of the run, for the layout plot's caption
git -C "$root" describe --always --dirty --abbrev=12 > "$work/revision.txt" 2>/dev/null \
    || rm -f "$work/revision.txt"

cores=${NUM_CORES:-2}
design=$orfs/logs/asap7/mdll_logic/base
reports=$orfs/reports/asap7/mdll_logic/base

flow_make() {
    (cd "$orfs" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES="$cores" "$@")
}

# ------------------------------------------------------------------
# Flow to the final report
# ------------------------------------------------------------------
# The GDS stream-out is left out, because no figure reads it.
flow_make "$design/6_report.log" > "$work/flow.log" 2>&1 \
    || { tail -n 20 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

# ------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------
flow_make run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack > "$work/slack.log" 2>&1 \
    || { tail -n 20 "$work/slack.log" >&2; fail "timing the routed logic failed, see $work/slack.log"; }

times > "$work/times.txt"

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
python3 flow/figures.py \
    --slack  "$reports/6_corner_slack.rpt" \
    --route  "$design/5_2_route.json" \
    --drc    "$reports/5_route_drc.rpt" \
    --design "$design/6_report.json" \
    --times  "$work/times.txt"
