#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

if ! iverilog -g2012 -Wall -I tb/logic -s logic_tb -o "$out/logic_tb.vvp" \
  tb/logic/logic_tb.sv model/hulwake_vtc_channel.sv rtl/hulwake_logic.sv; then
  echo "logic.sh: the logic bench did not compile" >&2
  exit 1
fi

vvp -n "$out/logic_tb.vvp" | tee "$out/logic_tb.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
  echo "logic.sh: the logic bench stopped with status $status" >&2
  exit 1
fi
if ! grep -q '^failures = [0-9]' "$out/logic_tb.log"; then
  echo "logic.sh: the logic bench printed no failures figure" >&2
  exit 1
fi
