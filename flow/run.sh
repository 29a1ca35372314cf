#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    ctrl through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no flow at FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# ---- corners ----------------------------------------------------------------------
# The slow and fast Liberty closest to the channel's 1.62 to 1.98 V and 0 to 70 C.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- place and route -------------------------------------------------------------
export CTRL_ROOT=$root
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "run.sh: the flow failed" >&2; exit 1; }

# ---- slack at each corner, 5% derate -----------------------------------------------
results=$work/results/sky130hd/ctrl/base
export RESULTS_DIR=$results
export SDC_FILE=$root/flow/ctrl.sdc
export SLACK_REPORT=$work/slack.rpt
openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -20 "$work/report.log" >&2; echo "run.sh: the slack report failed" >&2; exit 1; }

python3 "$root/flow/flow_report.py" "$work/logs/sky130hd/ctrl/base/5_2_route.json" "$SLACK_REPORT"
