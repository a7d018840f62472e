#!/bin/sh
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work/orfs"
work=$(cd "$work/orfs" && pwd)

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
export HELTOCK_ROOT="$root"
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# FLOW
# Every run starts from synthesis, because make does not see a changed setting.
cd "$work"
rm -rf logs objects reports results
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
cd "$root"
python3 -m heltock.flow "$work"
