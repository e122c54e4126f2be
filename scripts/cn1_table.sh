#!/usr/bin/env bash
# CA's switch cn1 against the margins of the loops that it closes: runs the stability bench at each
# corner and cn1 width given (a multiple of the default tgate, wn=0.3u wp=0.6u, substituted in the
# bench's own copies of the biquads) for the loops named, and prints one row a run. A study outside CI.
#   scripts/cn1_table.sh OUT "CORNERS" "SCALES" LOOPS
# e.g. scripts/cn1_table.sh build/cn1 "slow_cold tt fast_hot" "1 2 3 4" bq1_ana1,bq2_ana1,bq3_ana1
set -euo pipefail
[ $# -eq 4 ] || { echo "usage: cn1_table.sh OUT CORNERS SCALES LOOPS" >&2; exit 2; }
out=$1 corners=$2 scales=$3 loops=$4
cd "$(dirname "$0")/.."
mkdir -p "$out"
for corner in $corners; do
    for k in $scales; do
        log="$out/$corner.x$k.log"
        FUMEFILTER_CN1_SCALE=$k FUMEFILTER_LOOPS=$loops \
            signoff sim signoff/fumefilter.toml stability --corner "$corner" --out "$out/$corner.x$k" > "$log" 2>&1 || true
        figures="$out/$corner.x$k/spec/stability/$corner/command.log"
        grep -q '^pm_min_deg = ' "$figures" 2>/dev/null || { echo "cn1_table: no figures at $corner, cn1 x$k (see $log)" >&2; exit 1; }
        echo "$corner x$k $(grep '^pm_' "$figures" | grep -v pm_min | tr -d ' ' | tr '\n' ' ')"
    done
done
