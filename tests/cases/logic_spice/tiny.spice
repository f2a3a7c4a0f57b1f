.subckt tiny clk reset_n d q y vccd vssd
Xstate_reg_0 clk tap_1 reset_n vssd vssd vccd vccd state_0 sky130_fd_sc_hd__dfrtp_1
X_1 d low vssd vssd vccd vccd y sky130_fd_sc_hd__nor2_1
X_2 vssd vssd vccd vccd unconnected__2_HI low sky130_fd_sc_hd__conb_1
Xchain_0_stage d vssd vssd vccd vccd tap_1 sky130_fd_sc_hd__dlygate4sd3_1
X_3 state_0 vssd vssd vccd vccd q sky130_fd_sc_hd__buf_2
.ends tiny
