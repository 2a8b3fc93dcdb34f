current_design tutla_logic

# times in ps and loads in fF, as in the kit's Liberty

# clocks
# clk_word and ck2 are taken from one source, and every clk_word rising edge coincides with a ck2 rising edge.
# Both are therefore created with a rising edge at 0 and timed as synchronous clocks. The serialiser loads a word
# at the ck2 edge halfway through it, 500 ps after clk_word launched it, which is the default setup edge.
create_clock -name clk_word -period 1000 [get_ports clk_word]
create_clock -name ck2 -period 500 [get_ports ck2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input comes through a kit inverter, as in the benches
set_driving_cell -lib_cell INVx2_ASAP7_75t_R -pin Y [all_inputs]

# ser_* each drive one mux2 input (two gates of 2 fins) and its wire; the other outputs fan out to the 17 segments
# or the front end, or to the register port
set serial_ports [get_ports {ser_main[*] ser_post[*]}]
set word_outputs [get_ports {reg_read_data[*] post_sel[*] trim_fingers[*] cal_en chop[*] det_track det_high
  det_reset det_sample cmp_clk cmp_trim[*]}]
set word_inputs [get_ports {reset reg_write reg_address[*] reg_write_data[*] cmp_out}]
set_load 2 $serial_ports
set_load 10 $word_outputs

# register port and analog slice on clk_word
# The outside is budgeted 400 ps of the 1000 ps word clock on either side (its clock-to-output and wire on the
# inputs, its setup and wire on the outputs), and its earliest change is 20 ps after the edge.
set_input_delay -clock clk_word -max 400 $word_inputs
set_input_delay -clock clk_word -min 20 $word_inputs
set_output_delay -clock clk_word -max 400 $word_outputs
set_output_delay -clock clk_word -min 0 $word_outputs

# serialiser window
# The serialiser window (make serialiser-window, k = 5) gives the earliest and latest arrival of ser_* after the
# ck2 edge at which mux2 still sends the right bits, both counted from the edges ahead of the kit inverters, as
# here. With a 500 ps ck2 period the output delays are
#   max = 500 - latest and min = -earliest
#   ss, slow corner: earliest -1, latest 489, so max = 500 - 489 = 11 and min = -(-1) = 1
#   ff, fast corner: not measured yet, so the ss window stands in for it
# A session that loads one corner names it in TUTLA_FLOW_CORNER and gets that corner's window. The flow repairs
# both corners in one session, so it is given the narrower window of the two.
set window_slow {-1 489}
set window_fast {-1 489}
if {[info exists ::env(TUTLA_FLOW_CORNER)]} {
  set window [set window_$::env(TUTLA_FLOW_CORNER)]
} else {
  set window [list [expr max([lindex $window_slow 0], [lindex $window_fast 0])] \
    [expr min([lindex $window_slow 1], [lindex $window_fast 1])]]
}
set_output_delay -clock ck2 -max [expr 500 - [lindex $window 1]] $serial_ports
set_output_delay -clock ck2 -min [expr -[lindex $window 0]] $serial_ports
