#!/usr/bin/env bash
# ============================================================================
# cost_check.sh   seconds per cycle of the extracted ccbridge, Gear and trap
# ============================================================================
# usage: benches/study/cost_check.sh [ROUNDS]
# Copies the maxdelay deck at tt, 3.3 V, k = 0.12 and the bridge_open deck
# at the same point from signoff sim, and runs them one at a time in
# interleaved rounds: the bridge_open deck as the reference of section 1 of
# doc/budget.md, and maxdelay for 6 and 12 cycles with Gear (as the bench
# runs) and with the default trapezoidal rule. Prints ngspice's transient
# analysis time of each run.
set -euo pipefail
cd "$(dirname "$0")/../.."
rounds=${1:-2}
study=build/study/cost_check
rm -rf "$study"
mkdir -p "$study"

signoff sim signoff/txstage.toml maxdelay --corner tt --at vdd=3.3 --at k=0.12 \
    > "$study/sim_maxdelay.txt"
signoff sim signoff/txstage.toml bridge_open --corner tt --at vdd=3.3 --at k=0.12 \
    > "$study/sim_bridge_open.txt"
maxdelay=build/signoff/txstage.sim.maxdelay/spec/maxdelay/tt_k_0.12_vdd_3.3
open=build/signoff/txstage.sim.bridge_open/spec/bridge_open/tt_k_0.12_vdd_3.3
cp build/signoff/txstage.sim.maxdelay/spice/.spiceinit "$study/"

stats='rusage time trantime traniter tranpoints'
deck() {  # deck FOLDER SOURCE SED-SCRIPT
    mkdir -p "$study/$1"
    cp "$2/cells.spice" "$study/$1/"
    sed -e "$3" -e "s/^\.endc/$stats\n.endc/" "$2/run.sp" > "$study/$1/run.sp"
}
deck reference "$open" ''
deck gear_6 "$maxdelay" ''
deck gear_12 "$maxdelay" 's/^\.param cycles = 6/.param cycles = 12/'
deck trap_6 "$maxdelay" 's/ method=gear//'
deck trap_12 "$maxdelay" 's/ method=gear//; s/^\.param cycles = 6/.param cycles = 12/'
grep -q 'method=gear' "$study/gear_6/run.sp"
! grep -q 'method=gear' "$study/trap_6/run.sp"
grep -q '^\.param cycles = 12' "$study/gear_12/run.sp"

printf '%-6s %-10s %8s %10s\n' round deck seconds timepoints
for round in $(seq 1 "$rounds"); do
    for name in reference gear_6 trap_6 gear_12 trap_12; do
        folder=$study/$name
        (cd "$folder" && SPICE_USERINIT_DIR=$(cd .. && pwd) ngspice -b run.sp > "run_$round.log" 2>&1)
        seconds=$(grep -E '^Transient analysis time' "$folder/run_$round.log" | awk '{print $5}')
        points=$(grep -E '^Transient timepoints' "$folder/run_$round.log" | awk '{print $4}')
        if [ -z "$seconds" ] || [ -z "$points" ]; then
            echo "cost_check: $name round $round printed no statistics" >&2
            exit 1
        fi
        printf '%-6s %-10s %8.1f %10s\n' "$round" "$name" "$seconds" "$points"
    done
done
