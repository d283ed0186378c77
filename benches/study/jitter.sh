#!/usr/bin/env bash
# ============================================================================
# jitter.sh   gate falls at a fixed VCTRL, extracted ccbridge
# ============================================================================
# usage: [CORES="2 3 4"] benches/study/jitter.sh [CYCLES]
# Runs settle decks of the last sign-off run with both loop filters held at
# the predicted lock voltage for the whole run, so that any change of the
# gate falls from one cycle to the next comes from the ground or the
# supplies and not from the loop.
set -euo pipefail
cd "$(dirname "$0")/../.."
cycles=${1:-12}
spec=build/signoff/txstage/spec/settle
study=build/study/jitter
rm -rf "$study"
mkdir -p "$study"
cp build/signoff/txstage/spice/.spiceinit "$study/"

for point in tt_k_0.05_vdd_3.3 tt_k_0.12_vdd_3.3 ff_cold_k_0.05_vdd_3.3 ff_cold_k_0.12_vdd_3.3 \
        ss_hot_k_0.05_vdd_2.5 ss_hot_k_0.12_vdd_2.5; do
    folder=$study/$point
    mkdir -p "$folder"
    cp "$spec/$point/cells.spice" "$folder/"
    sed -e "s/^\.param cycles *= *[0-9]*/.param cycles = $cycles/" \
        -e 's/^VHLD HOLD .*/VHLD HOLD 0 {vdd}/' \
        -e '/^\.end$/e cat benches/study/jitter.inc' "$spec/$point/run.sp" > "$folder/run.sp"
    grep -q '^VHLD HOLD 0 {vdd}$' "$folder/run.sp"
done

cores=${CORES:-$(seq -s ' ' 0 $(($(nproc) - 1)))}
ls -d "$study"/*/ | xargs -P "$(wc -w <<< "$cores")" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) taskset -c "$1" ngspice -b run.sp > run.log 2>&1' \
    sh "${cores// /,}"

printf '%-24s %12s %12s\n' point nt1_spread_ns nt2_spread_ns
for folder in "$study"/*/; do
    value() { grep -E "^$1 = " "$folder/run.log" | tail -1 | awk '{print $3}'; }
    [ -n "$(value spread1_ns)" ] || { echo "jitter: $(basename "$folder") printed no spread" >&2; exit 1; }
    printf '%-24s %12.4f %12.4f\n' "$(basename "$folder")" "$(value spread1_ns)" "$(value spread2_ns)"
done
