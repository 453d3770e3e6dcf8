#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build_decoder.sh
# Synthesise the band decoder and write its SPICE netlist
# ----------------------------------------------------------------------------
set -euo pipefail

# Output path can be overridden for regression checks
output="${1:-cells/decoder.spice}"

# ABC can hang when TMPDIR is a long path
export TMPDIR=/tmp

pdk_root="${PDK_ROOT:-/opt/pdk}"
liberty="$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
kit_spice="$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
scratch=build/decoder

# Tool and kit checks
command -v yosys   >/dev/null || { echo "build_decoder: yosys not found on PATH" >&2; exit 1; }
command -v python3 >/dev/null || { echo "build_decoder: python3 not found on PATH" >&2; exit 1; }
[[ -f "$liberty"   ]] || { echo "build_decoder: missing $liberty" >&2; exit 1; }
[[ -f "$kit_spice" ]] || { echo "build_decoder: missing $kit_spice" >&2; exit 1; }
[[ -f rtl/decoder.sv ]] || { echo "build_decoder: run from the repository root" >&2; exit 1; }

# Synthesis
mkdir -p "$scratch"
ln -sf "$liberty" "$scratch/$(basename "$liberty")"
yosys -q -l "$scratch/yosys.log" -s synth/decoder.ys

# SPICE netlist
python3 synth/netlist_to_spice.py --kit-spice "$kit_spice" \
    "$scratch/decoder_mapped.json" "$output"
echo "build_decoder: wrote $output"
