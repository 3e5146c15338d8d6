#!/bin/sh
# usage: tests/sequencer/bench.sh, from the project's root
# Both views run before any figure is printed, so that a view that can't run leaves no figure.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-$here/../../build/sequencer}
failures=0
unknown=0
summary=
for view in rtl gate; do
    mkdir -p "$work/$view"
    if ! SIGNOFF_DIR="$work/$view" "$here/run.sh" "$view" > "$work/$view/bench.log"; then
        echo "the $view view did not run" >&2
        exit 1
    fi
    view_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$view/bench.log")
    view_unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/$view/bench.log")
    if [ -z "$view_failures" ] || [ -z "$view_unknown" ]; then
        echo "no figures in $work/$view/bench.log" >&2
        exit 1
    fi
    grep '^FAIL' "$work/$view/bench.log" | head -n 20 >&2 || true
    failures=$((failures + view_failures))
    unknown=$((unknown + view_unknown))
    summary="$summary$view: $view_failures failed checks, $view_unknown unknown outputs
"
done
printf '%s' "$summary"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
