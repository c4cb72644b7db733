#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
export TMPDIR=/tmp

root=$PWD
work=$root/build/flow

# Every run starts from an empty folder, because the stock flow does not
# rebuild when only config.mk or the SDC changes.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_THREADS:-2}" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, log in build/flow/flow.log" >&2
    exit 1
fi

for file in results/sky130hd/sg_cal/base/6_final.gds reports/sky130hd/sg_cal/base/6_slack.txt \
        logs/sky130hd/sg_cal/base/5_2_route.json; do
    test -s "$work/$file" || { echo "missing build/flow/$file" >&2; exit 1; }
done
