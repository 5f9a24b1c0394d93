#!/bin/sh
# run.sh: the macro's logic (wisp_ctrl and wisp_trim side by side, top flow/wisp_logic.sv)
# from RTL to a routed block through the kit's stock OpenROAD flow ($FLOW_HOME, sky130hd),
# timed at the slow and fast corners with a 5 % derate (flow/wisp_logic.sdc), then its
# figures (flow/flow_report.py).
#   sh flow/run.sh          both blocks; needs rtl/wisp_trim.sv
#   sh flow/run.sh ctrl     wisp_ctrl alone
# Run from the project's root. Each run starts from an empty build/flow/DESIGN and stops after
# the final report (routing, extraction, timing): no GDS and no DRC deck are run, and the
# flow's `make lvs` is left out because it fails as installed.
set -eu
design=wisp_logic
[ "${1:-}" = ctrl ] && design=wisp_ctrl
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
if [ $design = wisp_logic ] && [ ! -f rtl/wisp_trim.sv ]; then
  echo "flow: rtl/wisp_trim.sv is missing" >&2; exit 1
fi
root=$(pwd)
work=$root/build/flow/$design
rm -rf "$work"
mkdir -p "$work"
# two cores at most (NUM_CORES: OpenROAD's threads)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WISP_ROOT="$root" DESIGN_NAME=$design \
  WORK_HOME="$work" NUM_CORES=2 \
  "$work/logs/sky130hd/$design/base/6_report.log" > "$work/flow.log" 2>&1 ||
  { tail -n 40 "$work/flow.log" >&2; echo "flow: the ORFS run failed (log $work/flow.log)" >&2; exit 1; }
python3 flow/flow_report.py "$work"
