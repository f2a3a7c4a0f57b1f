# ORFS hook after synthesis (POST_SYNTH_TCL of scripts/flow.sh), before 1_synth.odb is written.
# The clock buffer and the 28 delay cells of rtl/frame_logic.sv are functional: the buffer gives
# the flops their only clk edge, and the line delays vsync_in to vs_d1 and vs_d2. Yosys keeps them
# by their (* keep *); here they are made dont_touch, which the database keeps, so that no later
# buffer removal, resizing or clock-tree step replaces or removes them.

set keep_buffer [get_cells clock_buffer]
set keep_line [get_cells -filter "ref_name == sky130_fd_sc_hd__dlygate4sd3_1" *]
if { [llength $keep_buffer] != 1 || [llength $keep_line] != 28 } {
  error "flow_keep: expected the clock buffer and 28 delay cells after synthesis,\
    found [llength $keep_buffer] and [llength $keep_line]"
}
set_dont_touch $keep_buffer
set_dont_touch $keep_line
puts "flow_keep: dont_touch on clock_buffer and 28 delay cells"
