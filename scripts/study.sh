#!/usr/bin/env bash
# The convergence study of the whole-IP benches (notes/sim-cost-per-clock.md): runs one command
# bench at tt with the run settings given, outside CI. It takes the corner header and the cells
# from a signoff run of the same bench (so the netlists are the configuration's), replaces the
# header's reltol and chgtol, sets the maximum step, and prints the bench's figures.
#   scripts/study.sh RUN_FOLDER OUT_FOLDER RELTOL CHGTOL TMAX -- BENCH_COMMAND...
# e.g. scripts/study.sh build/signoff/fumefilter.sim.gain/spec/gain/tt build/study/gain_r4 1e-4 1e-14 250n \
#        -- python3 benches/gain.py
# A phase bench's study segment (benches/phase.py): FUMEFILTER_SEGMENT=40 FUMEFILTER_BKPTS=0 before it.
set -euo pipefail
[ $# -ge 7 ] && [ "$6" = "--" ] || { echo "usage: study.sh RUN_FOLDER OUT RELTOL CHGTOL TMAX -- COMMAND..." >&2; exit 2; }
src=$1 out=$2 reltol=$3 chgtol=$4 tmax=$5
shift 6
root=$(cd "$(dirname "$0")/.." && pwd)
for f in header.spice cells.spice; do
    [ -s "$src/$f" ] || { echo "study: $src/$f is missing: run the bench with signoff first" >&2; exit 1; }
done
mkdir -p "$out"
out=$(cd "$out" && pwd)
grep -q '^\.option .*reltol=' "$src/header.spice" || { echo "study: no reltol in $src/header.spice" >&2; exit 1; }
sed -E "s/reltol=[^ ]+/reltol=$reltol/; s/chgtol=[^ ]+/chgtol=$chgtol/" "$src/header.spice" > "$out/header.spice"
cp "$src/cells.spice" "$out/cells.spice"
init="$(dirname "$(dirname "$(dirname "$src")")")/spice/.spiceinit"
[ -s "$init" ] || { echo "study: $init is missing" >&2; exit 1; }
cp "$init" "$out/.spiceinit"
cd "$root"
SIGNOFF_HEADER="$out/header.spice" SIGNOFF_NETLIST="$out/cells.spice" SIGNOFF_DIR="$out" \
    SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt FUMEFILTER_TMAX="$tmax" "$@" | tee "$out/figures.txt"
