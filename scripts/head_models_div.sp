* head_models_div: divider alone, alpha = vref/vdda and beta = vpre/vdda at -40, 27 and 100 C
* header.spice holds the corner's models and divider.spice the divider, drawn or with its
* heads scaled; scripts/head_models.py writes both beside its copy of this deck.
.include header.spice
.include divider.spice
.option reltol=1e-5 noinit

vsup vdda 0 1.8
vss vssa 0 0
ven en_a 0 pwl(0 0 1u 0 1.1u 1.8)
xdiv vdda vssa en_a vref vpre ft_vref_div

* head probe: one res_high_po head from two lengths, as leff = l + 0.247 in the kit's model
ishort 0 short 1u
xshort short 0 0 sky130_fd_pr__res_high_po_0p35 L=0.51 mult=1
ilong 0 long 1u
xlong long 0 0 sky130_fd_pr__res_high_po_0p35 L=10.51 mult=1

.save v(vdda) v(vref) v(vpre) v(short) v(long)

.control
foreach point -40 27 100
  option temp=$point
  tran 0.1u 40u
  let last = length(time) - 1
  let early = last
  while time[early] > 30u
    let early = early - 1
  end
  if time[last] < 39u or early < 1
    echo "Error: the run at $point ended early"
    break
  end
  * settled: both taps within settle_v of their values 10 us earlier
  let settle_v = max(abs(v(vref)[last] - v(vref)[early]), abs(v(vpre)[last] - v(vpre)[early]))
  let div_temp = $point
  let alpha = v(vref)[last]/v(vdda)[last]
  let beta = v(vpre)[last]/v(vdda)[last]
  let r_short = v(short)[last]/1u
  let r_long = v(long)[last]/1u
  let head_ohm = r_short - (r_long - r_short)*(0.51 + 0.247)/(10.51 - 0.51)
  print div_temp alpha beta head_ohm settle_v
end
.endc
.end
