# ---------------------------------------------------------------------------
# config.mk                fold_logic settings for the stock OpenROAD flow
# ---------------------------------------------------------------------------

export DESIGN_NAME     = fold_logic
export DESIGN_NICKNAME = fold_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FOLD_ROOT)/rtl/fold_logic.sv
export SDC_FILE           = $(FOLD_ROOT)/flow/fold_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# timing and repair at both ends of the supply and temperature range
KIT_LIB         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# no full-adder cells, ABC maps the counter faster
export ADDER_MAP_FILE :=
