#!/usr/bin/env bash
# ============================================================================
# cold_tolerance.sh   ff_cold closed loop at the default charge tolerance
# ============================================================================
# usage: [CORES="1 2 3"] benches/study/cold_tolerance.sh
# Reruns the ff_cold points of settle and start from the last sign-off run,
# or from one signoff sim of both benches where there is none, with any
# charge tolerance option taken out of the deck, each run pinned to a core
# of its own. A run stopped on a timestep too small prints its time and
# node. The extraction column is a hash of the extracted netlist without its
# comment lines, since Magic orders the wiring nodes anew in each extraction
# and ngspice's steps follow that order.
set -euo pipefail
cd "$(dirname "$0")/../.."
study=build/study/cold_tolerance
rm -rf "$study"
mkdir -p "$study"
points="settle/ff_cold_k_0.05_vdd_2.5 settle/ff_cold_k_0.09_vdd_2.5
        settle/ff_cold_k_0.12_vdd_2.5 settle/ff_cold_k_0.3_vdd_2.5
        settle/ff_cold_k_0.05_vdd_3.3 settle/ff_cold_k_0.09_vdd_3.3
        settle/ff_cold_k_0.12_vdd_3.3 settle/ff_cold_k_0.3_vdd_3.3
        start/ff_cold_k_0.05_vdd_2.5  start/ff_cold_k_0.05_vdd_3.3
        start/ff_cold_k_0.12_vdd_3.3  start/ff_cold_k_0.3_vdd_3.3"
read -r -a cores <<< "${CORES:-$(seq -s ' ' 0 $(($(nproc) - 1)))}"

# decks, both benches from one extraction
spec=build/signoff/txstage/spec
init=build/signoff/txstage/spice/.spiceinit
for point in $points; do
    if [ ! -f "$spec/$point/run.sp" ]; then
        # signoff sim exits non-zero where a row is missed; the decks are all
        # that is taken from it
        taskset -c "$(tr ' ' , <<< "${cores[*]}")" signoff sim -j "${#cores[@]}" --out "$study/sim" \
            signoff/txstage.toml settle start --corner ff_cold --at vdd=2.5,3.3 \
            --at k=0.05,0.09,0.12,0.3 > "$study/sim.txt" || true
        spec=$study/sim/spec
        init=$study/sim/spice/.spiceinit
        break
    fi
done
cp "$init" "$study/"
for point in $points; do
    folder=$study/${point/\//_}
    mkdir -p "$folder"
    cp "$spec/$point/cells.spice" "$folder/"
    awk '/^if \$temp < 0$/ { clause = 1; next }
         clause && /^ *option chgtol=/ { next }
         clause && /^end$/ { clause = 0; next }
         /^ *option chgtol=/ { next }
         { print }' "$spec/$point/run.sp" > "$folder/run.sp"
    if grep -qi 'chgtol' "$folder/run.sp"; then
        echo "cold_tolerance: a charge tolerance is left in $point" >&2
        exit 1
    fi
done

# one run a core
fifo=$study/cores
mkfifo "$fifo"
exec 3<> "$fifo"
rm "$fifo"
printf '%s\n' "${cores[@]}" >&3
for point in $points; do
    read -r core <&3
    (
        cd "$study/${point/\//_}"
        SPICE_USERINIT_DIR=$(cd .. && pwd) taskset -c "$core" /usr/bin/time -f "cpu_seconds = %U %S" \
            ngspice -b run.sp > run.log 2>&1 || true
        echo "$core" >&3
    ) &
done
wait

printf '%-26s %-6s %-12s %8s %8s %8s %5s %8s  %s\n' \
    point bench extraction vds_on effic shoot lock seconds outcome
for point in $points; do
    folder=$study/${point/\//_}
    log=$folder/run.log
    value() {  # value NAME FORMAT: the last printed value, or - where none
        grep -E "^$1 = " "$log" | tail -1 | awk -v f="$2" '{printf f, $3} END {if (!NR) printf "-"}'
    }
    outcome=ran
    if grep -qi 'timestep too small' "$log"; then
        outcome="stopped at $(grep -i -m1 'timestep too small' "$log" | sed 's/.*time = *\([^,]*\),.*/\1/') s,"
        outcome="$outcome $(grep -i -m1 'trouble with node' "$log" | sed 's/.*node *//; s/"//g')"
    elif ! grep -q '^vds_on_pct = ' "$log"; then
        outcome="no figures"
    fi
    printf '%-26s %-6s %-12s %8s %8s %8s %5s %8s  %s\n' "${point#*/}" "${point%/*}" \
        "$(grep -v '^\*' "$folder/cells.spice" | sha1sum | cut -c1-12)" "$(value vds_on_pct %.2f)" \
        "$(value efficiency_pct %.3f)" "$(value shoot_pct %.4f)" "$(value lock_cycles %.0f)" \
        "$(awk '/^cpu_seconds/ {printf "%.0f", $3 + $4}' "$log")" "$outcome"
done
