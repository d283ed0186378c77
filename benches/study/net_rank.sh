#!/usr/bin/env bash
# ============================================================================
# net_rank.sh   settle seconds with groups of nets merged, extracted
# ============================================================================
# usage: [CORES="2 3 4"] benches/study/net_rank.sh [ROUNDS [CYCLES [NETLIST]]]
# Reruns the settle deck of tt, 3.3 V, k 0.12 from the last sign-off run,
# or from signoff sim where there is none, with one group of nets merged in
# a copy of the extracted netlist at a time: the deck's own, or NETLIST
# (build/extracted/ccbridge.spice of a layout variant). Every variant of a round runs
# at once, each pinned to a core of its own, so that the rounds share the
# machine alike. The merged netlists are studies and are never signed off.
set -euo pipefail
cd "$(dirname "$0")/../.."
rounds=${1:-3}
cycles=${2:-12}
netlist=${3:-}
study=build/study/net_rank
rm -rf "$study"
mkdir -p "$study"

# deck
run=build/signoff/txstage/spec/settle/tt_k_0.12_vdd_3.3
init=build/signoff/txstage/spice/.spiceinit
if [ ! -f "$run/run.sp" ]; then
    # signoff sim exits non-zero where a row is missed; the deck is all
    # that is taken from it
    signoff sim signoff/txstage.toml settle --corner tt --at vdd=3.3 --at k=0.12 \
        > "$study/sim.txt" || true
    run=build/signoff/txstage.sim.settle/spec/settle/tt_k_0.12_vdd_3.3
    init=build/signoff/txstage.sim.settle/spice/.spiceinit
fi
cp "$init" "$study/"
netlist=${netlist:-$run/cells.spice}
sed -e "s/^\.param cycles *= *[0-9]*/.param cycles = $cycles/" \
    -e 's/^\.endc/rusage time trantime tranpoints\n.endc/' "$run/run.sp" > "$study/run.sp"
grep -q "^\.param cycles = $cycles\$" "$study/run.sp"

# variants
groups=(none VSS inner VDDC,VDDP1,VDDP2,VDRV TX1,TX2 NT1,NT2 every)
names=(none vss inner supplies drains gates every)
for index in "${!groups[@]}"; do
    folder=$study/${names[$index]}
    mkdir -p "$folder"
    tclsh benches/study/merge_nets.tcl "$netlist" "$folder/cells.spice" "${groups[$index]}" \
        | awk '{print $2}' > "$folder/removed"
done

# rounds, on the cores given or on all, as many variants at once as cores
read -r -a cores <<< "${CORES:-$(seq -s ' ' 0 $(($(nproc) - 1)))}"
for round in $(seq "$rounds"); do
    index=0
    for name in "${names[@]}"; do
        folder=$study/$name
        (cd "$folder" && SPICE_USERINIT_DIR=$(cd .. && pwd) taskset -c "${cores[index % ${#cores[@]}]}" \
            ngspice -b ../run.sp > "round$round.log" 2>&1) &
        index=$((index + 1))
        if [ $((index % ${#cores[@]})) -eq 0 ]; then
            wait
        fi
    done
    wait
done

printf '%-10s %8s' variant removed
for round in $(seq "$rounds"); do printf ' %8s' "round$round"; done
printf ' %8s %8s\n' median change
base=""
for name in "${names[@]}"; do
    folder=$study/$name
    times=()
    for round in $(seq "$rounds"); do
        seconds=$(awk '/^Transient analysis time/ {value = $5} END {print value}' "$folder/round$round.log")
        if [ -z "$seconds" ] || grep -qi 'timestep too small' "$folder/round$round.log"; then
            echo "net_rank: $name round $round did not run to its end" >&2
            exit 1
        fi
        times+=("$seconds")
    done
    median=$(printf '%s\n' "${times[@]}" | sort -g | awk '{value[NR] = $1} END {print value[int((NR + 1) / 2)]}')
    base=${base:-$median}
    printf '%-10s %8s' "$name" "$(cat "$folder/removed")"
    printf ' %8.1f' "${times[@]}"
    printf ' %8.1f %+7.0f%%\n' "$median" "$(awk -v m="$median" -v b="$base" 'BEGIN {print 100 * (m - b) / b}')"
done
