#!/bin/sh
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/heltock_dsp_tb.vvp" \
  "$root/rtl/heltock_dsp.sv" "$root/benches/logic/heltock_dsp_tb.sv"
vvp -n "$work/heltock_dsp_tb.vvp" > "$work/logic.log"
cat "$work/logic.log"

# every figure must be there
for figure in failures unknown_outputs span_word; do
  grep -q "^$figure = [0-9-]*$" "$work/logic.log" || {
    echo "logic: no $figure line" >&2
    exit 1
  }
done
