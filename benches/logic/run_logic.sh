#!/bin/sh
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/heltock_dsp_tb.vvp" \
  "$root/rtl/heltock_dsp.sv" "$root/benches/logic/heltock_dsp_tb.sv"
vvp -n "$work/heltock_dsp_tb.vvp" > "$work/logic.log"

# cocotb bench against the model
status=0
python3 "$root/benches/logic/run_cocotb.py" "$work" >> "$work/logic.log" || status=$?
cat "$work/logic.log"
if [ "$status" -ne 0 ]; then
  echo "logic: the cocotb bench did not run to its count" >&2
  exit 1
fi

# every figure must be there
for figure in failures unknown_outputs span_word mismatches; do
  grep -q "^$figure = [0-9-]*$" "$work/logic.log" || {
    echo "logic: no $figure line" >&2
    exit 1
  }
done
