#!/usr/bin/env bash
# ============================================================================
# run.sh   one study deck in its own folder with the kit's models
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."
deck=benches/study/$1.sp
folder=build/study/$1
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
echo "set num_threads=1" >> "$folder/.spiceinit"
SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2 ngspice -b "$deck" 2>&1 | tee "$folder/run.out"
