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
T {upper top string: res_generic_po 1 um wide (halves the etch shift), tc1 +0.892e-3/K} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1[1:31] W=1 L=117.3 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=head,top[1:30]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top[1:30],top31}
T {one long timing-film segment each side of vpre: 18% of the top is res_high_po body,
so that alpha moves less when the film moves against res_generic_po (trim range).
Their lengths set vpre finer than one strip} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RU L=32.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l20 lab=top31}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=vpre}
C {lab_pin.sym} -20 160 0 0 {name=l22 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 160 0 0 {name=RL L=31.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 130 0 0 {name=l23 lab=vpre}
C {lab_pin.sym} 200 190 0 0 {name=l24 lab=low0}
C {lab_pin.sym} 180 160 0 0 {name=l25 lab=vssa}
T {lower top string} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 300 0 0 {name=R2[1:17] W=1 L=117.3 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l3 lab=low0,lower[1:16]}
C {lab_pin.sym} 0 330 0 0 {name=l4 lab=lower[1:16],vref}
T {bottom string: heads 27% of it, body the rest. Heads carry no temperature coefficient in
the combined models and a large one (tc2 +12e-6) in the discrete model, so their share is
the one at which the drift is alike under both; more heads would also steady alpha against
the film, fewer would cancel the timing resistor's drift less (doc/head_models.md).
Two long segments hold most of the body} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 480 0 0 {name=R4[1:2] L=53.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l26 lab=vref,long1}
C {lab_pin.sym} 0 510 0 0 {name=l27 lab=long1,bottom0}
C {lab_pin.sym} -20 480 0 0 {name=l28 lab=vssa}
T {86 short segments, 0.51 um long (the generator's 0.5 fails Magic's poly.1a): heads 49% of each} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R3[1:86] L=0.51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l5 lab=bottom0,bottom[1:85]}
C {lab_pin.sym} 0 630 0 0 {name=l6 lab=bottom[1:85],vssa}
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
