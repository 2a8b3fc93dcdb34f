export PLATFORM = asap7
export DESIGN_NAME = tutla_logic
export DESIGN_NICKNAME = tutla_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/,tutla_prbs7.sv tutla_serialiser.sv tutla_trim_decode.sv \
	tutla_registers.sv tutla_sequencer.sv tutla_logic.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export LAYER_PARASITICS_FILE = $(DESIGN_DIR)/derate.tcl

# regular threshold first, so that tie, hold and fill cells stay regular; synthesis and timing repair may use the
# super-low threshold cells on long paths
export ASAP7_USE_VT = RVT SLVT

# synthesis maps onto the slow library; timing repair and reports see both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 10
