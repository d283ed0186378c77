#!/usr/bin/env bash
# ============================================================================
# run.sh   one study deck at one corner in its own folder
# ============================================================================
# usage: benches/study/run.sh DECK [tt|ss_hot|ff_cold] [VDD]
set -euo pipefail
cd "$(dirname "$0")/../.."
name=$1
corner=${2:-tt}
vdd=${3:-3.3}
case $corner in
    tt)      mos=mos_tt; res=res_typ; temp=27 ;;
    ss_hot)  mos=mos_ss; res=res_wcs; temp=125 ;;
    ff_cold) mos=mos_ff; res=res_bcs; temp=-40 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
folder=build/study/${name}_${corner}_${vdd}
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
echo "set num_threads=1" >> "$folder/.spiceinit"

# corner header after the deck's title line
{
    head -n 1 "benches/study/$name.sp"
    echo ".lib cornerMOShv.lib $mos"
    echo ".lib cornerRES.lib $res"
    echo ".temp $temp"
    echo ".param vdd = $vdd"
    tail -n +2 "benches/study/$name.sp"
} > "$folder/run.sp"
SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 ngspice -b "$folder/run.sp" > "$folder/run.out" 2>&1
grep -E '^(deadtime|coupling|scan) |_pct = ' "$folder/run.out"
