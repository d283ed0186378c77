#!/usr/bin/env bash
# ============================================================================
# cost_loop.sh   seconds per cycle of each closed-loop bench, one at a time
# ============================================================================
# usage: benches/study/cost_loop.sh [CPU]
# Copies the decks of the sign-off run at the point where each bench took
# longest in the run of 2026-12-21 and runs them one at a time, pinned to
# one core, with ngspice's own statistics.
set -euo pipefail
cd "$(dirname "$0")/../.."
cpu=${1:-0}
study=build/study/cost_loop
rm -rf "$study"
mkdir -p "$study"

stats='rusage time trantime traniter tranpoints'
deck() {  # deck BENCH CORNER VDD K
    # signoff sim exits non-zero where a row is missed; the deck is all
    # that is taken from it
    signoff sim signoff/txstage.toml "$1" --corner "$2" --at vdd="$3" --at k="$4" \
        > "$study/sim_$1.txt" || true
    local run=build/signoff/txstage.sim.$1/spec/$1/${2}_k_${4}_vdd_${3}
    local folder=$study/$1_$2_$3_$4
    mkdir -p "$folder"
    cp "$run/cells.spice" "$folder/"
    sed -e "s/^\.endc/$stats\n.endc/" "$run/run.sp" > "$folder/run.sp"
    cp "build/signoff/txstage.sim.$1/spice/.spiceinit" "$study/"
}
deck start    ff_cold 3.3 0.05
deck settle   ff_cold 3.3 0.05
deck loopstep tt      3.3 0.12
deck maxdelay ff_cold 3.3 0.12

printf '%-28s %7s %9s %11s %10s\n' deck cycles seconds timepoints s_per_cycle
for folder in "$study"/*/; do
    name=$(basename "$folder")
    (cd "$folder" && SPICE_USERINIT_DIR=$(cd .. && pwd) taskset -c "$cpu" ngspice -b run.sp > run.log 2>&1) || true
    cycles=$(grep -E '^\.param cycles *=' "$folder/run.sp" | head -1 | awk '{print $4}')
    seconds=$(grep -E '^Transient analysis time' "$folder/run.log" | tail -1 | awk '{print $5}')
    points=$(grep -E '^Transient timepoints' "$folder/run.log" | tail -1 | awk '{print $4}')
    if [ -z "$seconds" ] || [ -z "$points" ] || [ -z "$cycles" ]; then
        echo "cost_loop: $name printed no statistics" >&2
        exit 1
    fi
    printf '%-28s %7s %9.1f %11s %10.2f\n' "$name" "$cycles" "$seconds" "$points" \
        "$(awk -v s="$seconds" -v c="$cycles" 'BEGIN {print s / c}')"
done
