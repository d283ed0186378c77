#!/usr/bin/env bash
# ============================================================================
# step_check.sh   bridge_open figures against the print step, extracted
# ============================================================================
# usage: benches/study/step_check.sh [STEPS ...]
set -euo pipefail
cd "$(dirname "$0")/../.."
steps=${*:-2000 1000 500 400 250}
study=build/study/step_check
rm -rf "$study"
mkdir -p "$study"

# decks of the sign-off run at each point, with the extracted bridge
for corner in tt ss_hot ff_cold; do
    signoff sim signoff/txstage.toml bridge_open --corner $corner \
        --at vdd=2.5,3.3 --at k=0.05,0.12 > "$study/sim_$corner.txt"
    for run in build/signoff/txstage.sim.bridge_open/spec/bridge_open/*/; do
        point=$(basename "$run")
        for count in $steps; do
            folder=$study/${point}_$count
            mkdir -p "$folder"
            cp "$run/cells.spice" "$folder/"
            sed "s/^\.param steps *= *[0-9]*/.param steps = $count/" "$run/run.sp" > "$folder/run.sp"
        done
    done
done
cp build/signoff/txstage.sim.bridge_open/spice/.spiceinit "$study/"

# one ngspice thread a run, every core busy
ls -d "$study"/*/ | xargs -P "$(nproc)" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) /usr/bin/time -f "seconds = %e" ngspice -b run.sp > run.log 2>&1'

printf '%-28s %6s %10s %10s %10s %10s %8s\n' point steps efficiency shoot vds_on p_load seconds
for folder in "$study"/*/; do
    name=$(basename "$folder")
    value() { grep -E "^$1 = " "$folder/run.log" | tail -1 | awk '{print $3}'; }
    printf '%-28s %6s %10.4f %10.4f %10.3f %10.2f %8s\n' "${name%_*}" "${name##*_}" \
        "$(value efficiency_pct)" "$(value shoot_pct)" "$(value vds_on_pct)" \
        "$(value p_load_mw)" "$(value seconds)"
done | sort -k1,1 -k2,2nr
