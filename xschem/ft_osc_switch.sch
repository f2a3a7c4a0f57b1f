v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ft_osc_switch: phase latch, cell drivers, vosc mux, preset switches and clk} -400 -520 0 0 0.4 0.4 {}
T {Logic gates use L = 2 um so that every vdda edge is current-starved: all switch on the same latch edge, and with L = 0.5 their crowbar currents summed to 126 uA.} -400 -480 0 0 0.25 0.25 {}
T {q = 0: cell A charges and feeds vosc; q = 1: cell B. Off forces q = 0 with both cells in reset.} -400 -450 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en_a}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=preset}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=cmp_a}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=cmp_b}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ra}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=rb}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vosc}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vx}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vc}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vref}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=vpre}
C {opin.sym} -400 -10 0 0 {name=p14 lab=chg_a_n}
C {opin.sym} -400 20 0 0 {name=p15 lab=rst_a}
C {opin.sym} -400 50 0 0 {name=p16 lab=chg_b_n}
C {opin.sym} -400 80 0 0 {name=p17 lab=rst_b}
C {opin.sym} -400 110 0 0 {name=p18 lab=clk}
T {en_n = not en_a} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP1 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 20 -20 0 0 {name=l2 lab=en_n}
C {lab_pin.sym} -20 -50 0 0 {name=l3 lab=en_a}
C {lab_pin.sym} 20 -50 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=en_a}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=vssa}
T {pe = preset and en_a, so the preset switches are open while off} 200 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MP2 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 220 -20 0 0 {name=l10 lab=pe_n}
C {lab_pin.sym} 180 -50 0 0 {name=l11 lab=preset}
C {lab_pin.sym} 220 -50 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 350 -50 0 0 {name=MP3 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -80 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 370 -20 0 0 {name=l14 lab=pe_n}
C {lab_pin.sym} 330 -50 0 0 {name=l15 lab=en_a}
C {lab_pin.sym} 370 -50 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MN2 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 20 0 0 {name=l17 lab=pe_n}
C {lab_pin.sym} 180 50 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 220 80 0 0 {name=l19 lab=pe_x}
C {lab_pin.sym} 220 50 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 350 50 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 20 0 0 {name=l21 lab=pe_x}
C {lab_pin.sym} 330 50 0 0 {name=l22 lab=en_a}
C {lab_pin.sym} 370 80 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 370 50 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=MP4 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 520 -20 0 0 {name=l26 lab=pe}
C {lab_pin.sym} 480 -50 0 0 {name=l27 lab=pe_n}
C {lab_pin.sym} 520 -50 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MN4 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 20 0 0 {name=l29 lab=pe}
C {lab_pin.sym} 480 50 0 0 {name=l30 lab=pe_n}
C {lab_pin.sym} 520 80 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 520 50 0 0 {name=l32 lab=vssa}
T {phase latch: q = nor(cmp_b, en_n, qb), qb = nor(cmp_a, q)} 0 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP5 L=2 W=1.26 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=q_x1}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=cmp_b}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 150 250 0 0 {name=MP6 L=2 W=1.26 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 220 0 0 {name=l37 lab=q_x1}
C {lab_pin.sym} 170 280 0 0 {name=l38 lab=q_x2}
C {lab_pin.sym} 130 250 0 0 {name=l39 lab=en_n}
C {lab_pin.sym} 170 250 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MP7 L=2 W=1.26 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l41 lab=q_x2}
C {lab_pin.sym} 320 280 0 0 {name=l42 lab=q}
C {lab_pin.sym} 280 250 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 320 250 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MN5 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l45 lab=q}
C {lab_pin.sym} -20 350 0 0 {name=l46 lab=cmp_b}
C {lab_pin.sym} 20 380 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 20 350 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 150 350 0 0 {name=MN6 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 320 0 0 {name=l49 lab=q}
C {lab_pin.sym} 130 350 0 0 {name=l50 lab=en_n}
C {lab_pin.sym} 170 380 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 170 350 0 0 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MN7 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l53 lab=q}
C {lab_pin.sym} 280 350 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 320 380 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 320 350 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=MP8 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 220 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 470 280 0 0 {name=l58 lab=qb_x}
C {lab_pin.sym} 430 250 0 0 {name=l59 lab=cmp_a}
C {lab_pin.sym} 470 250 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MP9 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l61 lab=qb_x}
C {lab_pin.sym} 620 280 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 580 250 0 0 {name=l63 lab=q}
C {lab_pin.sym} 620 250 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 450 350 0 0 {name=MN8 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 320 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 430 350 0 0 {name=l66 lab=cmp_a}
C {lab_pin.sym} 470 380 0 0 {name=l67 lab=vssa}
C {lab_pin.sym} 470 350 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MN9 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 580 350 0 0 {name=l70 lab=q}
C {lab_pin.sym} 620 380 0 0 {name=l71 lab=vssa}
C {lab_pin.sym} 620 350 0 0 {name=l72 lab=vssa}
T {qi = not q} 750 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 250 0 0 {name=MP10 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 770 280 0 0 {name=l74 lab=qi}
C {lab_pin.sym} 730 250 0 0 {name=l75 lab=q}
C {lab_pin.sym} 770 250 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 750 350 0 0 {name=MN10 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 320 0 0 {name=l77 lab=qi}
C {lab_pin.sym} 730 350 0 0 {name=l78 lab=q}
C {lab_pin.sym} 770 380 0 0 {name=l79 lab=vssa}
C {lab_pin.sym} 770 350 0 0 {name=l80 lab=vssa}
T {sa = A active = nor(q, en_n); sb = B active = nor(qi, en_n)} 0 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MP11 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 20 580 0 0 {name=l82 lab=sa_x}
C {lab_pin.sym} -20 550 0 0 {name=l83 lab=en_n}
C {lab_pin.sym} 20 550 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 150 550 0 0 {name=MP12 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 520 0 0 {name=l85 lab=sa_x}
C {lab_pin.sym} 170 580 0 0 {name=l86 lab=sa}
C {lab_pin.sym} 130 550 0 0 {name=l87 lab=q}
C {lab_pin.sym} 170 550 0 0 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MN11 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l89 lab=sa}
C {lab_pin.sym} -20 650 0 0 {name=l90 lab=q}
C {lab_pin.sym} 20 680 0 0 {name=l91 lab=vssa}
C {lab_pin.sym} 20 650 0 0 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 150 650 0 0 {name=MN12 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 620 0 0 {name=l93 lab=sa}
C {lab_pin.sym} 130 650 0 0 {name=l94 lab=en_n}
C {lab_pin.sym} 170 680 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 170 650 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=MP13 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 320 580 0 0 {name=l98 lab=sb_x}
C {lab_pin.sym} 280 550 0 0 {name=l99 lab=en_n}
C {lab_pin.sym} 320 550 0 0 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 450 550 0 0 {name=MP14 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 520 0 0 {name=l101 lab=sb_x}
C {lab_pin.sym} 470 580 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 430 550 0 0 {name=l103 lab=qi}
C {lab_pin.sym} 470 550 0 0 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MN13 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 280 650 0 0 {name=l106 lab=qi}
C {lab_pin.sym} 320 680 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 320 650 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 650 0 0 {name=MN14 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 620 0 0 {name=l109 lab=sb}
C {lab_pin.sym} 430 650 0 0 {name=l110 lab=en_n}
C {lab_pin.sym} 470 680 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 470 650 0 0 {name=l112 lab=vssa}
T {cell drivers: charge and reset of a cell move together; R limits their overlap to vdda/R} 0 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MP15 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 20 880 0 0 {name=l114 lab=chg_a_n}
C {lab_pin.sym} -20 850 0 0 {name=l115 lab=sa}
C {lab_pin.sym} 20 850 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MN15 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l117 lab=chg_a_n}
C {lab_pin.sym} -20 950 0 0 {name=l118 lab=sa}
C {lab_pin.sym} 20 980 0 0 {name=l119 lab=vssa}
C {lab_pin.sym} 20 950 0 0 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 150 850 0 0 {name=MP16 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 820 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 170 880 0 0 {name=l122 lab=rst_a}
C {lab_pin.sym} 130 850 0 0 {name=l123 lab=sa}
C {lab_pin.sym} 170 850 0 0 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 150 950 0 0 {name=MN16 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 920 0 0 {name=l125 lab=rst_a}
C {lab_pin.sym} 130 950 0 0 {name=l126 lab=sa}
C {lab_pin.sym} 170 980 0 0 {name=l127 lab=vssa}
C {lab_pin.sym} 170 950 0 0 {name=l128 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=MP17 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 820 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 320 880 0 0 {name=l130 lab=chg_b_n}
C {lab_pin.sym} 280 850 0 0 {name=l131 lab=sb}
C {lab_pin.sym} 320 850 0 0 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MN17 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=l133 lab=chg_b_n}
C {lab_pin.sym} 280 950 0 0 {name=l134 lab=sb}
C {lab_pin.sym} 320 980 0 0 {name=l135 lab=vssa}
C {lab_pin.sym} 320 950 0 0 {name=l136 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 450 850 0 0 {name=MP18 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 820 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 470 880 0 0 {name=l138 lab=rst_b}
C {lab_pin.sym} 430 850 0 0 {name=l139 lab=sb}
C {lab_pin.sym} 470 850 0 0 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 450 950 0 0 {name=MN18 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 920 0 0 {name=l141 lab=rst_b}
C {lab_pin.sym} 430 950 0 0 {name=l142 lab=sb}
C {lab_pin.sym} 470 980 0 0 {name=l143 lab=vssa}
C {lab_pin.sym} 470 950 0 0 {name=l144 lab=vssa}
T {mux enables: ma = sa and sa delayed by two inverters, so the mux breaks before it makes} 0 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=MP19 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 20 1180 0 0 {name=l146 lab=da1}
C {lab_pin.sym} -20 1150 0 0 {name=l147 lab=sa}
C {lab_pin.sym} 20 1150 0 0 {name=l148 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MN19 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l149 lab=da1}
C {lab_pin.sym} -20 1250 0 0 {name=l150 lab=sa}
C {lab_pin.sym} 20 1280 0 0 {name=l151 lab=vssa}
C {lab_pin.sym} 20 1250 0 0 {name=l152 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 150 1150 0 0 {name=MP20 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1120 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} 170 1180 0 0 {name=l154 lab=da2}
C {lab_pin.sym} 130 1150 0 0 {name=l155 lab=da1}
C {lab_pin.sym} 170 1150 0 0 {name=l156 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 150 1250 0 0 {name=MN20 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1220 0 0 {name=l157 lab=da2}
C {lab_pin.sym} 130 1250 0 0 {name=l158 lab=da1}
C {lab_pin.sym} 170 1280 0 0 {name=l159 lab=vssa}
C {lab_pin.sym} 170 1250 0 0 {name=l160 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 1150 0 0 {name=MP21 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1120 0 0 {name=l161 lab=vdda}
C {lab_pin.sym} 320 1180 0 0 {name=l162 lab=ma_n}
C {lab_pin.sym} 280 1150 0 0 {name=l163 lab=sa}
C {lab_pin.sym} 320 1150 0 0 {name=l164 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 450 1150 0 0 {name=MP22 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1120 0 0 {name=l165 lab=vdda}
C {lab_pin.sym} 470 1180 0 0 {name=l166 lab=ma_n}
C {lab_pin.sym} 430 1150 0 0 {name=l167 lab=da2}
C {lab_pin.sym} 470 1150 0 0 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MN21 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l169 lab=ma_n}
C {lab_pin.sym} 280 1250 0 0 {name=l170 lab=sa}
C {lab_pin.sym} 320 1280 0 0 {name=l171 lab=ma_x}
C {lab_pin.sym} 320 1250 0 0 {name=l172 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 1250 0 0 {name=MN22 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1220 0 0 {name=l173 lab=ma_x}
C {lab_pin.sym} 430 1250 0 0 {name=l174 lab=da2}
C {lab_pin.sym} 470 1280 0 0 {name=l175 lab=vssa}
C {lab_pin.sym} 470 1250 0 0 {name=l176 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 1150 0 0 {name=MP23 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1120 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 620 1180 0 0 {name=l178 lab=ma}
C {lab_pin.sym} 580 1150 0 0 {name=l179 lab=ma_n}
C {lab_pin.sym} 620 1150 0 0 {name=l180 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MN23 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l181 lab=ma}
C {lab_pin.sym} 580 1250 0 0 {name=l182 lab=ma_n}
C {lab_pin.sym} 620 1280 0 0 {name=l183 lab=vssa}
C {lab_pin.sym} 620 1250 0 0 {name=l184 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP24 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l185 lab=vdda}
C {lab_pin.sym} 20 1430 0 0 {name=l186 lab=db1}
C {lab_pin.sym} -20 1400 0 0 {name=l187 lab=sb}
C {lab_pin.sym} 20 1400 0 0 {name=l188 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN24 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l189 lab=db1}
C {lab_pin.sym} -20 1500 0 0 {name=l190 lab=sb}
C {lab_pin.sym} 20 1530 0 0 {name=l191 lab=vssa}
C {lab_pin.sym} 20 1500 0 0 {name=l192 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 150 1400 0 0 {name=MP25 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1370 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 170 1430 0 0 {name=l194 lab=db2}
C {lab_pin.sym} 130 1400 0 0 {name=l195 lab=db1}
C {lab_pin.sym} 170 1400 0 0 {name=l196 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 150 1500 0 0 {name=MN25 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1470 0 0 {name=l197 lab=db2}
C {lab_pin.sym} 130 1500 0 0 {name=l198 lab=db1}
C {lab_pin.sym} 170 1530 0 0 {name=l199 lab=vssa}
C {lab_pin.sym} 170 1500 0 0 {name=l200 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MP26 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 320 1430 0 0 {name=l202 lab=mb_n}
C {lab_pin.sym} 280 1400 0 0 {name=l203 lab=sb}
C {lab_pin.sym} 320 1400 0 0 {name=l204 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 450 1400 0 0 {name=MP27 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1370 0 0 {name=l205 lab=vdda}
C {lab_pin.sym} 470 1430 0 0 {name=l206 lab=mb_n}
C {lab_pin.sym} 430 1400 0 0 {name=l207 lab=db2}
C {lab_pin.sym} 470 1400 0 0 {name=l208 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MN26 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l209 lab=mb_n}
C {lab_pin.sym} 280 1500 0 0 {name=l210 lab=sb}
C {lab_pin.sym} 320 1530 0 0 {name=l211 lab=mb_x}
C {lab_pin.sym} 320 1500 0 0 {name=l212 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 450 1500 0 0 {name=MN27 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1470 0 0 {name=l213 lab=mb_x}
C {lab_pin.sym} 430 1500 0 0 {name=l214 lab=db2}
C {lab_pin.sym} 470 1530 0 0 {name=l215 lab=vssa}
C {lab_pin.sym} 470 1500 0 0 {name=l216 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MP28 L=2 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l217 lab=vdda}
C {lab_pin.sym} 620 1430 0 0 {name=l218 lab=mb}
C {lab_pin.sym} 580 1400 0 0 {name=l219 lab=mb_n}
C {lab_pin.sym} 620 1400 0 0 {name=l220 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MN28 L=2 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l221 lab=mb}
C {lab_pin.sym} 580 1500 0 0 {name=l222 lab=mb_n}
C {lab_pin.sym} 620 1530 0 0 {name=l223 lab=vssa}
C {lab_pin.sym} 620 1500 0 0 {name=l224 lab=vssa}
T {vosc mux: lvt, W 4 and 10 um, at most 1.8 kOhm (0.05% of R1) over 0 V to vc at ss, -40 C, 1.7 V; nfet L = 0.25 holds its leakage at 100 C to 0.2 nA} 900 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MN29 L=0.25 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l225 lab=ra}
C {lab_pin.sym} 880 250 0 0 {name=l226 lab=ma}
C {lab_pin.sym} 920 280 0 0 {name=l227 lab=vosc}
C {lab_pin.sym} 920 250 0 0 {name=l228 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 250 0 0 {name=MP29 L=0.35 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 220 0 0 {name=l229 lab=ra}
C {lab_pin.sym} 1070 280 0 0 {name=l230 lab=vosc}
C {lab_pin.sym} 1030 250 0 0 {name=l231 lab=ma_n}
C {lab_pin.sym} 1070 250 0 0 {name=l232 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MN30 L=0.25 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l233 lab=rb}
C {lab_pin.sym} 880 400 0 0 {name=l234 lab=mb}
C {lab_pin.sym} 920 430 0 0 {name=l235 lab=vosc}
C {lab_pin.sym} 920 400 0 0 {name=l236 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 400 0 0 {name=MP30 L=0.35 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 370 0 0 {name=l237 lab=rb}
C {lab_pin.sym} 1070 430 0 0 {name=l238 lab=vosc}
C {lab_pin.sym} 1030 400 0 0 {name=l239 lab=mb_n}
C {lab_pin.sym} 1070 400 0 0 {name=l240 lab=vdda}
T {preset switches: vx to vref and vc to vpre, lvt so that neither has a dead zone at ss_cold. Off, the divider sits at vssa like vx and vc, so nothing leaks across them} 900 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MN31 L=0.25 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l241 lab=vx}
C {lab_pin.sym} 880 600 0 0 {name=l242 lab=pe}
C {lab_pin.sym} 920 630 0 0 {name=l243 lab=vref}
C {lab_pin.sym} 920 600 0 0 {name=l244 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 600 0 0 {name=MP31 L=0.35 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 570 0 0 {name=l245 lab=vx}
C {lab_pin.sym} 1070 630 0 0 {name=l246 lab=vref}
C {lab_pin.sym} 1030 600 0 0 {name=l247 lab=pe_n}
C {lab_pin.sym} 1070 600 0 0 {name=l248 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 750 0 0 {name=MN32 L=0.25 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l249 lab=vc}
C {lab_pin.sym} 880 750 0 0 {name=l250 lab=pe}
C {lab_pin.sym} 920 780 0 0 {name=l251 lab=vpre}
C {lab_pin.sym} 920 750 0 0 {name=l252 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 750 0 0 {name=MP32 L=0.35 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 720 0 0 {name=l253 lab=vc}
C {lab_pin.sym} 1070 780 0 0 {name=l254 lab=vpre}
C {lab_pin.sym} 1030 750 0 0 {name=l255 lab=pe_n}
C {lab_pin.sym} 1070 750 0 0 {name=l256 lab=vdda}
T {off clamps: vosc, vx and vc to vssa; L = 0.5 for low leakage at 100 C} 900 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 950 0 0 {name=MN33 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l257 lab=vosc}
C {lab_pin.sym} 880 950 0 0 {name=l258 lab=en_n}
C {lab_pin.sym} 920 980 0 0 {name=l259 lab=vssa}
C {lab_pin.sym} 920 950 0 0 {name=l260 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1050 950 0 0 {name=MN34 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 920 0 0 {name=l261 lab=vx}
C {lab_pin.sym} 1030 950 0 0 {name=l262 lab=en_n}
C {lab_pin.sym} 1070 980 0 0 {name=l263 lab=vssa}
C {lab_pin.sym} 1070 950 0 0 {name=l264 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=MN35 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 920 0 0 {name=l265 lab=vc}
C {lab_pin.sym} 1180 950 0 0 {name=l266 lab=en_n}
C {lab_pin.sym} 1220 980 0 0 {name=l267 lab=vssa}
C {lab_pin.sym} 1220 950 0 0 {name=l268 lab=vssa}
T {clk driver: a few ns edges into the logic clock buffer, which regenerates them} 900 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1150 0 0 {name=MP36 L=2 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1120 0 0 {name=l269 lab=vdda}
C {lab_pin.sym} 920 1180 0 0 {name=l270 lab=clk}
C {lab_pin.sym} 880 1150 0 0 {name=l271 lab=qi}
C {lab_pin.sym} 920 1150 0 0 {name=l272 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MN36 L=2 W=0.75 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l273 lab=clk}
C {lab_pin.sym} 880 1250 0 0 {name=l274 lab=qi}
C {lab_pin.sym} 920 1280 0 0 {name=l275 lab=vssa}
C {lab_pin.sym} 920 1250 0 0 {name=l276 lab=vssa}
