#!/usr/bin/env bash
# ============================================================================
# cost_loop.sh   seconds per cycle of each closed-loop bench, alone
# ============================================================================
# usage: benches/study/cost_loop.sh [CPU [REFERENCE]]
# Takes, for start, settle and loopstep, the deck of the last sign-off run
# that took longest there (from its deck's writing to its log's last
# line), and runs it again alone, pinned to one core, with ngspice's own
# statistics. The figures of the rerun must equal the run's, so that the
# deck is the one that was signed off. REFERENCE, the seconds per cycle of
# the budget's reference deck on the same host, adds the cost in reference
# cycles per simulated cycle.
set -euo pipefail
cd "$(dirname "$0")/../.."
cpu=${1:-0}
reference=${2:-}
if [ -n "$reference" ] && ! awk -v r="$reference" 'BEGIN {exit !(r + 0 > 0 && r == r + 0)}'; then
    echo "cost_loop: the reference time $reference is not a positive number" >&2
    exit 1
fi
spec=build/signoff/txstage/spec
study=build/study/cost_loop
rm -rf "$study"
mkdir -p "$study"
cp build/signoff/txstage/spice/.spiceinit "$study/"

seconds() {  # seconds LOG
    awk '/^Transient analysis time/ {value = $5} END {print value}' "$1"
}

printf '%-10s %-24s %7s %9s %11s %10s %12s\n' bench point cycles seconds timepoints s_per_cycle ref_per_cycle
for bench in start settle loopstep; do
    costliest=""
    most=0
    for run in "$spec/$bench"/*/; do
        if [ ! -f "$run/run.sp" ] || [ ! -f "$run/run.log" ]; then
            echo "cost_loop: $run holds no deck and log" >&2
            exit 1
        fi
        took=$(( $(stat -c %Y "$run/run.log") - $(stat -c %Y "$run/run.sp") ))
        if awk -v a="$took" -v b="$most" 'BEGIN {exit !(a > b)}'; then
            most=$took
            costliest=$run
        fi
    done
    point=$(basename "$costliest")
    folder=$study/${bench}_$point
    mkdir -p "$folder"
    cp "$costliest/cells.spice" "$folder/"
    sed -e 's/^\.endc/rusage time trantime tranpoints\n.endc/' "$costliest/run.sp" > "$folder/run.sp"
    (cd "$folder" && SPICE_USERINIT_DIR=$(cd .. && pwd) taskset -c "$cpu" ngspice -b run.sp > run.log 2>&1) || true
    cycles=$(awk '/^\.param cycles *=/ {print $4; exit}' "$folder/run.sp")
    took=$(seconds "$folder/run.log")
    points=$(awk '/^Transient timepoints/ {value = $4} END {print value}' "$folder/run.log")
    if [ -z "$took" ] || [ -z "$points" ] || [ -z "$cycles" ]; then
        echo "cost_loop: $bench at $point printed no statistics" >&2
        exit 1
    fi
    figures() {  # figures LOG: every printed figure of the bench, in order
        grep -E '^[a-z_]+ = [-+0-9.e]+$' "$1" | sort
    }
    if [ "$(figures "$costliest/run.log")" != "$(figures "$folder/run.log")" ]; then
        echo "cost_loop: $bench at $point printed other figures than in the sign-off run" >&2
        exit 1
    fi
    per_cycle=$(awk -v s="$took" -v c="$cycles" 'BEGIN {print s / c}')
    in_reference=-
    if [ -n "$reference" ]; then
        in_reference=$(awk -v p="$per_cycle" -v r="$reference" 'BEGIN {printf "%.2f", p / r}')
    fi
    printf '%-10s %-24s %7s %9.1f %11s %10.2f %12s\n' "$bench" "$point" "$cycles" "$took" "$points" \
        "$per_cycle" "$in_reference"
done
