#!/usr/bin/env bash
# ============================================================================
# maxdelay_step.sh   maxdelay duty against the print step, extracted
# ============================================================================
# usage: benches/study/maxdelay_step.sh [STEPS ...]
set -euo pipefail
cd "$(dirname "$0")/../.."
steps=${*:-2000 1000 400 200}
study=build/study/maxdelay_step
rm -rf "$study"
mkdir -p "$study"

# decks of the sign-off run, with the extracted ccbridge
for point in "tt 3.3" "ss_hot 2.5" "ff_cold 2.5" "ff_cold 3.3"; do
    set -- $point
    signoff sim signoff/txstage.toml maxdelay --corner "$1" --at vdd="$2" --at k=0.12 \
        > "$study/sim_$1_$2.txt"
    for run in build/signoff/txstage.sim.maxdelay/spec/maxdelay/*/; do
        name=$(basename "$run")
        for count in $steps; do
            folder=$study/${name}_$count
            mkdir -p "$folder"
            cp "$run/cells.spice" "$folder/"
            sed "s/^\.param steps *= *[0-9]*/.param steps = $count/" "$run/run.sp" > "$folder/run.sp"
        done
    done
done
cp build/signoff/txstage.sim.maxdelay/spice/.spiceinit "$study/"

# one ngspice thread a run, every core busy
ls -d "$study"/*/ | xargs -P "$(nproc)" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) /usr/bin/time -f "seconds = %e" ngspice -b run.sp > run.log 2>&1'

printf '%-24s %6s %9s %8s\n' point steps duty seconds
for folder in "$study"/*/; do
    name=$(basename "$folder")
    value() { grep -E "^$1 = " "$folder/run.log" | tail -1 | awk '{print $3}'; }
    printf '%-24s %6s %9.5f %8s\n' "${name%_*}" "${name##*_}" "$(value duty)" "$(value seconds)"
done | sort -k1,1 -k2,2nr
