#!/usr/bin/env bash
# ============================================================================
# nolock.sh   the scheme with its lock flip-flop removed, from reset
# ============================================================================
# usage: benches/study/ctrl/nolock.sh [CORNERS] [SUPPLIES] [COUPLINGS]
set -euo pipefail
cd "$(dirname "$0")/../../.."
mkdir -p build/study/ctrl
sed 's/^XDN ntob a l dn vdd vss nor3$/XDN ntob a vss dn vdd vss nor3/' \
    benches/study/ctrl/ctrl.spice > build/study/ctrl/ctrl_nolock.spice
if cmp -s benches/study/ctrl/ctrl.spice build/study/ctrl/ctrl_nolock.spice; then
    echo "nolock.sh: the DN gate line was not found in ctrl.spice" >&2
    exit 1
fi
sed -e 's|^\.include benches/study/ctrl/ctrl.spice$|.include build/study/ctrl/ctrl_nolock.spice|' \
    -e '1s|.*|* loop_nolock: the scheme without its lock flip-flop, from reset|' \
    benches/study/ctrl/loop.sp > build/study/ctrl/loop_nolock.sp
grep -q '^\.include build/study/ctrl/ctrl_nolock.spice$' build/study/ctrl/loop_nolock.sp
tclsh benches/study/ctrl/sweep.tcl build/study/ctrl/loop_nolock.sp "${1:-tt}" "${2:-3.3}" "${3:-0.12}"
