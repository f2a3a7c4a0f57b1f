* ft_osc_core: RC relaxation oscillator with voltage averaging feedback

.subckt ft_osc_core vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk

* bias, reference and averaging amplifier
xbias vdda vssa en_a ibias ib_ca ib_cb ib_amp ft_bias
xdiv vdda vssa en_a vref vpre ft_vref_div
xamp vdda vssa vref vx vc ib_amp en_a preset ft_vaf_amp

* timing half-cells, one code for both
xcella vdda vssa ra chg_a_n rst_a t0 t1 t2 t3 t4 t5 ft_halfcell
xcellb vdda vssa rb chg_b_n rst_b t0 t1 t2 t3 t4 t5 ft_halfcell

* ramp against vc
xcmpa vdda vssa ra vc ib_ca en_a cmp_a ft_comparator
xcmpb vdda vssa rb vc ib_cb en_a cmp_b ft_comparator

* latch, drivers, mux and preset
xsw vdda vssa en_a preset cmp_a cmp_b ra rb vosc vx vc vref vpre chg_a_n rst_a chg_b_n rst_b clk ft_osc_switch

* R1 = 5 R: sixty segments equal to the timing resistor's, so the load on the ramp is ratiometric
xr1_1 vosc r1_1 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_2 r1_1 r1_2 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_3 r1_2 r1_3 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_4 r1_3 r1_4 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_5 r1_4 r1_5 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_6 r1_5 r1_6 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_7 r1_6 r1_7 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_8 r1_7 r1_8 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_9 r1_8 r1_9 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_10 r1_9 r1_10 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_11 r1_10 r1_11 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_12 r1_11 r1_12 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_13 r1_12 r1_13 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_14 r1_13 r1_14 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_15 r1_14 r1_15 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_16 r1_15 r1_16 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_17 r1_16 r1_17 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_18 r1_17 r1_18 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_19 r1_18 r1_19 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_20 r1_19 r1_20 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_21 r1_20 r1_21 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_22 r1_21 r1_22 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_23 r1_22 r1_23 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_24 r1_23 r1_24 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_25 r1_24 r1_25 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_26 r1_25 r1_26 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_27 r1_26 r1_27 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_28 r1_27 r1_28 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_29 r1_28 r1_29 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_30 r1_29 r1_30 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_31 r1_30 r1_31 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_32 r1_31 r1_32 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_33 r1_32 r1_33 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_34 r1_33 r1_34 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_35 r1_34 r1_35 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_36 r1_35 r1_36 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_37 r1_36 r1_37 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_38 r1_37 r1_38 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_39 r1_38 r1_39 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_40 r1_39 r1_40 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_41 r1_40 r1_41 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_42 r1_41 r1_42 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_43 r1_42 r1_43 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_44 r1_43 r1_44 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_45 r1_44 r1_45 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_46 r1_45 r1_46 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_47 r1_46 r1_47 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_48 r1_47 r1_48 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_49 r1_48 r1_49 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_50 r1_49 r1_50 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_51 r1_50 r1_51 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_52 r1_51 r1_52 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_53 r1_52 r1_53 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_54 r1_53 r1_54 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_55 r1_54 r1_55 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_56 r1_55 r1_56 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_57 r1_56 r1_57 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_58 r1_57 r1_58 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_59 r1_58 r1_59 vssa sky130_fd_pr__res_high_po w=0.35 l=117
xr1_60 r1_59 vx vssa sky130_fd_pr__res_high_po w=0.35 l=117

* C1 = 4.0 pF, bottom plate on the low-impedance amplifier output; R1*C1 stays at 21 us
xc1_1 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1_2 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1_3 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1_4 vx vc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends ft_osc_core
