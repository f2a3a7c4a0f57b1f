# terminal-frame-timer

terminal-frame-timer is a SKY130 hard macro that caps a network camera's video at a trimmed frame
limit of 8.0 to 9.0 frames per second. Its timebase is an on-chip RC relaxation oscillator with
voltage averaging feedback (VAF), which the host cannot reprogram: the period is set by a
poly resistor, a MIM capacitor and a resistor ratio, not by comparator delay or a current source.
A divider of 2^14 oscillator cycles opens a window once per interval, and only a Vsync that rises
while the window is open reaches `vsync_out`, whole. The trim code comes from seven chip fuse
links (six code bits and a lock), which the macro reads at wake and at the start of every
interval. The trim pins are ORed into the fuse code, so the host can lower the limit but never
raise it, and the short test divider is honoured only while the lock link is intact.

## Block diagram

```
 ibias 1 uA ->[ft_bias]--ib_ca, ib_cb, ib_amp (1 uA each)--------------------+
                 ^ en_a                                                       |
 vdda ->[ft_vref_div]--vref (0.40 vdda)------+------------+                   |
                 \-----vpre (settled vc)     |            | preset:           |
                                             v            | vx->vref, vc->vpre|
  +-------------+ ra  [ft_comparator A]<--vc--[ft_vaf_amp]--vx--R1--vosc      |
  |ft_halfcell A|---->|+  -|<---------+     |____C1____|    (5 R)  ^          |
  +-------------+     cmp_a           |    inverting integrator    |          |
  +-------------+ rb  [ft_comparator B]                            |          |
  |ft_halfcell B|---->|+  -|                                       |          |
  +-------------+     cmp_b --+                                    |          |
       ^ chg/rst, code[5:0]   v                                    |          |
       +----------------[ft_osc_switch]-- vosc mux (ra or rb) -----+          |
                          RS latch, cell drivers, preset switches, clk        |
                               | clk (slow edges, vdda)                       |
                               v                                              |
                  [ft_clk_schmitt, vccd: squared, 0.6 V hysteresis]           |
                               | clk_sq                                       |
                               v                                              |
   en, pd, por_n -------->[frame_logic: sky130_fd_sc_hd, vccd]--en_a, preset--+
   vsync_in ------------->  2^14 (2^4) divider, blocking latch  --> vsync_out, tick_out
   t0..t5, test_short --->  read sequence, code = fuse | pins   --> locked
   (pull-downs)              |fuse_rd   ^fuse_q, lock_q     |code[5:0] to both half-cells
                             v          |
   fuse_t0..t5, fuse_lock -->[ft_fuse_sense x7, vccd] (ft_fuse_bank)
   (chip fuse links to vssd)
```

The whole macro is drawn (layout/frame_timer.tcl; plot doc/frame_timer.png), 244.92 x 907.38 um,
0.222 mm2, origin at its lower left; its LEF abstract is build/macro/frame_timer.lef, which `make`
writes:

```
 top edge: en pd por_n vsync_in vsync_out tick_out locked   t0..t5 test_short  vssd vccd   fuse_t0..t5 fuse_lock
 +--------------------------------------------------------------------------------------------+
 | guard ring: p+ substrate tap on vssa                                                         |
 |  +-- isosub: the logic band's own substrate, tied to vssd by its blocks' taps ------------+  |
 |  |  [ft_clk_schmitt]  [frame_logic, routed by the flow]  [ft_fuse_bank: 7 x ft_fuse_sense  |  |
 |  |   7.6 x 6.2 um      92.92 x 92.48 um, met5 straps      and the trim pins' pull-downs]   |  |
 |  |                     sideways to the bank's stripes     121.4 x 129.2 um                 |  |
 |  +-----------------------------------------------------------------------------------------+  |
 +--------------------------------------------------------------------------------------------+
 vdda vssa ibias <- channel: metal3 tracks from the core's ports to the left edge and the logic
 +------------------------------------------+
 | ft_osc_core, drawn: 222.2 x 754.2 um     |
 | (half-cells, MIM arrays, R1, amplifier,  |
 |  comparators, switch, divider, C1)       |
 +------------------------------------------+
```

Each half-cell charges from 0 V through its timing resistor R while the other is reset. The
charging cell's node is also the input of the averaging integrator (R1 = 5 R into the virtual
ground at vref, C1 = 4 pF), which moves the comparators' threshold vc until the average of the
ramp equals vref. The half-period then depends only on R, C and the ratio alpha = vref/vdda, so
neither supply nor comparator delay enters the period to first order. The divider's two poly
materials give alpha a temperature coefficient that cancels most of the timing resistor's, with
the heads of the res_high_po segments a share small enough that either of the kit's two head
models gives about the same drift. The core's clk keeps its slow, current-starved edges on vdda;
a Schmitt stage on vccd squares it at the logic's input.

## Results

Every figure below comes from the CI run (`.ci/run`: `make demo`, and `make check` once the demo's
build is done, on a clean clone with an empty HOME) of commit 8249111 on 2026-12-26, unless another
run is named; doc/signoff_results.md holds that run's four tables as signoff wrote them, and
doc/datasheet.md gives the macro's datasheet. The whole macro is drawn (layout/frame_timer.tcl,
plot doc/frame_timer.png) from the oscillator core (layout/ft_osc_core.tcl, doc/ft_osc_core.png),
the fuse sense cell, the bank of seven with the pins' pull-downs and the clock squarer
(layout/ft_fuse_sense.tcl), and the logic's block routed by the flow: its DRC is clean, its LVS
matches with the logic as the flow's routed netlist of kit cells, and its read at wake is simulated
on the whole macro extracted (signoff/frame_timer_macro.toml). Every bench that holds the core, the
sense cell or the squarer simulates their extracted netlists (capacitance only), marked
"extracted" below. signoff marks "on the schematic" the rows of the benches that also hold a part
with no layout of its own in the bench: the amplifier benches (the amplifier with the divider, the
bias and copies of the core's R1 and C1, from their schematics), trim_model (the divider, the
timing chain and the bias at DC), supply (the logic's kit-cell netlist) and clk_edge and
clk_schmitt (the kit's clock buffer as the load). In the frame, wakeup, standby and supply benches
the frame logic is its RTL, co-simulated in Verilator, behind the clock squarer, and the seven
sense cells read intact links at wake; the supply bench takes the logic's vccd current from its
kit-cell netlist on transistors, clocked by the core's settled clock. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.9 V, 100 C, res and cap low).

| row | limit | worst figure | where | netlist | bench |
|---|---|---|---|---|---|
| 1 supply drift, 1.7 and 1.9 V against 1.8 V, code 32 | within 1% | -0.227% | ff_hot | extracted | core_supply |
| 1 the same, 8 fixed-seed mismatch samples | within 1% | -0.162% | tt, sample 4 | extracted | core_supply |
| 2 temperature drift, -40 and 100 C against 27 C, code 32 | within 2.5% (stretch 1.5%) | +1.480% | ff_hot | extracted | core_temp |
| 2 the same, 8 fixed-seed mismatch samples | within 2.5% | +1.472% | tt, sample 7 | extracted | core_temp |
| 2 the same with the discrete model's res_high_po head coefficients (record, not CI) | within 2.5% | +2.125% | ff_hot | extracted | make head-models, commit fb12928 |
| 3 frame limit after trim over the grid, 1.7 to 1.9 V, -40 to 100 C | 8.0 to 9.0 Hz | 8.206 Hz (8.206 to 8.638; margins +2.57%, +4.03%) | tt, film 1.0, MIM high, 1.9 V, 100 C | model | trim_model |
| model period against the drawn core, codes 0, 32 and 63 | within 1% | +0.541% (-0.374 to +0.541%) | tt, code 0 | model against extracted | trim_model |
| 4 enabled current, both supplies and ibias, with the sense cells | at most 25 uA (tt) | 10.87 uA | tt | extracted core, sense cells, squarer; kit-cell logic | supply |
| 5 disabled current: vdda, ibias and the seven sense cells (reset, and off from running by en, pd, por_n) | at most 300 nA | 9.78 nA | ff_hot | extracted core, sense cells, squarer | standby |
| 6 wake-up, en to every period within 1%, the read at wake included | at most 500 us | 150.6 us | ss_cold | extracted core, sense cells, squarer; RTL logic | wakeup |
| 7 vdda current excursion, 10 Ohm feed | at most 100 uA | 69.5 uA | tt | extracted core, sense cells, squarer; RTL logic | supply |
| amplifier input noise at 100 Hz (stretch) | at most 1000 nV/rtHz | 413 nV/rtHz | ff_hot | schematic | amp_noise |
| wrong Vsync decisions, wake-up and three frames, unburnt part with test_short high | 0 | 0 at every corner | | extracted core, sense cells, squarer; RTL logic | frame |
| averaging loop phase margin (amp_stability) | at least 45 deg | 63.8 deg | ff_hot | schematic | amp_loop |
| logic bench failures (reset, power-up from random states, tick spacing, widths, decision edge, off toggles, fuse patterns, test_short toggles, off during a read) | 0 | 0, on the RTL and the Yosys netlist | | model with the logic | logic |
| flow slack, setup, hold, recovery and removal, 5% derate | at least 0 ns | 0.251 ns (hold) | fast Liberty corner | routed netlist | flow |
| flow violations (routing, antenna, unrouted, placement) | 0 | 0 | | routed layout | flow |
| own: clk squarer's output edge, 10 to 90%, into clkbuf_4 | at most 1.5 ns | 0.776 ns | ss_cold | extracted core's clk, extracted squarer | clk_edge |
| own: clk squarer's hysteresis | at least 250 mV | 583 mV | ff_hot | extracted squarer | clk_schmitt |
| own: extra clk_buf rises with vccd/vssd ringing 300 mV against vssa | 0 | 0 at every corner | | extracted core's clk, extracted squarer, clkbuf_4 | clk_edge |
| own: fuse read errors (six cases: locked part with pins and test_short, open links, unlocked part with pins and with test_short, off during a read) | 0 | 0 at every corner | | extracted sense cells, RTL logic | fuse_read |
| own: sense trip resistance | 2 to 5 kOhm | 2.86 to 3.50 kOhm | ff_hot, ss_cold | extracted | fuse_read |
| own: the same, 8 fixed-seed mismatch samples | 2 to 5 kOhm | 2.89 to 3.45 kOhm | tt, samples 6 and 3 | extracted | fuse_read |
| own: sense read current, one cell | at most 20 uA | 13.2 uA | ff_hot | extracted | fuse_read |
| own: sense current outside a read, one cell | at most 1 nA | 0.164 nA | ff_hot | extracted | fuse_read |
| own: a blown link's pin during the read | at most 300 mV | 71.6 mV | ff_hot | extracted | fuse_read |
| own: smallest period step for one added trim bit, all 64 codes | at least 0.01% | +1.014% | ff_hot | model | trim_model |
| own: amplifier DC gain | at least 70 dB | 93.0 dB | ff_hot | schematic | amp_loop |
| own: drop across the vosc mux over each ramp | at most 1 mV | 0.170 mV | ff_hot | extracted (both configurations) | mux_drop |
| own: vc's step at preset release | within 10 mV | +8.1 mV | ff_hot | extracted core | wakeup |
| own: overshoot after release, of the step | at most 20% | 0.06% | tt | extracted core | wakeup |
| own: error decay per clk cycle after release | at most 0.9 | 0.794 | ff_hot | extracted core | wakeup |
| own: logic bench on the flow's routed netlist | 0 | 0 | | routed netlist | flow |
| own: model against the drawn core at tt alone (the divider fault's row) | within 1% | +0.541% | tt | model against extracted | trim_model |
| drawn core: DRC errors, LVS | 0, match | 0, match; 167,580 um2 | | layout | signoff/ft_osc_core.toml |
| drawn macro: DRC errors, LVS, LEF | 0, match, every pin | 0; 3508 devices and 26 ports match; LEF of 26 pins | | layout | signoff/frame_timer_macro.toml |
| drawn macro: area (the architecture's target) | at most 250,000 um2 | 222,236 um2, the core 75% of it | | layout | signoff/frame_timer_macro.toml |
| own: read at wake on the extracted macro, wrong bits and missing edges (code 42, lock intact) | 0 | 0 at tt in CI; 0 at ss_cold and ff_hot (record on commit ceaf6ab) | | extracted macro, kit-cell logic | macro_wake |
| drawn sense cell and squarer: DRC errors, LVS | 0, match | 0, match; 1,785.6 and 47.1 um2 | | layout | signoff/ft_fuse_sense.toml |
| own: trip of the drawn sense cell alone; hysteresis of the drawn squarer alone | 2 to 5 kOhm; at least 250 mV | 2.865 to 3.495 kOhm; 583 to 640 mV | ff_hot, ss_cold | extracted | fuse_trip, clk_schmitt |

Other figures, at tt on the extracted core unless named: period 3.980 us at code 0, 9.021 us at
code 32 and 13.827 us at code 63; the production trim search on the model, on the pins of an
unburnt part, picks code 20 for the nominal part at tt (8.4963 Hz read on tick_out), and codes 2
to 61 over row 3's grid and the three corners (doc/datasheet.md). A trim pin held high draws
0.92 to 0.99 uA through its pull-down, and the seven sense cells draw 0.24 to 1.1 nA together
while the macro runs (supply, its core deck). Row 2 under the kit's discrete res_high_po head
model, whose heads carry a temperature coefficient that the combined models leave out, is
+1.967/+2.101% (tt), +2.031/+2.046% (ss_cold) and +1.987/+2.125% (ff_hot) at -40/100 C, and alpha's
sensitivity to the head coefficient is 0.16 (0.29 before the divider's redesign), from
`make head-models` on commit fb12928 (doc/head_models.md): row 2 holds under both of the kit's
descriptions, the stretch row's 1.5% under the combined models only. The trim range covers row
3's grid with +10.31% margin at its slow end and +8.00% at its fast end after drift and a trim
step (+9.10% and +4.82% with the rows' full drift), from `make trim-extremes` on commit 1880b9c
(doc/trim_extremes.md). At the crossings of the ranges (`make crossings` on commit 366515f,
doc/crossings.md) every row holds except vc's step at preset release (+13.6, +28.8 and -10.6 mV at
four of the eight crossings) and, at two more, its overshoot read against a -0.33 mV step
(1134% and 1157%); both are open in signoff/pending after four recorded attempts. The macro's
read at wake, judged at tt in CI, also gave 0 errors at ss_cold and ff_hot (the read ending 41.70
and 27.91 us after en, against 34.58 us at tt), run with `signoff sim` on the clean clone of
commit ceaf6ab, whose layout is that of 8249111. CI took 5105 s of wall time and 656.9 ngspice
CPU-minutes (core_supply 140.0, core_temp 137.3, frame 104.2 with the demo's run, supply 74.0,
trim_model 73.5, wakeup 46.0, macro_wake 23.3), as .ci/run printed on the clean clone of commit
8249111 with an empty HOME, against a budget of 30 minutes and an aim of 150 CPU-minutes: both
missed. On that host each bench took 1.7 (macro_wake) to 3.5 (core_supply) times its ngspice CPU
time in the clean-clone run of 7862dcc, which took 1884 s and 232.0 CPU-minutes with one more set
of mux_drop runs (doc/failures.md, doc/design_review.md). Every planted fault was caught in the run of 8249111:
integrator_polarity by function_tt (10 wrong decisions), logic_open_not_cleared_bench by
logic_bench (1484 failures), divider_top_short by model_agreement_tt (+4.99%),
fuse_ref_link_swapped by fuse_read_errors (12 at every corner), and the layout faults
amp_pair_half_miswired (the core), macro_code_wires_swapped and macro_isosub_dropped (the macro;
the last as vssa and vssd shorted through the substrate) by LVS.

Rows not met yet, and parts of the specification not built yet, are listed in `signoff/pending`,
which `make check` prints.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdda, vssa | supply | 1.7 to 1.9 V | oscillator core |
| vccd, vssd | supply | 1.7 to 1.9 V | frame logic |
| ibias | input, current sink | vdda | 1 uA reference; opened while off |
| en | input | vccd | functional enable; 0: off |
| pd | input | vccd | power-down; 1: off |
| por_n | input | vccd | chip power-on reset, active low; 0: off |
| t0 to t5 | input, pull-down | vccd | trim pins, ORed into the fuse code: each 1 adds capacitance, so they can only lower the limit; open reads 0 |
| test_short | input, pull-down | vccd | 1: divider of 2^4 cycles instead of 2^14, honoured only while the lock link is intact and taken as a read ends (production test only); open reads 0 |
| fuse_t0 to fuse_t5 | analog | vccd | one terminal of a code fuse link whose other terminal is vssd: intact (at most 1 kOhm) reads 0, blown (at least 10 kOhm) or open reads 1 |
| fuse_lock | analog | vccd | the lock fuse link, as fuse_t0 |
| vsync_in | input | vccd | frame sync from the imager, active high, 1 us wide or more |
| vsync_out | output | vccd | vsync_in delayed by about 10 ns, only for allowed pulses, whole |
| tick_out | output | vccd | divider MSB: a square wave of 2^14 (2^4) cycles while vsync_in is low |
| locked | output | vccd | 1 once a read found the lock link blown, and from wake until the first read ends |

The macro runs only with en = 1, pd = 0 and por_n = 1. Off, it blocks: `vsync_out` is held low,
the analog blocks and the sense cells draw no current and the logic is held in reset. There is
no pass-through, so switching the macro off can never raise the frame rate. After wake-up the
first Vsync passes only a full interval later.

From wake the applied code is 63 (the lowest limit) and `locked` is 1 until the first read of
the links ends, three clk periods later; the preset then runs eight more periods on the final
code. The links are read again at every terminal count and on the restart after every pass, so
an upset part runs its fuse code from its second interval on. The core starts only through the
preset, so hold the macro off (por_n = 0, en = 0 or pd = 1) until vdda and vccd are up. A power-up
with the macro on can leave the preset count at 11 or more, and the core then gives no clk, so
every Vsync stays blocked until the next off. The applied code is the fuse code OR the pins at all
times: a host that drives a pin high lowers the limit (a mode for slower video), and a pin left
open reads 0.

Production trim runs on an unburnt part (every link intact, so the fuse code is 000000 and the
part unlocked): `vsync_in` held low, the code searched on t0 to t5 while `tick_out` is timed (it
repeats every 2^14 cycles, or 2^4 with test_short = 1), then the chosen code is burnt into the
code links, then the lock link. A read-back shows `locked` = 1 and `tick_out` at the burnt code
with the pins low; from then on test_short does nothing and no pin pattern can shorten an
interval.

## Using it

Two commands set everything up on a fresh machine of this project's kind (Debian with the SKY130
kit in `$PDK_ROOT`, ngspice, xschem, Yosys, Icarus Verilog, Verilator and `signoff` on the path):

```
make demo     # the whole macro at typical: wake-up and Vsync blocking, as decisions and periods
make check    # tests of the project's own code and the sign-off of every configuration
```

Each builds what it reads from source first (the leaf netlists, the logic and its flow, the drawn
blocks and the macro), four recipes at a time. `make check` runs the four sign-off configurations
side by side and then prints the open items; .ci/run installs what they use, runs `make demo`,
starts `make check` once the demo's build is done, and prints the ngspice CPU time and the wall
time.

Records too long for CI are make targets, run by hand, whose results are committed:
`make trim-extremes` (the trim range at the ends of row 3's grid, on the extracted core:
doc/trim_extremes.md), `make head-models` (rows 1 and 2 and the divider under each of the kit's
two res_high_po head models: doc/head_models.md) and `make crossings` (each block's shortest bench at the crossings of the
supply, temperature, process and passive ranges, and with vdda and vccd apart: doc/crossings.md).

`signoff` is a tool the project needs: it is the project's sign-off, and it runs the benches at
each corner and holds every figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`.

`make netlist` writes the leaf cells' SPICE from their xschem schematics. `make layout` draws the
oscillator core with one Magic script of the kit's device generators (layout/ft_osc_core.tcl), the
fuse sense cell, the fuse bank and the clock squarer (layout/ft_fuse_sense.tcl), and the whole
macro from them and the flow's routed logic (layout/frame_timer.tcl), with its LEF abstract
(build/macro/frame_timer.lef). signoff/ft_osc_core.toml and signoff/ft_fuse_sense.toml check the
drawn blocks' DRC and LVS and run a short row on each extracted; signoff/frame_timer_macro.toml
checks the whole macro's DRC, LVS, LEF and area and runs the read at wake on it extracted; every
bench of signoff/frame_timer.toml that holds the core, the sense cell or the squarer simulates
their extracted netlists. `make layout_png` draws doc/ft_osc_core.png and doc/frame_timer.png. `make logic`
synthesises the frame logic with Yosys onto sky130_fd_sc_hd cells and writes it as a SPICE
netlist of kit cells, which the supply bench simulates on transistors. It also builds the RTL,
with the frame bench's Vsync source and checker, into d_cosim libraries with Verilator, which the
frame, wakeup, standby and supply benches co-simulate with the transistor-level core, and the
fuse_read bench with the seven sense cells. `make demo` builds what it reads (the leaf netlists,
the logic and the drawn core) before it runs.

model/ft_osc_model.sv is the oscillator's timed real-number model. The trim_model bench fits its
parameters at each corner from block runs (the divider and the timing chain at DC, the drawn core's
ramps in preset), runs the production trim search on it in Icarus with the frame logic, and checks
it against the drawn core's settled periods. `make model-params` writes its tt parameters to
model/ft_osc_model_tt.params (generated, and marked so), which the logic bench (benches/logic.sh,
the self-checking Icarus bench of frame_logic around the model) reads. `make flow` takes the
frame logic through the kit's stock OpenROAD flow (scripts/flow.sh) to a routed layout in
build/flow, timed at the slow and fast corners. `make datasheet-plots RUN=... RUN_NAME=...` draws
the datasheet's curves from a sign-off run's folder (needs matplotlib).

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: ft_halfcell, ft_comparator, ft_vaf_amp, ft_vref_div, ft_bias, ft_osc_switch, ft_clk_schmitt, ft_fuse_sense (generated by scripts/fuse_sense_schematic.py) |
| spice/ | hand-written levels above them: ft_osc_core, ft_fuse_bank (seven sense cells and the pin pull-downs), frame_timer |
| layout/ | Magic scripts (kit generators and straight wires): the oscillator core, the sense cell with the fuse bank and the clock squarer, the whole macro, their shared procedures, and the logic block's fixed die and pins |
| crossings/ | the corners of the crossings run (make crossings) |
| rtl/ | frame_logic.sv |
| model/ | the oscillator's real-number model and its generated tt parameters |
| scripts/ | the sense cell's schematic writer, logic synthesis and its SPICE writer, the OpenROAD flow and its pin hook, the trim-extremes, head-model and crossings records (the head-model record's divider deck too), the layout and datasheet plots |
| benches/ | ngspice decks, one for each row, the frame bench's Vsync source and checker, the trim_model bench and the logic bench |
| signoff/ | the four configurations (frame_timer: the specification's rows; frame_timer_macro: the whole drawn macro; ft_osc_core and ft_fuse_sense: the drawn blocks), the locked limits and the list of open items |
| tests/ | tests of the project's own scripts and logic, and the planted faults (tests/faults: patches whose first lines say they are deliberate test bugs, on the schematics, the RTL and the layout scripts) |
| doc/ | datasheet and its plots (doc/plots/), design review (findings in design_review.rst, departures from the plan in design_review.md), design failures, the sign-off tables, the trim-extremes, head-model and crossings records, the plots of the drawn core and the drawn macro |
