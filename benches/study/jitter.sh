#!/usr/bin/env bash
# ============================================================================
# jitter.sh   gate falls at a fixed VCTRL, extracted ccbridge
# ============================================================================
# usage: benches/study/jitter.sh [CYCLES]
# Runs the settle decks of the sign-off run with both loop filters held at
# the predicted lock voltage for the whole run, so that any change of the
# gate falls from one cycle to the next comes from the ground or the
# supplies and not from the loop.
set -euo pipefail
cd "$(dirname "$0")/../.."
cycles=${1:-12}
study=build/study/jitter
rm -rf "$study"
mkdir -p "$study"

points() {  # points CORNER VDD KS
    # signoff sim exits non-zero where a row is missed; the decks are all
    # that is taken from it
    signoff sim signoff/txstage.toml settle --corner "$1" --at vdd="$2" --at k="$3" \
        > "$study/sim_$1_$2.txt" || true
    ls -d build/signoff/txstage.sim.settle/spec/settle/*/ > /dev/null
    for run in build/signoff/txstage.sim.settle/spec/settle/*/; do
        local folder=$study/$(basename "$run")
        mkdir -p "$folder"
        cp "$run/cells.spice" "$folder/"
        sed -e "s/^\.param cycles *= *[0-9]*/.param cycles = $cycles/" \
            -e 's/^VHLD HOLD .*/VHLD HOLD 0 {vdd}/' \
            -e '/^\.end$/e cat benches/study/jitter.inc' "$run/run.sp" > "$folder/run.sp"
        grep -q '^VHLD HOLD 0 {vdd}$' "$folder/run.sp"
    done
    cp build/signoff/txstage.sim.settle/spice/.spiceinit "$study/"
}
points tt      3.3 0.05,0.12
points ff_cold 3.3 0.05,0.12
points ss_hot  2.5 0.05,0.12

ls -d "$study"/*/ | xargs -P "$(nproc)" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) ngspice -b run.sp > run.log 2>&1'

printf '%-24s %12s %12s\n' point nt1_spread_ns nt2_spread_ns
for folder in "$study"/*/; do
    value() { grep -E "^$1 = " "$folder/run.log" | tail -1 | awk '{print $3}'; }
    [ -n "$(value spread1_ns)" ] || { echo "jitter: $(basename "$folder") printed no spread" >&2; exit 1; }
    printf '%-24s %12.4f %12.4f\n' "$(basename "$folder")" "$(value spread1_ns)" "$(value spread2_ns)"
done
