* R1 and C1 of the averaging integrator, device for device as in ft_osc_core
.subckt avg_rc vosc vx vc sub
* R1 = 5 R: forty res_high_po segments
xr1_1 vosc r1_1 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_2 r1_1 r1_2 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_3 r1_2 r1_3 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_4 r1_3 r1_4 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_5 r1_4 r1_5 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_6 r1_5 r1_6 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_7 r1_6 r1_7 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_8 r1_7 r1_8 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_9 r1_8 r1_9 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_10 r1_9 r1_10 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_11 r1_10 r1_11 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_12 r1_11 r1_12 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_13 r1_12 r1_13 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_14 r1_13 r1_14 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_15 r1_14 r1_15 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_16 r1_15 r1_16 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_17 r1_16 r1_17 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_18 r1_17 r1_18 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_19 r1_18 r1_19 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_20 r1_19 r1_20 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_21 r1_20 r1_21 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_22 r1_21 r1_22 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_23 r1_22 r1_23 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_24 r1_23 r1_24 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_25 r1_24 r1_25 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_26 r1_25 r1_26 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_27 r1_26 r1_27 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_28 r1_27 r1_28 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_29 r1_28 r1_29 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_30 r1_29 r1_30 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_31 r1_30 r1_31 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_32 r1_31 r1_32 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_33 r1_32 r1_33 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_34 r1_33 r1_34 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_35 r1_34 r1_35 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_36 r1_35 r1_36 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_37 r1_36 r1_37 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_38 r1_37 r1_38 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_39 r1_38 r1_39 sub sky130_fd_pr__res_high_po w=0.35 l=88.1
xr1_40 r1_39 vx sub sky130_fd_pr__res_high_po w=0.35 l=88.1

* C1 = 6.0 pF, bottom plate on the amplifier output
xc1_1 vx vc sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc1_2 vx vc sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc1_3 vx vc sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc1_4 vx vc sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends avg_rc
