#!/bin/sh
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-build/logic_cl}
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/heltock_cl_dsp_tb.vvp" \
  "$root/rtl/heltock_cl_dsp.sv" "$root/benches/logic_cl/heltock_cl_dsp_tb.sv"
vvp -n "$work/heltock_cl_dsp_tb.vvp" > "$work/logic_cl.log"

# cocotb bench against the model
status=0
python3 "$root/benches/logic_cl/run_cocotb_cl.py" "$work" >> "$work/logic_cl.log" || status=$?
cat "$work/logic_cl.log"
if [ "$status" -ne 0 ]; then
  echo "logic_cl: the cocotb bench did not run to its count" >&2
  exit 1
fi

# every figure must be there
for figure in failures unknown_outputs mismatches; do
  grep -q "^$figure = [0-9-]*$" "$work/logic_cl.log" || {
    echo "logic_cl: no $figure line" >&2
    exit 1
  }
done
