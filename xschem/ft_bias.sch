v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en_a}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_ca}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib_cb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib_amp}
T {local enable inverse
long L, low leakage} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=en_a}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vssa}
T {input switch
opens ibias when off} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=en_a}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=mirror_gate}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vssa}
T {gate clamp
grounds the mirror when off} 240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=mirror_gate}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vssa}
T {mirror reference
long L for output resistance
and matching, saturated above 0.3 V} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=mirror_gate}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=mirror_gate}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vssa}
T {comparator A tail 1:1} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=ib_ca}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=mirror_gate}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vssa}
T {comparator B tail 1:1} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=ib_cb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=mirror_gate}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vssa}
T {amplifier bias 1:1} 1440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M8 L=8 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l29 lab=ib_amp}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=mirror_gate}
C {lab_pin.sym} 1520 30 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 1520 0 0 0 {name=l32 lab=vssa}
