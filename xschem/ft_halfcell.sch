v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ft_halfcell: timing R and trimmed C of one oscillator phase} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vssa}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=chg_n}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=t0}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=t1}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=t2}
C {ipin.sym} -400 20 0 0 {name=p9 lab=t3}
C {ipin.sym} -400 60 0 0 {name=p10 lab=t4}
C {ipin.sym} -400 100 0 0 {name=p11 lab=t5}
T {charge switch: hvt, as the cell sits in reset while off and a standard pfet leaks 120 nA at 100 C} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MCHG L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=chg_n}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=rtop}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdda}
T {timing R: 12 x 117 um of w 0.35, 1.41 MOhm with heads; raised with the fixed array cut
so that both ends of the trim range keep 8% or more margin (doc/trim_extremes.md)} 240 -320 0 0 0.2 0.2 {}
T {twelve straight segments so the layout is a meander of equal bars} 240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=XR[1:12] W=0.35 L=117 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=rtop,rs[1:11]}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=rs[1:11],out}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=vssa}
T {reset: long L keeps the discharge peak under 50 uA} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MRST L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l8 lab=out}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 420 -70 0 0 {name=l10 lab=vssa}
C {lab_pin.sym} 420 -100 0 0 {name=l11 lab=vssa}
T {fixed array: 12 units of 55 fF (5.09 um square), 0.66 pF. Cut from 21 because alpha now
follows the film against res_generic_po (divider), so the span must be wider; the drawn core's
wiring, plates and floating bottoms of the off groups add to it. Fewer units would make the
code 0 to 1 step, 4.0% at the slow end, too coarse for the 8.0 Hz limit after drift} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=XCF[1:12] model=cap_mim_m3_1 W=5.09 L=5.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l12 lab=out}
C {lab_pin.sym} 0 130 0 0 {name=l13 lab=vssa}
T {trim array: binary units, each bottom plate switched to vssa} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=XCB0 model=cap_mim_m3_1 W=5.09 L=5.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l14 lab=out}
C {lab_pin.sym} 0 330 0 0 {name=l15 lab=bot0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=XCB1[1:2] model=cap_mim_m3_1 W=5.09 L=5.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l16 lab=out}
C {lab_pin.sym} 200 330 0 0 {name=l17 lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=XCB2[1:4] model=cap_mim_m3_1 W=5.09 L=5.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l18 lab=out}
C {lab_pin.sym} 400 330 0 0 {name=l19 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=XCB3[1:8] model=cap_mim_m3_1 W=5.09 L=5.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l20 lab=out}
C {lab_pin.sym} 600 330 0 0 {name=l21 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=XCB4[1:16] model=cap_mim_m3_1 W=5.09 L=5.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l22 lab=out}
C {lab_pin.sym} 800 330 0 0 {name=l23 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=XCB5[1:32] model=cap_mim_m3_1 W=5.09 L=5.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l24 lab=out}
C {lab_pin.sym} 1000 330 0 0 {name=l25 lab=bot5}
T {bottom-plate switches: Ron x C under 1 ns for every bit} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT0 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l26 lab=bot0}
C {lab_pin.sym} -20 500 0 0 {name=l27 lab=t0}
C {lab_pin.sym} 20 530 0 0 {name=l28 lab=vssa}
C {lab_pin.sym} 20 500 0 0 {name=l29 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MT1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l30 lab=bot1}
C {lab_pin.sym} 180 500 0 0 {name=l31 lab=t1}
C {lab_pin.sym} 220 530 0 0 {name=l32 lab=vssa}
C {lab_pin.sym} 220 500 0 0 {name=l33 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MT2 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l34 lab=bot2}
C {lab_pin.sym} 380 500 0 0 {name=l35 lab=t2}
C {lab_pin.sym} 420 530 0 0 {name=l36 lab=vssa}
C {lab_pin.sym} 420 500 0 0 {name=l37 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MT3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l38 lab=bot3}
C {lab_pin.sym} 580 500 0 0 {name=l39 lab=t3}
C {lab_pin.sym} 620 530 0 0 {name=l40 lab=vssa}
C {lab_pin.sym} 620 500 0 0 {name=l41 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MT4 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l42 lab=bot4}
C {lab_pin.sym} 780 500 0 0 {name=l43 lab=t4}
C {lab_pin.sym} 820 530 0 0 {name=l44 lab=vssa}
C {lab_pin.sym} 820 500 0 0 {name=l45 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MT5 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l46 lab=bot5}
C {lab_pin.sym} 980 500 0 0 {name=l47 lab=t5}
C {lab_pin.sym} 1020 530 0 0 {name=l48 lab=vssa}
C {lab_pin.sym} 1020 500 0 0 {name=l49 lab=vssa}
