* ft_fuse_bank: fuse sense cells and the pin pull-downs of the read path, on vccd

.subckt ft_fuse_bank vccd vssd rd fuse_t0 fuse_t1 fuse_t2 fuse_t3 fuse_t4 fuse_t5 fuse_lock
+ q0 q1 q2 q3 q4 q5 lock_q t0 t1 t2 t3 t4 t5 test_short

* one sense cell a link
xsense0 vccd vssd rd fuse_t0 q0 ft_fuse_sense
xsense1 vccd vssd rd fuse_t1 q1 ft_fuse_sense
xsense2 vccd vssd rd fuse_t2 q2 ft_fuse_sense
xsense3 vccd vssd rd fuse_t3 q3 ft_fuse_sense
xsense4 vccd vssd rd fuse_t4 q4 ft_fuse_sense
xsense5 vccd vssd rd fuse_t5 q5 ft_fuse_sense
xsense_lock vccd vssd rd fuse_lock lock_q ft_fuse_sense

* Pull-downs, so that an open trim pin or test_short reads 0 rather than sitting mid-rail in
* the logic's input stage. Four long nfets in series, always on: about 1 uA from a pin held
* high, far more than any leakage into an open pin. L stays at 15 um, as longer bins of the
* kit's ss model fail at -40 C.
xpd0_1 t0 vccd pd0_1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd0_2 pd0_1 vccd pd0_2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd0_3 pd0_2 vccd pd0_3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd0_4 pd0_3 vccd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1_1 t1 vccd pd1_1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1_2 pd1_1 vccd pd1_2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1_3 pd1_2 vccd pd1_3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1_4 pd1_3 vccd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2_1 t2 vccd pd2_1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2_2 pd2_1 vccd pd2_2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2_3 pd2_2 vccd pd2_3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2_4 pd2_3 vccd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3_1 t3 vccd pd3_1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3_2 pd3_1 vccd pd3_2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3_3 pd3_2 vccd pd3_3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3_4 pd3_3 vccd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4_1 t4 vccd pd4_1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4_2 pd4_1 vccd pd4_2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4_3 pd4_2 vccd pd4_3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4_4 pd4_3 vccd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5_1 t5 vccd pd5_1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5_2 pd5_1 vccd pd5_2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5_3 pd5_2 vccd pd5_3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5_4 pd5_3 vccd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6_1 test_short vccd pd6_1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6_2 pd6_1 vccd pd6_2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6_3 pd6_2 vccd pd6_3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6_4 pd6_3 vccd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ft_fuse_bank
