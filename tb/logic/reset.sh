#!/usr/bin/env bash
# Reset test of the logic in Icarus, as a command bench: prints reset_unknowns.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" \
  tb/logic/reset_tb.sv tb/logic/vtc_model.sv rtl/hulwake_logic.sv
vvp -n "$out/reset_tb.vvp"
