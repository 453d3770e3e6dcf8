#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh  stock OpenROAD flow of the band decoder
# ------------------------------------------------------------------------------
set -euo pipefail

work="${1:-${SIGNOFF_DIR:-build/flow}}"
root="$(pwd)"
kit_lib="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# ------------------------------------------------------------------------------
# Tool and kit checks
# ------------------------------------------------------------------------------
fail() { echo "run_flow: $*" >&2; exit 1; }

[[ -f flow/config.mk && -f rtl/decoder.sv ]] || fail "run from the repository root"
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the flow's Makefile"
export SLOW_LIB_FILES="$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
export FAST_LIB_FILES="$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
for lib in "$SLOW_LIB_FILES" "$FAST_LIB_FILES"; do
    [[ -f "$lib" ]] || fail "missing $lib"
done

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# The flow runs in its own folder from scratch, so no stage is reused from an
# earlier RTL.
mkdir -p "$work"
work="$(cd "$work" && pwd)"
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"

results="$orfs/results/sky130hd/decoder/base"
reports="$orfs/reports/sky130hd/decoder/base"
logs="$orfs/logs/sky130hd/decoder/base"

start=$(date +%s)
(cd "$orfs" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=1 \
    "$results/6_final.v" "$results/6_final.sdc") > "$work/flow.log" 2>&1 \
    || fail "stock flow failed, see $work/flow.log"
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v; do
    [[ -f "$results/$file" ]] || fail "flow wrote no $file"
done

# The slack figures are only meaningful with the 5% derate of the SDC
for derate in "set_timing_derate -early 0.9500" "set_timing_derate -late 1.0500"; do
    grep -qF "$derate" "$results/6_final.sdc" || fail "final SDC lacks '$derate'"
done

# ------------------------------------------------------------------------------
# Corner timing and open nets
# ------------------------------------------------------------------------------
for corner in slow fast; do
    liberty_variable="${corner^^}_LIB_FILES"
    FLOW_CORNER="$corner" FLOW_LIBERTY="${!liberty_variable}" FLOW_RESULTS="$results" FLOW_REPORT_DIR="$work" \
        openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "timing of the $corner corner failed, see $work/timing_$corner.log"
    if grep -q '^\[ERROR' "$work/timing_$corner.log"; then
        fail "timing of the $corner corner has errors, see $work/timing_$corner.log"
    fi
done
cat "$work/timing_slow.rpt" "$work/timing_fast.rpt" > "$work/timing.rpt"

FLOW_RESULTS="$results" FLOW_REPORT_DIR="$work" \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
    || fail "routing report failed, see $work/report.log"
if grep -q '^\[ERROR' "$work/report.log"; then
    fail "routing report has errors, see $work/report.log"
fi
cp "$results/6_final.v" "$work/decoder_final.v"
mv "$work/6_final_pg.v" "$work/decoder_final_pg.v"
elapsed=$(( $(date +%s) - start ))

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 "$root/flow/parse_reports.py" \
    --timing    "$work/timing.rpt" \
    --drc       "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" \
    --routing   "$work/routing.rpt" \
    || fail "reports could not be read"

cells=$(grep -o '^ *sky130_fd_sc_hd__[a-z0-9_]*' "$results/6_final.v" | sort | uniq -c | awk '{printf " %s x%s", $2, $1}')
echo "run_flow: final netlist cells:$cells"
echo "run_flow: flow and reports took $elapsed s"
