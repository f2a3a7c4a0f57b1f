v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vssa}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=ib}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=en_a}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=hold}

T {enable inverter} -200 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=MENP L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -220 -600 0 0 {name=l2 lab=en_a}
C {lab_pin.sym} -180 -570 0 0 {name=l3 lab=en_n}
C {lab_pin.sym} -180 -600 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} -220 -500 0 0 {name=l6 lab=en_a}
C {lab_pin.sym} -180 -470 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} -180 -500 0 0 {name=l8 lab=vssa}

T {output stage on: en_a and not hold} 0 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MNORPA L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} -20 -700 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 20 -670 0 0 {name=l11 lab=nor_mid}
C {lab_pin.sym} 20 -700 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MNORPB L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l13 lab=nor_mid}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 20 -570 0 0 {name=l15 lab=stage_on}
C {lab_pin.sym} 20 -600 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNORNA L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l17 lab=stage_on}
C {lab_pin.sym} -20 -500 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 20 -470 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 20 -500 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 120 -500 0 0 {name=MNORNB L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -530 0 0 {name=l21 lab=stage_on}
C {lab_pin.sym} 100 -500 0 0 {name=l22 lab=en_n}
C {lab_pin.sym} 140 -470 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 140 -500 0 0 {name=l24 lab=vssa}

T {output stage off} 300 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MOFFP L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 280 -600 0 0 {name=l26 lab=stage_on}
C {lab_pin.sym} 320 -570 0 0 {name=l27 lab=stage_off}
C {lab_pin.sym} 320 -600 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l29 lab=stage_off}
C {lab_pin.sym} 280 -500 0 0 {name=l30 lab=stage_on}
C {lab_pin.sym} 320 -470 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 320 -500 0 0 {name=l32 lab=vssa}

T {bias diode, 2 units of 0.5 uA
units W=4 L=4 for match, Vdsat 0.12 V
ib is sunk by ft_bias} -200 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MB1 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -220 -100 0 0 {name=l34 lab=ib}
C {lab_pin.sym} -180 -70 0 0 {name=l35 lab=ib}
C {lab_pin.sym} -180 -100 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} -80 -100 0 0 {name=MB2 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -130 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} -100 -100 0 0 {name=l38 lab=ib}
C {lab_pin.sym} -60 -70 0 0 {name=l39 lab=ib}
C {lab_pin.sym} -60 -100 0 0 {name=l40 lab=vdda}
T {bias off: to vdda} -200 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MBOFF L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} -220 100 0 0 {name=l42 lab=en_a}
C {lab_pin.sym} -180 130 0 0 {name=l43 lab=ib}
C {lab_pin.sym} -180 100 0 0 {name=l44 lab=vdda}

T {tail, 2 units: 1 uA} 60 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -100 0 0 {name=MT1 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -130 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 40 -100 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 80 -70 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 80 -100 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=MT2 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 160 -100 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 200 -70 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 200 -100 0 0 {name=l52 lab=vdda}

T {output source, 3 units: 1.5 uA} 600 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MO1 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 580 -100 0 0 {name=l54 lab=source_gate}
C {lab_pin.sym} 620 -70 0 0 {name=l55 lab=drive}
C {lab_pin.sym} 620 -100 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 720 -100 0 0 {name=MO2 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -130 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 700 -100 0 0 {name=l58 lab=source_gate}
C {lab_pin.sym} 740 -70 0 0 {name=l59 lab=drive}
C {lab_pin.sym} 740 -100 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MO3 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -130 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 820 -100 0 0 {name=l62 lab=source_gate}
C {lab_pin.sym} 860 -70 0 0 {name=l63 lab=drive}
C {lab_pin.sym} 860 -100 0 0 {name=l64 lab=vdda}

T {source gate: bias when enabled, vdda when off} 360 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MGPASS L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 340 100 0 0 {name=l66 lab=en_n}
C {lab_pin.sym} 380 130 0 0 {name=l67 lab=source_gate}
C {lab_pin.sym} 380 100 0 0 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MGPASSN L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 340 220 0 0 {name=l111 lab=en_a}
C {lab_pin.sym} 380 250 0 0 {name=l112 lab=source_gate}
C {lab_pin.sym} 380 220 0 0 {name=l113 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MGOFF L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 480 100 0 0 {name=l70 lab=en_a}
C {lab_pin.sym} 520 130 0 0 {name=l71 lab=source_gate}
C {lab_pin.sym} 520 100 0 0 {name=l72 lab=vdda}

T {input pair, 2 x 160 um2 for 1/f noise
lvt: pfet_01v8 needs 1 V of Vsg, too much over vref at ss_cold
wells on the tail for headroom} 60 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 400 0 0 {name=M1 L=8 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 370 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 40 400 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 80 430 0 0 {name=l75 lab=mirror}
C {lab_pin.sym} 80 400 0 0 {name=l76 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=M2 L=8 W=20 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 240 400 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 280 430 0 0 {name=l79 lab=first}
C {lab_pin.sym} 280 400 0 0 {name=l80 lab=tail}

T {mirror at the longest binned L
and degenerated, for its 1/f noise} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 700 0 0 {name=M3 L=20 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 670 0 0 {name=l81 lab=mirror}
C {lab_pin.sym} 40 700 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 80 730 0 0 {name=l83 lab=mirror_source}
C {lab_pin.sym} 80 700 0 0 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 260 700 0 0 {name=M4 L=20 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 670 0 0 {name=l85 lab=first}
C {lab_pin.sym} 240 700 0 0 {name=l86 lab=mirror}
C {lab_pin.sym} 280 730 0 0 {name=l87 lab=first_source}
C {lab_pin.sym} 280 700 0 0 {name=l88 lab=vssa}

C {sky130_fd_pr/res_high_po_0p35.sym} 80 820 0 0 {name=RD3 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 790 0 0 {name=l114 lab=mirror_source}
C {lab_pin.sym} 80 850 0 0 {name=l115 lab=vssa}
C {lab_pin.sym} 60 820 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 820 0 0 {name=RD4 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 790 0 0 {name=l117 lab=first_source}
C {lab_pin.sym} 280 850 0 0 {name=l118 lab=vssa}
C {lab_pin.sym} 260 820 0 0 {name=l119 lab=vssa}
T {degeneration 0.3 MOhm, 0.15 V} 120 800 0 0 0.25 0.25 {}
T {second stage, weak inversion for gm
small drain: release charge} 600 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M5 L=1 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l89 lab=drive}
C {lab_pin.sym} 580 700 0 0 {name=l90 lab=first}
C {lab_pin.sym} 620 730 0 0 {name=l91 lab=vssa}
C {lab_pin.sym} 620 700 0 0 {name=l92 lab=vssa}

T {Miller cap 1.27 pF
nulling 80 kOhm: zero near the output pole} 900 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CC W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l93 lab=out}
C {lab_pin.sym} 900 430 0 0 {name=l94 lab=zero}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 600 0 0 {name=RZ L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l95 lab=zero}
C {lab_pin.sym} 900 630 0 0 {name=l96 lab=first}
C {lab_pin.sym} 880 600 0 0 {name=l97 lab=vssa}

T {output switch: drive to out while running
lvt: out sits 1.12 V below vdda at ss_cold} 1100 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=MSWP L=0.35 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l120 lab=drive}
C {lab_pin.sym} 1080 -100 0 0 {name=l121 lab=stage_off}
C {lab_pin.sym} 1120 -70 0 0 {name=l122 lab=out}
C {lab_pin.sym} 1120 -100 0 0 {name=l123 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 0 {name=MSWN L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -130 0 0 {name=l124 lab=drive}
C {lab_pin.sym} 1220 -100 0 0 {name=l125 lab=stage_on}
C {lab_pin.sym} 1260 -70 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1260 -100 0 0 {name=l127 lab=vssa}
T {Hold parks the second stage as a diode at its running current,
so first stays at its running level and release moves vc only by
the charge of the drive node} 1100 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MPARK L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l128 lab=drive}
C {lab_pin.sym} 1080 200 0 0 {name=l129 lab=stage_off}
C {lab_pin.sym} 1120 230 0 0 {name=l130 lab=first}
C {lab_pin.sym} 1120 200 0 0 {name=l131 lab=vssa}
T {off clamps} 400 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MCF L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l98 lab=first}
C {lab_pin.sym} 380 900 0 0 {name=l99 lab=en_n}
C {lab_pin.sym} 420 930 0 0 {name=l100 lab=vssa}
C {lab_pin.sym} 420 900 0 0 {name=l101 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MCM L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 500 900 0 0 {name=l103 lab=en_n}
C {lab_pin.sym} 540 930 0 0 {name=l104 lab=vssa}
C {lab_pin.sym} 540 900 0 0 {name=l105 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=MCT L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 0 {name=l106 lab=tail}
C {lab_pin.sym} 620 900 0 0 {name=l107 lab=en_n}
C {lab_pin.sym} 660 930 0 0 {name=l108 lab=vssa}
C {lab_pin.sym} 660 900 0 0 {name=l109 lab=vssa}
