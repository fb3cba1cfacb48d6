#!/usr/bin/env bash
# tdc_ctrl through the stock OpenROAD flow, then its slack and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-}}
if [ -z "$work" ]; then
  echo "usage: $0 WORK_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "ctrl_flow: missing tool $tool" >&2; exit 1; }
done
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
results=$orfs/results/sky130hd/tdc_ctrl/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
kit_rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# The flow runs in the work folder, so ORFS writes nothing under FLOW_HOME.
rm -rf "$orfs"
mkdir -p "$orfs"
if ! (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/scripts/ctrl_flow/config.mk" \
      WORK_HOME="$orfs" NUM_CORES=1 finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "ctrl_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# A session for each corner, so that no corner's clock latency leaks into another's,
# and one for the layout.
readout() {
  CTRL_CHECK=$1 CTRL_LIB=${2:-} CTRL_RCX=${3:-} CTRL_ODB=$results/6_final.odb \
    CTRL_SDC=$root/scripts/ctrl_flow/tdc_ctrl.sdc CTRL_OUT=$work \
    openroad -no_init -threads 1 -exit "$root/scripts/ctrl_flow/figures.tcl" > "$work/$1.log" 2>&1 || {
    tail -n 20 "$work/$1.log" >&2
    echo "ctrl_flow: the $1 readout failed, see $work/$1.log" >&2
    exit 1
  }
}
readout slow "$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$kit_rcx.max.calibre"
readout fast "$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$kit_rcx.min.calibre"
readout route

python3 "$root/scripts/flow_slack.py" "$work/slow.log" "$work/fast.log" "$work/route.log"
