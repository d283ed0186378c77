#!/usr/bin/env bash
# ============================================================================
# solver_check.sh   closed-loop figures against step and tolerance, extracted
# ============================================================================
# usage: benches/study/solver_check.sh [JOBS]
# Each deck of the sign-off run is run as the bench sets it (Gear, T/200,
# a charge tolerance of 1e-15 C), with trtol raised to 20, with the
# trapezoidal rule, and as a fine run: T/2000 (T/1000 for the 60 cycles of
# start) and a charge tolerance of 1e-16 C.
set -euo pipefail
cd "$(dirname "$0")/../.."
jobs=${1:-$(nproc)}
study=build/study/solver_check
rm -rf "$study"
mkdir -p "$study"

variant() {  # variant RUN FOLDER SED-SCRIPT
    mkdir -p "$2"
    cp "$1/cells.spice" "$2/"
    sed -e "$3" "$1/run.sp" > "$2/run.sp"
}
decks() {  # decks BENCH CORNER VDD KS FINE-STEPS
    # signoff sim exits non-zero where a row is missed; the decks are all
    # that is taken from it
    signoff sim signoff/txstage.toml "$1" --corner "$2" --at vdd="$3" --at k="$4" \
        > "$study/sim_$1_$2_$3.txt" || true
    ls -d build/signoff/txstage.sim.$1/spec/$1/*/ > /dev/null
    for run in build/signoff/txstage.sim.$1/spec/$1/*/; do
        local point=$1_$(basename "$run")
        variant "$run" "$study/${point}_bench" ''
        variant "$run" "$study/${point}_trtol" 's/^\.options rshunt=1e12 method=gear chgtol=1e-15$/& trtol=20/'
        variant "$run" "$study/${point}_trap" 's/ method=gear chgtol=1e-15$/ chgtol=1e-15/'
        variant "$run" "$study/${point}_fine" \
            "s/^\.param steps *= *[0-9]*/.param steps = $5/; s/ chgtol=1e-15\$/ chgtol=1e-16/"
        grep -q 'trtol=20' "$study/${point}_trtol/run.sp"
        ! grep -q 'method=gear' "$study/${point}_trap/run.sp"
        grep -q 'chgtol=1e-16' "$study/${point}_fine/run.sp"
    done
    cp "build/signoff/txstage.sim.$1/spice/.spiceinit" "$study/"
}
decks settle   tt      3.3 0.12 2000
decks settle   ss_hot  2.5 0.05 2000
decks settle   ff_cold 3.3 0.3  2000
decks settle   ff_cold 2.5 0.12 2000
decks loopstep tt      3.3 0.12 2000
decks start    tt      3.3 0.12 1000
decks start    ss_hot  3.3 0.05 1000

# one ngspice thread a run, the fine runs first
{ ls -d "$study"/*_fine/; ls -d "$study"/*/ | grep -v '_fine/$'; } | xargs -P "$jobs" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) /usr/bin/time -f "seconds = %e" ngspice -b run.sp > run.log 2>&1'

printf '%-34s %-6s %9s %9s %9s %8s %6s %8s %8s\n' \
    point run vds_on shoot effic ctrl_ua lock fu_khz seconds
for folder in "$study"/*/; do
    name=$(basename "$folder")
    value() { grep -E "^$1 = " "$folder/run.log" | tail -1 | awk '{print $3}'; }
    printf '%-34s %-6s %9s %9s %9s %8s %6s %8s %8s\n' "${name%_*}" "${name##*_}" \
        "$(value vds_on_pct)" "$(value shoot_pct)" "$(value efficiency_pct)" \
        "$(value controller_ua)" "$(value lock_cycles)" "$(value fu_khz)" "$(value seconds)"
done | sort -k1,1 -k2,2
