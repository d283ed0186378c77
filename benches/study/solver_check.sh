#!/usr/bin/env bash
# ============================================================================
# solver_check.sh   closed-loop figures against step and tolerance, extracted
# ============================================================================
# usage: [CORES="2 3 4"] benches/study/solver_check.sh
# Decks of the last sign-off run, each run as the bench sets it (Gear, T/200,
# the default charge tolerance but in start at ff_cold, 3.3 V), with trtol raised
# to 20, with the trapezoidal rule, and as a fine run: T/2000 (T/1000 for
# the 60 cycles of start) and a charge tolerance of 1e-16 C.
set -euo pipefail
cd "$(dirname "$0")/../.."
spec=build/signoff/txstage/spec
study=build/study/solver_check
rm -rf "$study"
mkdir -p "$study"
cp build/signoff/txstage/spice/.spiceinit "$study/"

variant() {  # variant RUN FOLDER SED-SCRIPT
    mkdir -p "$2"
    cp "$1/cells.spice" "$2/"
    sed -e "$3" "$1/run.sp" > "$2/run.sp"
}
decks() {  # decks BENCH POINT FINE-STEPS
    local run=$spec/$1/$2 point=$1_$2
    local options='^\.options rshunt=1e12 method=gear$'
    grep -q "$options" "$run/run.sp"
    variant "$run" "$study/${point}_bench" ''
    variant "$run" "$study/${point}_trtol" "s/$options/& trtol=20/"
    variant "$run" "$study/${point}_trap" 's/^\(\.options rshunt=1e12\) method=gear$/\1/'
    variant "$run" "$study/${point}_fine" \
        "s/^\.param steps *= *[0-9]*/.param steps = $3/; s/$options/& chgtol=1e-16/"
    grep -q 'trtol=20' "$study/${point}_trtol/run.sp"
    if grep -q 'method=gear' "$study/${point}_trap/run.sp"; then
        echo "solver_check: the trapezoidal variant of $point kept Gear" >&2
        exit 1
    fi
    grep -q 'chgtol=1e-16' "$study/${point}_fine/run.sp"
}
decks settle   tt_k_0.12_vdd_3.3     2000
decks settle   ss_hot_k_0.05_vdd_2.5 2000
decks settle   ff_cold_k_0.3_vdd_3.3 2000
decks loopstep tt_k_0.12_vdd_3.3     2000
decks start    tt_k_0.12_vdd_3.3     1000

# one ngspice thread a run, the fine runs first, on the cores given or on all
cores=${CORES:-$(seq -s ' ' 0 $(($(nproc) - 1)))}
{ ls -d "$study"/*_fine/; ls -d "$study"/*/ | grep -v '_fine/$'; } | \
    xargs -P "$(wc -w <<< "$cores")" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) taskset -c "$1" /usr/bin/time -f "seconds = %e" \
        ngspice -b run.sp > run.log 2>&1' sh "${cores// /,}"

printf '%-30s %-6s %9s %9s %9s %8s %5s %8s %8s\n' \
    point run vds_on shoot effic ctrl_ua lock fu_khz seconds
for folder in "$study"/*/; do
    name=$(basename "$folder")
    value() {  # value NAME FORMAT: the last printed value, or - where none
        grep -E "^$1 = " "$folder/run.log" | tail -1 | awk -v f="$2" '{printf f, $3} END {if (!NR) printf "-"}'
    }
    stop=""
    if grep -qi 'timestep too small' "$folder/run.log"; then
        stop=" stopped"
    fi
    printf '%-30s %-6s %9s %9s %9s %8s %5s %8s %8s%s\n' "${name%_*}" "${name##*_}" \
        "$(value vds_on_pct %.2f)" "$(value shoot_pct %.4f)" "$(value efficiency_pct %.3f)" \
        "$(value controller_ua %.1f)" "$(value lock_cycles %.0f)" "$(value fu_khz %.0f)" \
        "$(value seconds %.0f)" "$stop"
done | sort -k1,1 -k2,2
