* clk_edge: clk squarer on the drawn core's clk, its output edge, and clk_buf rises against clk rises with vssd bouncing against vssa, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.include ../build/xschem/ft_clk_schmitt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* chgtol 3e-14 as in the core drift decks
.option reltol=1e-4 method=gear klu chgtol=3e-14
.param vdd=1.8 vccd=1.8

vsup vdda 0 {vdd}
vss vssa 0 0
.include bias_source.inc
.include core_sequence.inc

* code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5 0 v = v(vdda)

xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

* Quiet copy: the product's squarer and clock buffer, vssd on vssa
vsc vccd 0 {vccd}
vsd vssd 0 0
xsq vccd vssd clk clk_sq ft_clk_schmitt
xbuf clk_sq vssd vssd vccd vccd clk_buf sky130_fd_sc_hd__clkbuf_4
* squarer to buffer wire
cw_sq clk_sq vssd 20f
* 32 flop clock pins and the tree's wire
cw_buf clk_buf vssd 100f

* Bounced copy on the same clk: the whole vccd/vssd domain rings against vssa while clk is
* between 10 and 90% of vdda. Moving vccd with vssd moves an input threshold by the whole
* bounce, the worst case. 300 MHz is about 1 nH of ground bond against 0.3 nF of on-chip
* decoupling, the top of the likely range. The ring is not locked to clk, so its phase at the
* thresholds differs from edge to edge. The second squarer input slows clk slightly, the
* harder case.
* The peak is 300 mV, three times the 100 mV that the squarer is specified against: at 100 mV
* the ring slews 0.19 V/ns, no faster than clk at mid-rail, and a plain inverter in place of
* the squarer counted every rise right at all three corners. At 300 mV it counted 2 extra
* rises at tt and 3 at ff_hot.
.param bounce_peak=0.3 bounce_freq=300e6
* window: 0 below 5% and above 95% of vdda, 1 from 15 to 85%, smooth between
.func clamp01(x) {min(1, max(0, x))}
.func smoothstep(x) {clamp01(x)*clamp01(x)*(3 - 2*clamp01(x))}
bvssd_b vssd_b 0 v = {bounce_peak}*sin(6.2832*{bounce_freq}*time)
+ *smoothstep((v(clk)/{vdd} - 0.05)/0.1)*smoothstep((0.95 - v(clk)/{vdd})/0.1)
* its charge paces the time step through the ring, which ngspice would otherwise step over
cpace_b vssd_b 0 300p
vsc_b vccd_b vssd_b {vccd}
xsq_b vccd_b vssd_b clk clk_sq_b ft_clk_schmitt
xbuf_b clk_sq_b vssd_b vssd_b vccd_b vccd_b clk_buf_b sky130_fd_sc_hd__clkbuf_4
cw_sq_b clk_sq_b vssd_b 20f
cw_buf_b clk_buf_b vssd_b 100f

.save v(vdda) v(vccd) v(clk) v(preset) v(clk_sq) v(clk_buf) v(vssd_b) v(clk_buf_b)
* The control block stops after a count of clk rises; tstop only ends a clock that has
* stopped, and is about twice the 64 us that the count takes at ss_cold.
.tran 50n 120u

.control
let counted_rises = 6
let run_end = 120u
* preset released 10 ns after the first clk rise, as in the core decks; then counted_rises
* more rises, each a whole edge from below 10% to above 90% of vdda
delete all
stop when time > 0.5u
run
let vdda_level = v(vdda)[0]
let vccd_level = v(vccd)[0]
let clk_low = 0.1*vdda_level
let clk_high = 0.9*vdda_level
let clk_mid = 0.5*vdda_level
let sq_low = 0.1*vccd_level
let sq_high = 0.9*vccd_level
let sq_mid = 0.5*vccd_level
let rises = 0
let stopped = 0
while rises <= counted_rises
  delete all
  stop when v(clk) < $&clk_low
  resume
  delete all
  stop when v(clk) > $&clk_high
  resume
  let points = length(time)
  let now = time[points - 1]
  if now >= run_end
    let stopped = 1
    break
  end
  if rises = 0
    let release_start = now + 10n
    let release_end = now + 15n
    alter @vpreset_level[pwl] = [ 0 1 $&release_start 1 $&release_end 0 ]
  end
  let rises = rises + 1
end
* 50 ns more, for the squarers and buffers to follow the last edge
let window_end = now + 50n
delete all
stop when time > $&window_end
resume

let failed = 0
if stopped = 1
  echo "Error: the clock stopped after $&rises clk rises"
  let failed = 1
end

* rises over the whole run: clk against vdda/2, the copies against vccd/2 above their vssd
let buf_rel_b = v(clk_buf_b) - v(vssd_b)
let edge_count = counted_rises + 1
let clk_rises = 0
let sq_rises = 0
let buf_rises = 0
let buf_rises_b = 0
let k = 1
while k <= 3*edge_count
  let t_at = -1
  meas tran t_at when v(clk)=$&clk_mid rise=$&k
  if t_at > 0
    let clk_rises = k
  end
  let t_at = -1
  meas tran t_at when v(clk_sq)=$&sq_mid rise=$&k
  if t_at > 0
    let sq_rises = k
  end
  let t_at = -1
  meas tran t_at when v(clk_buf)=$&sq_mid rise=$&k
  if t_at > 0
    let buf_rises = k
  end
  let t_at = -1
  meas tran t_at when buf_rel_b=$&sq_mid rise=$&k
  if t_at > 0
    let buf_rises_b = k
  end
  let k = k + 1
end
if clk_rises <> edge_count
  echo "Error: $&clk_rises clk rises where the run counted $&edge_count"
  let failed = 1
end
if sq_rises <> clk_rises or buf_rises <> clk_rises
  echo "Error: the quiet copy rose $&sq_rises (squarer) and $&buf_rises (buffer) times for $&clk_rises clk rises"
  let failed = 1
end

* The squarer's 10 to 90% edges, every rise and every fall of the run, and clk's own
let edge_ns = 0
let clk_rise_ns = 0
let clk_fall_ns = 0
let k = 1
while k <= edge_count
  let t_edge = -1
  meas tran t_edge trig v(clk_sq) val=$&sq_low rise=$&k targ v(clk_sq) val=$&sq_high rise=$&k
  if t_edge <= 0
    echo "Error: no squarer rise $&k"
    let failed = 1
  end
  if 1e9*t_edge > edge_ns
    let edge_ns = 1e9*t_edge
  end
  let t_edge = -1
  meas tran t_edge trig v(clk) val=$&clk_low rise=$&k targ v(clk) val=$&clk_high rise=$&k
  if t_edge <= 0
    echo "Error: no whole clk rise $&k"
    let failed = 1
  end
  if 1e9*t_edge > clk_rise_ns
    let clk_rise_ns = 1e9*t_edge
  end
  if k < edge_count
    let t_edge = -1
    meas tran t_edge trig v(clk_sq) val=$&sq_high fall=$&k targ v(clk_sq) val=$&sq_low fall=$&k
    if t_edge <= 0
      echo "Error: no squarer fall $&k"
      let failed = 1
    end
    if 1e9*t_edge > edge_ns
      let edge_ns = 1e9*t_edge
    end
    let t_edge = -1
    meas tran t_edge trig v(clk) val=$&clk_high fall=$&k targ v(clk) val=$&clk_low fall=$&k
    if t_edge <= 0
      echo "Error: no whole clk fall $&k"
      let failed = 1
    end
    if 1e9*t_edge > clk_fall_ns
      let clk_fall_ns = 1e9*t_edge
    end
  end
  let k = k + 1
end

if failed = 0
  let clk_edge_ns = edge_ns
  let bounce_errors = abs(buf_rises_b - clk_rises)
  print clk_edge_ns
  print clk_rise_ns clk_fall_ns
  print clk_rises buf_rises_b
  print bounce_errors
end
rusage time
.endc
.end
