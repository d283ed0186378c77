#!/usr/bin/env bash
# ============================================================================
# settle_window.sh   settle figures against the window length, extracted
# ============================================================================
# usage: benches/study/settle_window.sh [CYCLES [JOBS]]
set -euo pipefail
cd "$(dirname "$0")/../.."
cycles=${1:-40}
jobs=${2:-$(nproc)}
study=build/study/settle_window
rm -rf "$study"
mkdir -p "$study"

# decks of the sign-off run, run again for the long window with the
# figures of every shorter window printed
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
            -e '/^\.end$/e cat benches/study/window.inc' "$run/run.sp" > "$folder/run.sp"
        grep -q "^\.param cycles = $cycles\$" "$folder/run.sp"
        grep -q 'echo "window ' "$folder/run.sp"
    done
    cp build/signoff/txstage.sim.settle/spice/.spiceinit "$study/"
}
points ss_hot  2.5 0.05,0.09,0.12,0.3
points tt      3.3 0.12
points ff_cold 3.3 0.3

ls -d "$study"/*/ | xargs -P "$jobs" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR=$(cd ../ && pwd) /usr/bin/time -f "seconds = %e" ngspice -b run.sp > run.log 2>&1'

# every window against the longest, and the first window from which each
# later one stays within 1 point of vds_on_pct and 0.1 point of efficiency
# and shoot-through
printf '%-24s %4s %9s %9s %9s %9s\n' point n vds_on effic shoot ctrl_ua
for folder in "$study"/*/; do
    point=$(basename "$folder")
    grep -q '^window ' "$folder/run.log" || { echo "settle_window: $point printed no windows" >&2; exit 1; }
    awk -v point="$point" '$1 == "window" {
        n[++rows] = $2; v[rows] = $3; e[rows] = $4; s[rows] = $5; c[rows] = $6
    } END {
        settled = n[rows]
        for (i = rows; i >= 1; i--) {
            dv = v[i] - v[rows]; de = e[i] - e[rows]; ds = s[i] - s[rows]
            if (v[i] <= -1000 || dv > 1 || dv < -1 || de > 0.1 || de < -0.1 || ds > 0.1 || ds < -0.1) break
            settled = n[i]
        }
        for (i = 1; i <= rows; i++)
            printf "%-24s %4d %9.2f %9.3f %9.4f %9.1f\n", point, n[i], v[i], e[i], s[i], c[i]
        printf "%-24s settled from window %d of %d\n", point, settled, n[rows]
    }' "$folder/run.log"
done
