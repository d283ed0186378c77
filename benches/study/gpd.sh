#!/usr/bin/env bash
# ============================================================================
# gpd.sh   loop gain and detector gain at every corner and supply
# ============================================================================
# usage: [CORES="0 1 2"] [SPEC_DIR=DIR] benches/study/gpd.sh [K] [NAME]
# Builds a loopstep deck for each corner and supply at coupling K (0.12
# when not given) from the decks of the last sign-off run, or of a spec
# folder SPEC_DIR with settle and loopstep decks that `signoff sim` wrote:
# the corner header of that point's settle deck and the body of the
# loopstep deck.
# The charge step comes at cycle 12 instead of 6, so that the loop has
# settled from the preset before it, and is 30 mV either way: down, which
# the detector answers with UP, and up, which it answers with DN. Each run
# is 20 cycles. mechanism.inc prints each half's VCTRL, deadtime, UP, DN
# and drain once a cycle and gpd.inc the ripple of VCTRL1, and gpd.tcl
# fits the loop gain and divides it by K_VCDL I / C_F of the
# characterised tables. It writes benches/study/NAME.tab, the detector
# gains that swadt's sizing reads when NAME is gpd (the default), and
# NAME_runs.tab with every run's figures; another NAME keeps a check run
# apart from the table that the sizing reads.
set -euo pipefail
cd "$(dirname "$0")/../.."
k=${1:-0.12}
name=${2:-gpd}
spec=${SPEC_DIR:-build/signoff/txstage/spec}
study=build/study/$name
rm -rf "$study"
mkdir -p "$study"
cp build/signoff/txstage/spice/.spiceinit "$study/"
body=$(ls -d "$spec"/loopstep/*/ | head -n 1)
[ -f "$body/run.sp" ] || { echo "gpd: no loopstep deck" >&2; exit 1; }

for corner in tt ss_hot ff_cold; do
    for vdd in 2.5 3.3; do
        point=${corner}_k_${k}_vdd_$vdd
        header=$spec/settle/$point/run.sp
        [ -f "$header" ] || { echo "gpd: no settle deck for $point" >&2; exit 1; }
        for sense in down up; do
            folder=$study/${point}_$sense
            mkdir -p "$folder"
            cp "$body/cells.spice" "$folder/"
            amplitude=10u
            [ "$sense" = up ] && amplitude=-10u
            {
                sed -n '1,/^\.param k=/p' "$header"
                sed -e '1,/^\.param k=/d' \
                    -e '/^\.param vdd=/d' -e '/^\.param k=/d' \
                    -e 's/^\.param cycles *= *[0-9]*/.param cycles = 20/' \
                    -e 's/^\.save v(tx1) .*/& v(xdut.xctrl_upb1) v(xdut.xctrl_dn1) v(xdut.xctrl_upb2) v(xdut.xctrl_dn2)/' \
                    -e 's/^\.param step *= *[0-9]*/.param step   = 12/' \
                    -e 's/^\.param dv *= *[0-9.e-]*/.param dv     = 0.03/' \
                    -e "s/^ISTP VCTRL1 0 PULSE(0 10u /ISTP VCTRL1 0 PULSE(0 $amplitude /" \
                    -e '/^\.end$/e cat benches/study/mechanism.inc benches/study/gpd.inc' "$body/run.sp"
            } > "$folder/run.sp"
            grep -q '^\.param step   = 12$' "$folder/run.sp"
            grep -q '^\.param dv     = 0.03$' "$folder/run.sp"
            grep -q "^ISTP VCTRL1 0 PULSE(0 $amplitude " "$folder/run.sp"
            [ "$(grep -c '^\.param k=' "$folder/run.sp")" -eq 1 ]
            [ "$(grep -c '^\.param vdd=' "$folder/run.sp")" -eq 1 ]
            grep -q "^\.param k=$k\$" "$folder/run.sp"
            grep -q "^\.param vdd=$vdd\$" "$folder/run.sp"
            grep -q 'xctrl_dn2)$' "$folder/run.sp"
        done
    done
done

cores=${CORES:-$(seq -s ' ' 0 $(($(nproc) - 1)))}
ls -d "$study"/*/ | xargs -P "$(wc -w <<< "$cores")" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) taskset -c "$1" ngspice -b run.sp > run.log 2>&1' \
    sh "${cores// /,}"
tclsh benches/study/gpd.tcl "$study" build/sizing/tx100mw.tcl 12 "benches/study/$name.tab" \
    "$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells swadt char || echo ' with changes')" \
    > "benches/study/${name}_runs.tab"
cat "benches/study/${name}_runs.tab"
