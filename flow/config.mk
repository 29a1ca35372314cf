# ------------------------------------------------------------------------------
# config.mk    ctrl through the stock sky130hd flow
# ------------------------------------------------------------------------------

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE      = $(CTRL_ROOT)/flow/ctrl.sdc

# ---- timing corners -------------------------------------------------------------
# run.sh sets SLOW_LIB_FILES and FAST_LIB_FILES, so that its own slack report
# times the same Liberty.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan --------------------------------------------------------------------
# ctrl has about 30 cells; the die is sized for the power grid, not the logic.
export DIE_AREA    = 0 0 60 60
export CORE_AREA   = 5 5 55 55
export PLACE_DENSITY = 0.4
