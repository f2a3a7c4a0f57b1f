* amp_noise: ft_vaf_amp in the averaging integrator loop, input noise at 100 Hz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ft_bias.spice
.include ../build/xschem/ft_vref_div.spice
.include ../build/xschem/ft_vaf_amp.spice
.include ../build/xschem/ft_comparator.spice
.include avg_rc.inc
.param vdd=1.8

* supplies and controls
vsupply vdda 0 {vdd}
vground vssa 0 0
ven en_src 0 {vdd}
ren en_src en_a 1k
vhold hold 0 0
.include bias_source.inc

* bias and reference as in the core; vin is the noise input, in series with vref, so the
* figure is referred to the amplifier's input and counts the divider's own noise
xbias vdda vssa en_a ibias ib_ca ib_cb ib_amp ft_bias
xdiv vdda vssa en_a vref vpre ft_vref_div
cw_vref vref vssa 20f
vin vref inp dc 0 ac 1

* vosc: the ramp's average, a low-impedance source that the control block sets to vref's
* operating point; R1 and C1 are the core's devices
vosc_src vosc 0 {0.4*vdd}
xrc vosc vx out vssa avg_rc
cw_vx vx vssa 10f

xamp vdda vssa inp vx out ib_amp en_a hold ft_vaf_amp

* vc loads: both comparators with their ramps held low, and the core's wire-load stand-in
vramp ramp 0 0
xcmpa vdda vssa ramp out ib_ca en_a cmp_a ft_comparator
xcmpb vdda vssa ramp out ib_cb en_a cmp_b ft_comparator
cw_cmpa cmp_a vssa 5f
cw_cmpb cmp_b vssa 5f
cw_vc out vssa 30f

* DC-only path that holds vc at vpre = vref + (vpre - vref) in .op; the control block sets
* vdc_path from the divider's taps. R1 carries the amplifier offset current at DC, and 1 TOhm
* would multiply it by 1T/R1 = 1.4e5 (R1 7.0 MOhm at tt) onto vc, so the path is a 1 TH inductor: a short in .op,
* open and noiseless at 100 Hz (6e14 Ohm).
vdc_path out dc_mid {0.26*vdd}
ldc_path dc_mid vx 1T

* poly resistor noise check: one R1 segment alone, fed 1 nA
ichk 0 rchk dc 1n ac 1
xrchk rchk 0 0 sky130_fd_pr__res_high_po w=0.35 l=117

.control
* taps of the divider, then the operating point with vosc and the DC path set from them
op
let vref_op = v(vref)
let vpre_op = v(vpre)
let tap_gap = vpre_op - vref_op
set vref_first = "$&vref_op"
alter vosc_src $&vref_op
alter vdc_path $&tap_gap
op
let vdd_op = v(vdda)
let vc_op = v(out)
let vref_v = v(vref)
let vref_move_mv = 1000*(vref_v - $vref_first)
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
if abs(vref_move_mv) > 0.1
  echo Error: vref moved by $&vref_move_mv mV between the two operating points
end
echo "vc_op = $&vc_op"
echo "vref_op = $&vref_v"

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

noise v(out) vin lin 1 100 100
let input_nv_rthz = inoise_spectrum*1e9
echo "input_nv_rthz = $&input_nv_rthz"
rusage time
.endc
.end
