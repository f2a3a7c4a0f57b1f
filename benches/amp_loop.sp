* ft_vaf_amp in the averaging integrator loop: phase margin, unity-gain frequency, open-loop gain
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

* vref through the divider's source impedance, 144 kOhm of res_high_po
vref_src vref_drive 0 {alpha*vdd}
xrs1 vref_drive vref_mid vssa sky130_fd_pr__res_high_po_0p35 L=71.9 mult=1 m=1
xrs2 vref_mid inp vssa sky130_fd_pr__res_high_po_0p35 L=71.9 mult=1 m=1

* vosc: low-impedance ramp source, held at its average in a small-signal run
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
xc1 vx vc_load sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=10 m=10

xamp vdda vssa inp vx out ib en_a hold ft_vaf_amp
* comparator gates and preset switch: wire-load stand-in
Cw_load out 0 25f

* Loop break at vc (Tian): a series voltage probe and a shunt current probe at out.
* Two ac runs give the return ratio of the one node that every path of the loop
* crosses, with the loading of both sides left in place, so no L/C break is needed.
vprobe vc_load out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* DC-only path that holds vc at vpre = vref + (vpre - vref) in .op.
* R1 carries the amplifier offset current at DC, and 1 TOhm would multiply it by
* 1T/R1 = 2.8e5 onto vc, so the path is a 1 TH inductor: a short in .op and
* above 6 GOhm from 1 mHz up, open against R1 and C1 in every ac point used.
vdc_path vc_load dc_mid {(preset-alpha)*vdd}
ldc_path dc_mid vx 1T

.control
op
let vdd_op = v(vdda)
let vc_op = v(out)
let vc_low = 0.55*vdd_op
let vc_high = 0.75*vdd_op
if vc_op < vc_low
  echo Error: vc at the operating point below 0.55 vdda
end
if vc_op > vc_high
  echo Error: vc at the operating point above 0.75 vdda
end
echo "vc_op = $&vc_op"

ac dec 20 1m 1g
let tv = -v(out)/v(vc_load)
let adiff = v(out)/(v(inp)-v(vx))
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1m 1g
let ti = -(i(vprobe)+1)/i(vprobe)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
let gain_db = db(ac1.adiff[0])

* highest unity crossing, interpolated in log frequency; the low one near 0.1 Hz
* is where the DC-only path takes over and is not the loop's
let freq = real(frequency)
let loop_db = db(loop)
let npts = length(loop_db)
let k = npts - 1
while k > 0
  if loop_db[k] >= 0
    break
  end
  let k = k - 1
end
if k = npts - 1
  echo Error: loop gain above unity at the top of the sweep
else
  if k < 1
    echo Error: loop gain never reaches unity
  else
    let share = loop_db[k]/(loop_db[k] - loop_db[k+1])
    let ugf = freq[k]*exp(share*ln(freq[k+1]/freq[k]))
    let ph_ugf = loop_ph[k] + share*(loop_ph[k+1] - loop_ph[k])
    let pm_deg = 180 + ph_ugf
    let ugf_khz = ugf/1e3
    echo "pm_deg = $&pm_deg"
    echo "ugf_khz = $&ugf_khz"
  end
end
echo "gain_db = $&gain_db"
rusage time
.endc
.end
