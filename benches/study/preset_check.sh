#!/usr/bin/env bash
# ============================================================================
# preset_check.sh   tank preset against 100 cycles from rest, extracted
# ============================================================================
# usage: benches/study/preset_check.sh [K]
set -euo pipefail
cd "$(dirname "$0")/../.."
k=${1:-0.05}
study=build/study/preset_check
rm -rf "$study"
mkdir -p "$study"

# decks of the sign-off run at each corner and supply, run from rest
for corner in tt ss_hot ff_cold; do
    signoff sim signoff/txstage.toml bridge_open --corner $corner \
        --at vdd=2.5,3.3 --at k=$k > "$study/sim_$corner.txt"
    for run in build/signoff/txstage.sim.bridge_open/spec/bridge_open/*/; do
        folder=$study/$(basename "$run")
        mkdir -p "$folder"
        cp "$run/cells.spice" "$folder/"
        sed -e 's/^\.param cycles   = 12/.param cycles   = 100/' \
            -e 's/^\.tran {period\/steps} {cycles\*period} uic/.tran {period\/steps} {cycles*period}/' \
            -e 's/^ *let t1 = (cycles - 5) \* period/let t1 = (cycles - 1) * period/' \
            "$run/run.sp" > "$folder/run.sp"
        grep -q '^\.param cycles   = 100' "$folder/run.sp"
        grep -q '^let t1 = (cycles - 1)' "$folder/run.sp"
        # fundamental of the tank current over the last cycle
        sed -i 's/^ *print vds_on_pct$/print vds_on_pct\
let cosine = i(vl1) * cos(2 * pi * time \/ period)\
let sine   = i(vl1) * sin(2 * pi * time \/ period)\
meas tran fa integ cosine from=t1 to=t2\
meas tran fb integ sine from=t1 to=t2\
let i1_pk  = 2 * sqrt(fa * fa + fb * fb) \/ period\
let i1_re  = 2 * fa \/ period\
let i1_im  = -2 * fb \/ period\
print i1_pk i1_re i1_im/' "$folder/run.sp"
        grep -q '^print i1_pk' "$folder/run.sp"
    done
done
cp build/signoff/txstage.sim.bridge_open/spice/.spiceinit "$study/"

ls -d "$study"/*/ | xargs -P "$(nproc)" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1'

# preset of each point against the run
tclsh benches/study/preset_compare.tcl "$study"
