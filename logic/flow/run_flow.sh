#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
folder=${1:-${SIGNOFF_DIR:-}}
if [[ -z $folder ]]; then
    echo "usage: $0 RUN_FOLDER (or set SIGNOFF_DIR)" >&2
    exit 2
fi
if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
    echo "error: FLOW_HOME does not point at the OpenROAD flow" >&2
    exit 2
fi
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$folder/results/ihp-sg13g2/trim_sar/base
declare -A liberty=(
    [slow]=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
)

# FLOW
# Results of an earlier run in the same folder would let make skip steps.
rm -rf "$folder"/logs "$folder"/objects "$folder"/reports "$folder"/results
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$folder" \
        NUM_CORES=2 finish > "$folder/flow.log" 2>&1; then
    tail -n 30 "$folder/flow.log" >&2
    echo "error: the flow failed, see $folder/flow.log" >&2
    exit 1
fi

# TIMING
for corner in slow fast; do
    if ! TIMING_LIBERTY=${liberty[$corner]} TIMING_RESULTS=$results \
            TIMING_SDC=$root/logic/flow/trim_sar.sdc TIMING_FIGURES=$folder/timing_$corner.txt \
            openroad -no_init -threads 1 -exit "$root/logic/flow/timing.tcl" \
            > "$folder/timing_$corner.log" 2>&1; then
        tail -n 20 "$folder/timing_$corner.log" >&2
        echo "error: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# FIGURES
cd "$root"
python3 -m measure.flow_reports "$folder"
