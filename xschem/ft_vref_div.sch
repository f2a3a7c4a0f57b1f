v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en_a}
C {opin.sym} -400 120 0 0 {name=p4 lab=vref}
C {opin.sym} -400 160 0 0 {name=p5 lab=vpre}
T {upper top string: 21 res_generic_po, tc1 +0.892e-3/K,
1 um wide to halve the etch shift} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1[1:21] W=1 L=117.3 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=head,top[1:20]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top[1:20],top21}
T {one timing-resistor segment in each half of the top string:
the body sheet then moves both ends of alpha, so alpha
follows the film far less than the half-cell R does.
Their lengths, 95.7 above vpre and 80.5 below (176.2 together),
set vpre finer than one res_generic_po step (0.0096 vdda)} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RU L=95.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l20 lab=top21}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=vpre}
C {lab_pin.sym} -20 160 0 0 {name=l22 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 160 0 0 {name=RL L=80.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 130 0 0 {name=l23 lab=vpre}
C {lab_pin.sym} 200 190 0 0 {name=l24 lab=low0}
C {lab_pin.sym} 180 160 0 0 {name=l25 lab=vssa}
T {lower top string, 9 res_generic_po: vpre at about 0.628 vdda, between the settled vc
of the drawn core at ff_hot (0.624 vdda) and at tt and ss_cold (0.631), and below tt's by
more than the +6 mV that vc jumps on release, so that the loop does not overshoot (wakeup)} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=R2[1:9] W=1 L=117.3 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l3 lab=low0,lower[1:8]}
C {lab_pin.sym} 0 330 0 0 {name=l4 lab=lower[1:8],vref}
T {bottom string, 163 res_high_po 0.51 um long (the generator's 0.5 fails Magic's poly.1a):
heads (no tc) are 49% of it against the top's res_generic_po, so alpha
falls with temperature, cancelling most of the timing resistor's tc,
and hardly moves when a corner moves heads and res_generic_po together} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R3[1:163] L=0.51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l5 lab=vref,bottom[1:162]}
C {lab_pin.sym} 0 630 0 0 {name=l6 lab=bottom[1:162],vssa}
C {lab_pin.sym} -20 600 0 0 {name=l7 lab=vssa}
T {header, Ron about 0.3 kOhm at ss_cold
off, the divider sits at vssa, so every switch
on vref, vpre, vx and vc has no voltage across it} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M1 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l8 lab=vdda}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=en_n}
C {lab_pin.sym} 320 -170 0 0 {name=l10 lab=head}
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=vdda}
T {en_n = not en_a} 360 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=M2 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} 280 -50 0 0 {name=l13 lab=en_a}
C {lab_pin.sym} 320 -20 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 320 -50 0 0 {name=l15 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l16 lab=en_n}
C {lab_pin.sym} 280 50 0 0 {name=l17 lab=en_a}
C {lab_pin.sym} 320 80 0 0 {name=l18 lab=vssa}
C {lab_pin.sym} 320 50 0 0 {name=l19 lab=vssa}
