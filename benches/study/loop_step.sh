#!/usr/bin/env bash
# ============================================================================
# loop_step.sh   closed-loop figures against the print step, extracted
# ============================================================================
# usage: benches/study/loop_step.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/../.."
jobs=${1:-$(nproc)}
study=build/study/loop_step
rm -rf "$study"
mkdir -p "$study"

# copy the decks of one bench at one point, one folder a print step
decks() {  # decks BENCH CORNER VDD K STEPS...
    local bench=$1 corner=$2 vdd=$3 k=$4
    shift 4
    signoff sim signoff/txstage.toml "$bench" --corner "$corner" --at vdd="$vdd" --at k="$k" \
        > "$study/sim_${bench}_${corner}_${vdd}_${k}.txt"
    local run=build/signoff/txstage.sim.$bench/spec/$bench/${corner}_k_${k}_vdd_${vdd}
    for count in "$@"; do
        local folder=$study/${bench}_${corner}_${vdd}_${k}_$count
        mkdir -p "$folder"
        cp "$run/cells.spice" "$folder/"
        sed "s/^\.param steps *= *[0-9]*/.param steps = $count/" "$run/run.sp" > "$folder/run.sp"
        grep -q "^\.param steps = $count\$" "$folder/run.sp"
    done
    cp "build/signoff/txstage.sim.$bench/spice/.spiceinit" "$study/"
}
# A start run at T/2000 would take about 60 core-minutes, so the start
# bench is compared with T/1000.
decks settle   tt      3.3 0.12 200 2000
decks loopstep tt      3.3 0.12 200 2000
decks start    tt      3.3 0.12 200 1000

# one ngspice thread a run, the longest first
ls -d "$study"/*/ | sort -t_ -k5,5nr | xargs -P "$jobs" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) /usr/bin/time -f "seconds = %e" ngspice -b run.sp > run.log 2>&1'

printf '%-26s %6s %9s %9s %9s %8s %7s %8s %8s\n' \
    point steps vds_on shoot effic ctrl_ua lock fu_khz seconds
for folder in "$study"/*/; do
    name=$(basename "$folder")
    value() { grep -E "^$1 = " "$folder/run.log" | tail -1 | awk '{print $3}'; }
    printf '%-26s %6s %9s %9s %9s %8s %7s %8s %8s\n' "${name%_*}" "${name##*_}" \
        "$(value vds_on_pct)" "$(value shoot_pct)" "$(value efficiency_pct)" \
        "$(value controller_ua)" "$(value lock_cycles)" "$(value fu_khz)" "$(value seconds)"
done | sort -k1,1 -k2,2nr
