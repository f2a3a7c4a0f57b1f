.subckt bus trim_0 trim_1 code_0 code_1 vccd vssd
X_0 trim_0 vssd vssd vccd vccd code_0 sky130_fd_sc_hd__buf_2
X_1 trim_1 vssd vssd vccd vccd code_1 sky130_fd_sc_hd__buf_2
.ends bus
