# The flow writes the SDC back after each step without set_timing_derate, so the derate is set again here,
# beside the layer RC that every step loads.
source $::env(PLATFORM_DIR)/setRC.tcl
set_timing_derate -early 0.95
set_timing_derate -late 1.05
