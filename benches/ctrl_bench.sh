#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# ctrl_bench.sh    ctrl's testbench on the RTL and the gate netlist
# ------------------------------------------------------------------------------
set -euo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=build/ctrl/ctrl_gates.v

# Runs one compiled testbench, and fails unless it printed both figures.
run() {
  local name=$1
  vvp -n "$work/ctrl_$name.vvp" > "$work/ctrl_$name.log"
  cat "$work/ctrl_$name.log"
  for figure in failures unknown_outputs; do
    grep -q "^$figure = [0-9]*$" "$work/ctrl_$name.log" \
      || { echo "ctrl_bench.sh: the $name run printed no $figure" >&2; exit 1; }
  done
}

# ---- RTL --------------------------------------------------------------------------
iverilog -g2012 -o "$work/ctrl_rtl.vvp" benches/ctrl_tb.sv rtl/ctrl.sv model/himpreamp.sv
run rtl

# ---- gate netlist on the kit's functional cell models, unit delays ------------------
[ -f "$gates" ] || { echo "ctrl_bench.sh: $gates is missing; run make build" >&2; exit 1; }
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/ctrl_gates.vvp" \
  benches/ctrl_tb.sv "$gates" model/himpreamp.sv "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
run gates
