v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ft_clk_schmitt: squares the oscillator's slow clk on vccd for the logic's clock buffer} -400 -420 0 0 0.4 0.4 {}
T {Six-transistor Schmitt (inverting) and an output inverter, so out follows in. clk comes from vdda/vssa with 7 to 14 ns edges; about 0.6 V of hysteresis keeps a bounce between vssa and vssd from switching it back on an edge.} -400 -380 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vccd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vssd}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=in}
C {opin.sym} -400 -210 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vccd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=px}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vccd}
T {input stack, L = 0.5:
less crowbar while clk
crosses mid-rail slowly} 100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP2 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=px}
C {lab_pin.sym} 20 -50 0 0 {name=l6 lab=x}
C {lab_pin.sym} -20 -80 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vccd}
T {input stack} 100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP3 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=l9 lab=px}
C {lab_pin.sym} 420 -50 0 0 {name=l10 lab=vssd}
C {lab_pin.sym} 380 -80 0 0 {name=l11 lab=x}
C {lab_pin.sym} 420 -80 0 0 {name=l12 lab=vccd}
T {feedback, as MP1:
sets the lower threshold,
0.47 to 0.59 V} 500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l13 lab=x}
C {lab_pin.sym} 20 110 0 0 {name=l14 lab=nx}
C {lab_pin.sym} -20 80 0 0 {name=l15 lab=in}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=vssd}
T {input stack} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=nx}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=vssd}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vssd}
T {input stack, L = 0.5:
less crowbar while clk
crosses mid-rail slowly} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l21 lab=vccd}
C {lab_pin.sym} 420 110 0 0 {name=l22 lab=nx}
C {lab_pin.sym} 380 80 0 0 {name=l23 lab=x}
C {lab_pin.sym} 420 80 0 0 {name=l24 lab=vssd}
T {feedback, as MN1:
sets the upper threshold,
1.09 to 1.17 V} 500 60 0 0 0.2 0.2 {}
T {output inverter: 0.46 to 0.67 ns edges
into clkbuf_4 and 20 fF of wire} 800 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=MP4 L=0.3 W=1.26 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l25 lab=vccd}
C {lab_pin.sym} 820 -50 0 0 {name=l26 lab=out}
C {lab_pin.sym} 780 -80 0 0 {name=l27 lab=x}
C {lab_pin.sym} 820 -80 0 0 {name=l28 lab=vccd}
T {L = 0.3: at 0.15 it leaks
55 nA at ff, 100 C, clk low} 900 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 50 0 0 {name=l29 lab=out}
C {lab_pin.sym} 820 110 0 0 {name=l30 lab=vssd}
C {lab_pin.sym} 780 80 0 0 {name=l31 lab=x}
C {lab_pin.sym} 820 80 0 0 {name=l32 lab=vssd}
T {minimum W} 900 60 0 0 0.2 0.2 {}
