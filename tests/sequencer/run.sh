#!/bin/sh
# usage: tests/sequencer/run.sh [rtl|gate] [design file in place of the view's own]
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$work"

case "${1:-rtl}" in
    rtl) design=$root/rtl/sequencer.sv ;;
    gate) design=$root/build/sequencer/sequencer.v ;;
    *) echo "unknown view $1" >&2; exit 2 ;;
esac
design=${2:-$design}
[ -f "$design" ] || { echo "missing design: $design" >&2; exit 1; }
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Icarus prints a "sorry" for each edge-sensitive ifnone path in the kit's cell
# models and then ignores the path, so its messages go to a log.
if ! iverilog -g2012 -o "$work/sequencer_tb.vvp" "$root/tests/sequencer/sequencer_tb.sv" "$design" \
        "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/iverilog.log"; then
    cat "$work/iverilog.log" >&2
    exit 1
fi
vvp -n "$work/sequencer_tb.vvp"
