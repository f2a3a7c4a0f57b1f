* frame_timer: oscillator core and frame logic

.subckt frame_timer vdda vssa vccd vssd ibias en pd por_n t0 t1 t2 t3 t4 t5 test_short vsync_in vsync_out tick_out
xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
xlogic clk en pd por_n test_short vsync_in vsync_out tick_out en_a preset vccd vssd frame_logic
.ends frame_timer
