#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_logic.sh  decoder function and power-up benches on every netlist
# ------------------------------------------------------------------------------
set -euo pipefail

work="${1:-${SIGNOFF_DIR:-build/logic}}"
kit_verilog="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# ------------------------------------------------------------------------------
# Tool and file checks
# ------------------------------------------------------------------------------
fail() { echo "run_logic: $*" >&2; exit 1; }

[[ -f rtl/decoder.sv && -f tb/decoder_tb.sv ]] || fail "run from the repository root"
for tool in iverilog vvp yosys python3; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done
for file in "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v" cells/decoder.spice; do
    [[ -f "$file" ]] || fail "missing $file"
done

mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/yosys" "$work/spice" "$work/flow" "$work/sim"
mkdir -p "$work/yosys" "$work/spice" "$work/flow" "$work/sim"

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# Yosys netlist that cells/decoder.spice is written from, built in a copy so
# that the bench never touches the project's build/decoder
cp -r rtl synth "$work/yosys/"
(cd "$work/yosys" && bash synth/build_decoder.sh decoder.spice) > "$work/yosys/build.log" 2>&1 \
    || fail "synthesis failed, see $work/yosys/build.log"
yosys_netlist="$work/yosys/build/decoder/decoder_mapped.v"
[[ -f "$yosys_netlist" ]] || fail "synthesis wrote no $yosys_netlist"

# The netlist that the analog runs read
python3 tb/spice_to_verilog.py cells/decoder.spice "$work/spice/decoder.v" \
    || fail "cells/decoder.spice could not be read"

# Final netlist of the stock flow, and its copy with supply pins
bash flow/run_flow.sh "$work/flow" > "$work/flow/figures.log" 2>&1 \
    || fail "stock flow failed, see $work/flow/figures.log"

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
# Arguments: bench, netlist name, netlist file, then the supply port names for
# a netlist with supply pins.
simulate() {
    local bench="$1" name="$2" netlist="$3" high="${4:-}" low="${5:-}"
    local binary="$work/sim/${name}_$bench.vvp" log="$work/sim/${name}_$bench.log"
    local sources=("$netlist" "tb/$bench.sv")
    local defines=()

    if [[ "$name" != rtl ]]; then
        sources=("$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v" "${sources[@]}")
        defines=(-DFUNCTIONAL -DUNIT_DELAY=)
    fi
    if [[ -n "$high" ]]; then
        defines+=(-DUSE_POWER_PINS -DPOWER_PINS "-DVDD_PORT=$high" "-DVSS_PORT=$low")
    fi

    iverilog -g2012 "${defines[@]}" -o "$binary" "${sources[@]}" > "$log.compile" 2>&1 \
        || fail "$name: $bench does not compile, see $log.compile"
    vvp -n "$binary" > "$log" 2>&1 || fail "$name: $bench failed, see $log"
}

# Prints the value of "key = N" in a log, failing unless it appears once
figure() {
    local key="$1" log="$2" values
    values=$(sed -n "s/^$key = \([0-9][0-9]*\)$/\1/p" "$log")
    [[ $(printf '%s\n' "$values" | grep -c .) -eq 1 ]] || fail "no single '$key' in $log"
    echo "$values"
}

# ------------------------------------------------------------------------------
# Function and power-up on each netlist
# ------------------------------------------------------------------------------
# The Yosys netlist has no supply pins, so its cells take the models' own
# supplies. The flow's final netlist is checked as written, and its power-up
# on the copy with supply pins.
#         bench             netlist  file                              supply pins
runs=(
    "decoder_tb       rtl      rtl/decoder.sv"
    "decoder_reset_tb rtl      rtl/decoder.sv"
    "decoder_tb       yosys    $yosys_netlist"
    "decoder_reset_tb yosys    $yosys_netlist"
    "decoder_tb       spice    $work/spice/decoder.v             vdd vss"
    "decoder_reset_tb spice    $work/spice/decoder.v             vdd vss"
    "decoder_tb       flow     $work/flow/decoder_final.v"
    "decoder_reset_tb flow     $work/flow/decoder_final_pg.v     VDD VSS"
)
for run in "${runs[@]}"; do
    # shellcheck disable=SC2086
    simulate $run
done

failures=0
unknown=0
for name in rtl yosys spice flow; do
    checks=$(figure checks "$work/sim/${name}_decoder_tb.log")
    outputs=$(figure outputs "$work/sim/${name}_decoder_reset_tb.log")
    [[ "$checks" -eq 56 ]] || fail "$name: $checks checks in place of 56"
    [[ "$outputs" -eq 48 ]] || fail "$name: $outputs outputs in place of 48"

    netlist_failures=$(figure failures "$work/sim/${name}_decoder_tb.log")
    netlist_unknown=$(figure unknown_outputs "$work/sim/${name}_decoder_reset_tb.log")
    echo "failures_$name = $netlist_failures"
    echo "unknown_outputs_$name = $netlist_unknown"
    failures=$(( failures + netlist_failures ))
    unknown=$(( unknown + netlist_unknown ))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"

# ------------------------------------------------------------------------------
# Cell lists
# ------------------------------------------------------------------------------
cell_list() {
    grep -o '^ *sky130_fd_sc_hd__[a-z0-9_]*' "$1" | sort | uniq -c | awk '{printf " %s x%s", $2, $1}'
}
echo "run_logic: Yosys cells:$(cell_list "$yosys_netlist")"
echo "run_logic: flow cells:$(cell_list "$work/flow/decoder_final.v")"
grep '^run_flow:' "$work/flow/figures.log" || true
