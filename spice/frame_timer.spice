* frame_timer: oscillator core, fuse read path and frame logic

.subckt frame_timer vdda vssa vccd vssd ibias en pd por_n t0 t1 t2 t3 t4 t5 test_short vsync_in
+ vsync_out tick_out fuse_t0 fuse_t1 fuse_t2 fuse_t3 fuse_t4 fuse_t5 fuse_lock locked
xcore vdda vssa ibias en_a preset code0 code1 code2 code3 code4 code5 clk ft_osc_core
* clk squared on vccd at the logic's input
xclk vccd vssd clk clk_sq ft_clk_schmitt
xfuse vccd vssd fuse_rd fuse_t0 fuse_t1 fuse_t2 fuse_t3 fuse_t4 fuse_t5 fuse_lock
+ q0 q1 q2 q3 q4 q5 lock_q t0 t1 t2 t3 t4 t5 test_short ft_fuse_bank
xlogic clk_sq en pd por_n test_short vsync_in t0 t1 t2 t3 t4 t5 q0 q1 q2 q3 q4 q5 lock_q
+ vsync_out tick_out en_a preset fuse_rd code0 code1 code2 code3 code4 code5 locked vccd vssd frame_logic
.ends frame_timer
