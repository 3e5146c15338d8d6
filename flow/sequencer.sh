#!/bin/sh
# usage: flow/sequencer.sh, from the project's root
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/sequencer_flow}" && cd "${SIGNOFF_DIR:-$root/build/sequencer_flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys klayout make; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# the stock flow is incremental, so a run starts from nothing
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

export KIMBP_ROOT="$root"
flow() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}
if ! flow synth floorplan place cts route finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the stock flow failed; its log is $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# The kit's deck runs twice on the GDS. Its global density rules hold for a whole chip with its fill, which a
# block of 95 um in an analog macro cannot show, so they are counted apart from the figure.
drc() {
    klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
        -rd report_file="$work/drc_$1.lyrdb" -rd densityRules="$2" > "$work/drc_$1.log" 2>&1 \
        || { cat "$work/drc_$1.log" >&2; exit 1; }
    grep -q '</report-database>' "$work/drc_$1.lyrdb" || { echo "unfinished DRC report $work/drc_$1.lyrdb" >&2; exit 1; }
    grep -c '<item>' "$work/drc_$1.lyrdb" || true
}
rules=$(drc rules false)
all=$(drc all true)

# detailed routing's last count and the antenna check after it
routing=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna=$(sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
for count in "$routing" "$antenna" "$rules" "$all"; do
    case "$count" in
        ''|*[!0-9]*) echo "unread violation count in the flow's reports" >&2; exit 1 ;;
    esac
done
# figures are printed only once every report is read
figures="route_violations = $routing
antenna_violations = $antenna
drc_violations = $rules
density_violations = $((all - rules))
violations = $((routing + antenna + rules))"

for corner in slow fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! LIBERTY="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty" RESULTS="$results" \
            SEQUENCER_SDC="$root/flow/sequencer.sdc" \
            openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1; then
        cat "$work/slack_$corner.log" >&2
        exit 1
    fi
    setup=$(sed -n 's/^worst slack max \(-*[0-9.]*\)$/\1/p' "$work/slack_$corner.log")
    hold=$(sed -n 's/^worst slack min \(-*[0-9.]*\)$/\1/p' "$work/slack_$corner.log")
    if [ -z "$setup" ] || [ -z "$hold" ] || grep -q -E '^\[(ERROR|WARNING STA-)' "$work/slack_$corner.log"; then
        echo "unread or unclean slack report at the $corner corner: $work/slack_$corner.log" >&2
        exit 1
    fi
    worst=$(awk -v setup="$setup" -v hold="$hold" 'BEGIN { print (setup < hold ? setup : hold) }')
    figures="$figures
setup_slack_${corner}_ns = $setup
hold_slack_${corner}_ns = $hold
slack_${corner}_ns = $worst"
done
echo "$figures"
