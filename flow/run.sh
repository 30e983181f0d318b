#!/bin/sh
# The logic through OpenROAD-flow-scripts on sky130hd, into build/flow (its log: build/flow/flow.log).
# The flow's own `make lvs` fails as installed, so it is left out.
set -e
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
rm -rf build/flow
mkdir -p build/flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/build/flow" \
    NUM_CORES="${NUM_CORES:-2}" >build/flow/flow.log 2>&1; then
  tail -n 30 build/flow/flow.log >&2
  echo "flow: OpenROAD-flow-scripts failed, see build/flow/flow.log" >&2
  exit 1
fi
