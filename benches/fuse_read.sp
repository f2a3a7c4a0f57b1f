* fuse_read: seven fuse sense cells on transistors read by the frame logic as RTL
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ft_fuse_sense.spice
.option method=gear
.param vdd=1.8 vccd=1.8

vcc vccd 0 {vccd}

* clk: 2 us period, rises at 0.5 + 2k us, through the source impedance of a driver
vclk clk_src 0 pulse(0 {vccd} 0.5u 2n 2n 0.998u 2u)
rclk clk_src clk 1k
cw_clk clk 0 20f

* Six cases, each from a wake (en rises at an even microsecond, half a period before a rise):
*  1 (4 us)    locked, fuse code 101010, pins 000000, test_short 1: no short divider
*  2 (74 us)   the same part running, pins 010101
*  3 (80 us)   lock link and bit 0 open, the other bits intact
*  4 (90 us)   unlocked, fuse code 000000, pins 001011
*  5 (100 us)  the same part with test_short 1: 2^4 divider from the first read
*  6 (152 us)  fuse code 010110, unlocked; off between the read's second and third rise,
*              then read again from the wake at 160 us
ven en 0 pwl(0 0 4u 0 4.01u {vccd} 78u {vccd} 78.01u 0 80u 0 80.01u {vccd} 88u {vccd} 88.01u 0
+ 90u 0 90.01u {vccd} 98u {vccd} 98.01u 0 100u 0 100.01u {vccd} 150u {vccd} 150.01u 0
+ 152u 0 152.01u {vccd} 155u {vccd} 155.01u 0 160u 0 160.01u {vccd})
vts test_short 0 pwl(0 {vccd} 78u {vccd} 78.01u 0 98u 0 98.01u {vccd} 150u {vccd} 150.01u 0)
vt0 t0 0 pwl(0 0 74u 0 74.01u {vccd} 78u {vccd} 78.01u 0 88u 0 88.01u {vccd} 98u {vccd} 98.01u 0)
vt1 t1 0 pwl(0 0 88u 0 88.01u {vccd} 98u {vccd} 98.01u 0)
vt2 t2 0 pwl(0 0 74u 0 74.01u {vccd} 78u {vccd} 78.01u 0)
vt3 t3 0 pwl(0 0 88u 0 88.01u {vccd} 98u {vccd} 98.01u 0)
vt4 t4 0 pwl(0 0 74u 0 74.01u {vccd} 78u {vccd} 78.01u 0)
vt5 t5 0 0

* Links at the bounds: intact 1 kOhm, blown 10 kOhm, open with both switches off. They
* change only while the part is off, at 79, 89 and 151 us. 1 pF of pin and wire each.
.model link_sw sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
.subckt fuse_link pin intact blown
ri pin ni 1k
si ni 0 intact 0 link_sw
rb pin nb 10k
sb nb 0 blown 0 link_sw
cw pin 0 1p
.ends fuse_link
xl0 fuse_t0 ci0 cb0 fuse_link
xl1 fuse_t1 ci1 cb1 fuse_link
xl2 fuse_t2 ci2 cb2 fuse_link
xl3 fuse_t3 ci3 cb3 fuse_link
xl4 fuse_t4 ci4 cb4 fuse_link
xl5 fuse_t5 ci5 cb5 fuse_link
xll fuse_lock cil cbl fuse_link
*           to 79 us   to 89 us   to 151 us   on
* bit 0     intact     open       intact      intact
* bit 1     blown      intact     intact      blown
* bit 2     intact     intact     intact      blown
* bit 3     blown      intact     intact      intact
* bit 4     intact     intact     intact      blown
* bit 5     blown      intact     intact      intact
* lock      blown      open       intact      intact
vci0 ci0 0 pwl(0 1 79u 1 79.01u 0 89u 0 89.01u 1)
vcb0 cb0 0 0
vci1 ci1 0 pwl(0 0 79u 0 79.01u 1 151u 1 151.01u 0)
vcb1 cb1 0 pwl(0 1 79u 1 79.01u 0 151u 0 151.01u 1)
vci2 ci2 0 pwl(0 1 151u 1 151.01u 0)
vcb2 cb2 0 pwl(0 0 151u 0 151.01u 1)
vci3 ci3 0 pwl(0 0 79u 0 79.01u 1)
vcb3 cb3 0 pwl(0 1 79u 1 79.01u 0)
vci4 ci4 0 pwl(0 1 151u 1 151.01u 0)
vcb4 cb4 0 pwl(0 0 151u 0 151.01u 1)
vci5 ci5 0 pwl(0 0 79u 0 79.01u 1)
vcb5 cb5 0 pwl(0 1 79u 1 79.01u 0)
vcil cil 0 pwl(0 0 89u 0 89.01u 1)
vcbl cbl 0 pwl(0 1 79u 1 79.01u 0)

* sense cells; bit 0 (intact in case 1) and lock (blown) through ammeters for their currents
vam0 vccd vccd0 0
vaml vccd vccdl 0
xs0 vccd0 0 rd fuse_t0 q0 ft_fuse_sense
xs1 vccd 0 rd fuse_t1 q1 ft_fuse_sense
xs2 vccd 0 rd fuse_t2 q2 ft_fuse_sense
xs3 vccd 0 rd fuse_t3 q3 ft_fuse_sense
xs4 vccd 0 rd fuse_t4 q4 ft_fuse_sense
xs5 vccd 0 rd fuse_t5 q5 ft_fuse_sense
xsl vccdl 0 rd fuse_lock lock_q ft_fuse_sense
cw_q0 q0 0 5f
cw_q1 q1 0 5f
cw_q2 q2 0 5f
cw_q3 q3 0 5f
cw_q4 q4 0 5f
cw_q5 q5 0 5f
cw_ql lock_q 0 5f

* Trip: one more cell, with rd held high; its link is swept at DC after the transient
xtrip vccd 0 vccd link_t q_t ft_fuse_sense
rlink_t link_t 0 3k

* frame logic as RTL in Verilator, the whole macro's library; d_cosim lists vector bits MSB
* first. pd, por_n and vsync_in stay at their running levels.
vpd pd 0 0
vpor por_n 0 {vccd}
vvs vsync_in 0 0
abridge_in [clk en pd por_n test_short vsync_in t0 t1 t2 t3 t4 t5 q0 q1 q2 q3 q4 q5 lock_q]
+ [clk_d en_d pd_d por_d ts_d vs_d t0_d t1_d t2_d t3_d t4_d t5_d q0_d q1_d q2_d q3_d q4_d q5_d lock_q_d] in_bridge
.model in_bridge adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=0.1n fall_delay=0.1n
alogic [lock_q_d q5_d q4_d q3_d q2_d q1_d q0_d t5_d t4_d t3_d t2_d t1_d t0_d vs_d ts_d por_d pd_d en_d clk_d]
+ [locked_d code5_d code4_d code3_d code2_d code1_d code0_d rd_d preset_d en_a_d tick_d vsync_out_d] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/logic/logic_rtl.so"

* read strobe as a kit-cell driver into the wire to seven cells; the rest observed
abridge_out [rd_d locked_d code5_d code4_d code3_d code2_d code1_d code0_d tick_d]
+ [rd_src locked code5 code4 code3 code2 code1 code0 tick] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n
rrd rd_src rd 1k
cw_rd rd 0 50f

.save v(vccd) v(clk) v(en) v(rd) v(locked) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(tick)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(lock_q) v(q_t) v(fuse_lock) i(vam0) i(vaml)
.tran 10n 168u 0 50n

.control
run
let half = 0.5*v(vccd)[0]
let errors = 0

* Code, lock and read strobe after each event: times in us, then the values that must be read
*  0 off before the first wake; 1 during case 1's read; 2 after it; 3 case 2's pins;
*  4 case 3; 5 case 4; 6 case 5; 7 case 5's read at its terminal count; 8 after it;
*  9 off during case 6's read; 10 the next wake, before its read ends; 11 after it
compose at_us values 3 7.5 9.5 76 85.5 95.5 105.5 133 137.5 157 163 165.5
compose want_code values 63 63 42 63 1 11 0 0 0 63 63 22
compose want_lock values 1 1 1 1 1 0 0 0 0 1 1 0
compose want_rd values 0 1 0 0 0 0 0 1 0 0 1 0
let k = 0
while k < length(at_us)
  let t_check = at_us[k]*1e-6
  let missing = 0
  let code_read = 0
  let weight = 1
  foreach node code0 code1 code2 code3 code4 code5
    let level = -1
    meas tran level find v($node) at=$&t_check
    if level < -0.5
      let missing = 1
    end
    if level > half
      let code_read = code_read + weight
    end
    let weight = 2*weight
  end
  let lock_level = -1
  let rd_level = -1
  meas tran lock_level find v(locked) at=$&t_check
  meas tran rd_level find v(rd) at=$&t_check
  let lock_read = 0
  if lock_level > half
    let lock_read = 1
  end
  let rd_read = 0
  if rd_level > half
    let rd_read = 1
  end
  let code_want = want_code[k]
  let lock_want = want_lock[k]
  let rd_want = want_rd[k]
  if missing = 1 | lock_level < -0.5 | rd_level < -0.5
    let errors = errors + 1
    echo "check $&k at $&t_check s: not simulated"
  else
    if code_read <> code_want | lock_read <> lock_want | rd_read <> rd_want
      let errors = errors + 1
      echo "check $&k at $&t_check s: code $&code_read, locked $&lock_read, rd $&rd_read; want $&code_want, $&lock_want, $&rd_want"
    end
  end
  let k = k + 1
end

* case 1: tick_out stays low from the wake to 2^5 periods after the read (8.5 + 64 us)
let tick_max = 10
meas tran tick_max max v(tick) from=4u to=73u
if tick_max > half
  let errors = errors + 1
  echo "case 1: tick_out moved, the short divider was taken on a locked part"
end

* case 5: tick_out rises on the 8th rise after the wake (114.5 us), falls on the 16th
* (130.5 us) and rises on the 24th (146.5 us)
let t_tick1 = -1
let t_tick2 = -1
let t_tick3 = -1
meas tran t_tick1 when v(tick)=$&half rise=1 from=100u
meas tran t_tick2 when v(tick)=$&half fall=1 from=100u
meas tran t_tick3 when v(tick)=$&half rise=2 from=100u
if abs(t_tick1 - 114.5u) > 0.5u
  let errors = errors + 1
  echo "case 5: first tick_out rise at $&t_tick1 s, want 114.5 us"
end
if abs(t_tick2 - 130.5u) > 0.5u
  let errors = errors + 1
  echo "case 5: first tick_out fall at $&t_tick2 s, want 130.5 us"
end
if abs(t_tick3 - 146.5u) > 0.5u
  let errors = errors + 1
  echo "case 5: second tick_out rise at $&t_tick3 s, want 146.5 us"
end

* Each sense output 1 us into each read equals its value as the read ends, and holds for
* 1 us after rd falls: reads from 4, 80, 90, 100, 130.5 and 160 us
compose rd_from values 4 80 90 100 130.5 160
compose rd_to values 8.5 84.5 94.5 104.5 136.5 164.5
let q_errors = 0
let k = 0
while k < length(rd_from)
  let t_early = (rd_from[k] + 1)*1e-6
  let t_end = (rd_to[k] - 0.05)*1e-6
  let t_after = (rd_to[k] + 1)*1e-6
  foreach node q0 q1 q2 q3 q4 q5 lock_q
    let q_early = -1
    let q_end = -1
    let q_after = -1
    meas tran q_early find v($node) at=$&t_early
    meas tran q_end find v($node) at=$&t_end
    meas tran q_after find v($node) at=$&t_after
    if q_early < -0.5 | q_end < -0.5 | q_after < -0.5
      let q_errors = q_errors + 1
    else
      if abs(q_early - q_end) > 0.1*half | abs(q_after - q_end) > 0.1*half
        let q_errors = q_errors + 1
        echo "$node: $&q_early V 1 us into the read ending at $&t_end s, $&q_end V at its end, $&q_after V 1 us later"
      end
    end
  end
  let k = k + 1
end

* Bit 0's cell: mean current over each read from 1.5 us after rd rises to its end, largest of
* the reads. Idle: bit 0's and the lock's cell (q low and high) over case 1 from 31.5 us after
* its read, the larger. Each mean is taken in two halves, which must agree: within 2% for a
* read, 20% or 20 pA idle.
let read_ua = 0
let read_missing = 0
let k = 0
while k < length(rd_from)
  let t_from = (rd_from[k] + 1.5)*1e-6
  let t_to = (rd_to[k] - 0.2)*1e-6
  let t_mid = 0.5*(t_from + t_to)
  let i_first = -1
  let i_second = -1
  meas tran i_first avg i(vam0) from=$&t_from to=$&t_mid
  meas tran i_second avg i(vam0) from=$&t_mid to=$&t_to
  if i_first < -0.5 | i_second < -0.5
    let read_missing = 1
  else
    if abs(i_first - i_second) > 0.02*i_second
      let read_missing = 1
      echo "read current of bit 0's cell not settled in the read ending at $&t_to s: $&i_first A, then $&i_second A"
    end
  end
  if 0.5e6*(i_first + i_second) > read_ua
    let read_ua = 0.5e6*(i_first + i_second)
  end
  let k = k + 1
end
if read_missing = 1
  echo "read current: a read of bit 0's cell was not simulated or not settled; no figure"
else
  print read_ua
end
let off_na = 0
let idle_missing = 0
foreach ammeter vam0 vaml
  let i_first = -1
  let i_second = -1
  meas tran i_first avg i($ammeter) from=40u to=55u
  meas tran i_second avg i($ammeter) from=55u to=70u
  if i_first < -0.5 | i_second < -0.5
    let idle_missing = 1
  else
    if abs(i_first - i_second) > 0.2*abs(i_second) & abs(i_first - i_second) > 20e-12
      let idle_missing = 1
      echo "idle current through $ammeter not settled: $&i_first A, then $&i_second A"
    end
  end
  if 0.5e9*(i_first + i_second) > off_na
    let off_na = 0.5e9*(i_first + i_second)
  end
end
if idle_missing = 1
  echo "idle current: not simulated or not settled; no figure"
else
  print off_na
end

* the lock link blown (10 kOhm) during case 1's read
let link_v = -1
meas tran link_v max v(fuse_lock) from=4u to=8.5u
if link_v > 0
  let link_mv = 1000*link_v
  print link_mv
end

* a sense output late or not held is a wrong read too
print q_errors
let errors = errors + q_errors
print errors

* trip: the extra cell's link from 1 to 10 kOhm at DC; q_t low at first, high at last, one rise
dc rlink_t 1k 10k 5
let half_dc = 0.5*v(vccd)[0]
let q_first = -1
let q_last = -1
let r_trip = -1
let r_second = -1
meas dc q_first find v(q_t) at=1k
meas dc q_last find v(q_t) at=10k
meas dc r_trip when v(q_t)=$&half_dc cross=1
meas dc r_second when v(q_t)=$&half_dc cross=2
if q_first < -0.5 | q_first > 0.1*half_dc | q_last < 1.9*half_dc | r_trip < 0 | r_second > 0
  echo "trip: the cell does not rise once from 0 at 1 kOhm to 1 at 10 kOhm; no figure"
else
  let trip_kohm = r_trip/1000
  print trip_kohm
end
rusage time
.endc
.end
