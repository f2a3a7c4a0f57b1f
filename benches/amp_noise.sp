* ft_vaf_amp in the averaging integrator loop: input noise at 100 Hz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ft_vaf_amp.spice

.param vdd=1.8
.param alpha=0.40
.param preset=0.66

* R1: 40 segments of res_high_po_0p35, 89 um each, about 3.58 MOhm
.subckt r1_five a b sub
xs1 a n1 sub sky130_fd_pr__res_high_po_0p35 L=89 mult=1 m=1
xs2 n1 n2 sub sky130_fd_pr__res_high_po_0p35 L=89 mult=1 m=1
xs3 n2 n3 sub sky130_fd_pr__res_high_po_0p35 L=89 mult=1 m=1
xs4 n3 n4 sub sky130_fd_pr__res_high_po_0p35 L=89 mult=1 m=1
xs5 n4 b sub sky130_fd_pr__res_high_po_0p35 L=89 mult=1 m=1
.ends r1_five

* supplies and controls
vsupply vdda 0 {vdd}
vground vssa 0 0
ven en_a 0 {vdd}
vhold hold 0 0
* stands for the ft_bias sink
ibias ib vssa 1u

* vref through the divider's source impedance, 144 kOhm of res_high_po;
* vref_src is the noise input, so the figure is referred to inp
vref_src vref_drive 0 {alpha*vdd} ac 1
xrs1 vref_drive vref_mid vssa sky130_fd_pr__res_high_po_0p35 L=71.9 mult=1 m=1
xrs2 vref_mid inp vssa sky130_fd_pr__res_high_po_0p35 L=71.9 mult=1 m=1

* vosc: low-impedance ramp source, held at its average
vosc_src vosc 0 {alpha*vdd}
xr1a vosc r1_1 vssa r1_five
xr1b r1_1 r1_2 vssa r1_five
xr1c r1_2 r1_3 vssa r1_five
xr1d r1_3 r1_4 vssa r1_five
xr1e r1_4 r1_5 vssa r1_five
xr1f r1_5 r1_6 vssa r1_five
xr1g r1_6 r1_7 vssa r1_five
xr1h r1_7 vx vssa r1_five

* C1: 10 units of 17.3 um, 6.1 pF, top plate on vx
xc1 vx out sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=10 m=10

xamp vdda vssa inp vx out ib en_a hold ft_vaf_amp
* comparator gates and preset switch: wire-load stand-in
Cw_load out 0 25f

* DC-only path that holds vc at vpre = vref + (vpre - vref) in .op.
* R1 carries the amplifier offset current at DC, and 1 TOhm would multiply it by
* 1T/R1 = 2.8e5 onto vc, so the path is a 1 TH inductor: a short in .op, open
* and noiseless at 100 Hz (6e14 Ohm).
vdc_path out dc_mid {(preset-alpha)*vdd}
ldc_path dc_mid vx 1T

* poly resistor noise check: one R1 segment alone, fed 1 nA
ichk 0 rchk dc 1n ac 1
xrchk rchk 0 0 sky130_fd_pr__res_high_po_0p35 L=89 mult=1 m=1

.control
op
let vdd_op = v(vdda)
let vc_op = v(out)
let r_check = v(rchk)/1n
set r_check_ohm = "$&r_check"
let vc_low = 0.55*vdd_op
let vc_high = 0.75*vdd_op
if vc_op < vc_low
  echo Error: vc at the operating point below 0.55 vdda
end
if vc_op > vc_high
  echo Error: vc at the operating point above 0.75 vdda
end
echo "vc_op = $&vc_op"

* the kit resistor must show about sqrt(4kTR); 0.8 to 1.25 covers -40 C to 100 C against 300 K
noise v(rchk) ichk lin 1 100 100
let r_noise = onoise_spectrum
let r_ratio = r_noise/sqrt(4*1.380649e-23*300*$r_check_ohm)
if r_ratio < 0.8
  echo Error: poly resistor noise missing from the noise analysis
end
if r_ratio > 1.25
  echo Error: poly resistor noise far above its thermal level
end

noise v(out) vref_src lin 1 100 100
let input_nv_rthz = inoise_spectrum*1e9
echo "input_nv_rthz = $&input_nv_rthz"
rusage time
.endc
.end
