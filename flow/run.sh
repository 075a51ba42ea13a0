#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    stock OpenROAD flow of the trim search and its report
# ---------------------------------------------------------------------------
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow/../build/flow}
cores=2
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
stages="ihp-sg13g2/trim_search/base"

# every run starts from synthesis
for kind in logs objects reports results; do
    rm -rf "${work:?}/$kind/$stages"
done

make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    "$work/logs/$stages/6_report.log"

# worst slack by corner, from the routed database and its SPEF
lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"
RESULTS_DIR="$work/results/$stages" TRIM_SDC="$flow/constraint.sdc" \
SLOW_LIB="$lib/sg13g2_stdcell_slow_1p08V_125C.lib" FAST_LIB="$lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -no_init -no_splash -threads "$cores" -exit "$flow/report.tcl" > "$work/reports/$stages/slack.rpt"
