v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en_a}
C {opin.sym} -400 240 0 0 {name=p7 lab=out}
T {input pair, weak inversion
tail is the 1 uA sunk by ft_bias
wide for low vgs at ss_cold} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=diode_inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=diode_inn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vssa}
T {lvt pmos loads, diode each side
lvt keeps the pair out of triode at ss_cold,
L=2 holds their off leakage to a few nA
symmetric OTA: each side is mirrored
to the output, so it swings rail to rail
and its current is limited to the tail} -60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=diode_inp}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=diode_inp}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=diode_inn}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=diode_inn}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdda}
T {pull-up 1:1 from inn side} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=diode_inn}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vdda}
T {1:1 from inp side to the sink} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 880 -200 0 0 {name=l22 lab=diode_inp}
C {lab_pin.sym} 920 -170 0 0 {name=l23 lab=sink_gate}
C {lab_pin.sym} 920 -200 0 0 {name=l24 lab=vdda}
T {sink diode} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=sink_gate}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=sink_gate}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vssa}
T {pull-down 1:1} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=sink_gate}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vssa}
T {output inverter
long L holds shoot-through to a few uA
while mid slews at 1 uA} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M9 L=1 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=mid}
C {lab_pin.sym} 1220 -170 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vssa}
T {off clamps to vdda
mid high holds out low when off
ib to vdda so the pair cannot conduct} -60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} -20 -500 0 0 {name=l42 lab=en_a}
C {lab_pin.sym} 20 -470 0 0 {name=l43 lab=diode_inp}
C {lab_pin.sym} 20 -500 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 280 -500 0 0 {name=l46 lab=en_a}
C {lab_pin.sym} 320 -470 0 0 {name=l47 lab=diode_inn}
C {lab_pin.sym} 320 -500 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 580 -500 0 0 {name=l50 lab=en_a}
C {lab_pin.sym} 620 -470 0 0 {name=l51 lab=mid}
C {lab_pin.sym} 620 -500 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 880 -500 0 0 {name=l54 lab=en_a}
C {lab_pin.sym} 920 -470 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 920 -500 0 0 {name=l56 lab=vdda}
T {sink gate clamp} 840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=sink_gate}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 920 230 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 920 200 0 0 {name=l60 lab=vssa}
T {local enable inverse
long L, low leakage} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M16 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 1480 -200 0 0 {name=l62 lab=en_a}
C {lab_pin.sym} 1520 -170 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 1520 -200 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M17 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l65 lab=en_b}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=en_a}
C {lab_pin.sym} 1520 30 0 0 {name=l67 lab=vssa}
C {lab_pin.sym} 1520 0 0 0 {name=l68 lab=vssa}
