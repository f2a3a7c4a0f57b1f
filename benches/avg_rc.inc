* R1 and C1 of the averaging integrator, device for device as in ft_osc_core
* (tests/test_avg_rc.py checks that these lines equal the core's)
.subckt avg_rc vosc vx vc sub
* R1 = 5 R: sixty res_high_po segments
xr1_1 vosc r1_1 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_2 r1_1 r1_2 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_3 r1_2 r1_3 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_4 r1_3 r1_4 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_5 r1_4 r1_5 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_6 r1_5 r1_6 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_7 r1_6 r1_7 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_8 r1_7 r1_8 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_9 r1_8 r1_9 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_10 r1_9 r1_10 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_11 r1_10 r1_11 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_12 r1_11 r1_12 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_13 r1_12 r1_13 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_14 r1_13 r1_14 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_15 r1_14 r1_15 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_16 r1_15 r1_16 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_17 r1_16 r1_17 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_18 r1_17 r1_18 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_19 r1_18 r1_19 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_20 r1_19 r1_20 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_21 r1_20 r1_21 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_22 r1_21 r1_22 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_23 r1_22 r1_23 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_24 r1_23 r1_24 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_25 r1_24 r1_25 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_26 r1_25 r1_26 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_27 r1_26 r1_27 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_28 r1_27 r1_28 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_29 r1_28 r1_29 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_30 r1_29 r1_30 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_31 r1_30 r1_31 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_32 r1_31 r1_32 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_33 r1_32 r1_33 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_34 r1_33 r1_34 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_35 r1_34 r1_35 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_36 r1_35 r1_36 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_37 r1_36 r1_37 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_38 r1_37 r1_38 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_39 r1_38 r1_39 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_40 r1_39 r1_40 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_41 r1_40 r1_41 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_42 r1_41 r1_42 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_43 r1_42 r1_43 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_44 r1_43 r1_44 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_45 r1_44 r1_45 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_46 r1_45 r1_46 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_47 r1_46 r1_47 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_48 r1_47 r1_48 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_49 r1_48 r1_49 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_50 r1_49 r1_50 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_51 r1_50 r1_51 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_52 r1_51 r1_52 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_53 r1_52 r1_53 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_54 r1_53 r1_54 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_55 r1_54 r1_55 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_56 r1_55 r1_56 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_57 r1_56 r1_57 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_58 r1_57 r1_58 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_59 r1_58 r1_59 sub sky130_fd_pr__res_high_po w=0.35 l=117
xr1_60 r1_59 vx sub sky130_fd_pr__res_high_po w=0.35 l=117

* C1 = 4.0 pF, bottom plate on the amplifier output
xc1_1 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1_2 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1_3 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1_4 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends avg_rc
