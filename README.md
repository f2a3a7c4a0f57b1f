# terminal-frame-timer

terminal-frame-timer is a SKY130 hard macro that caps a network camera's video at a trimmed frame
limit of 8.0 to 9.0 frames per second. Its timebase is an on-chip RC relaxation oscillator with
voltage averaging feedback (VAF), which the host cannot reprogram: the period is set by a
poly resistor, a MIM capacitor and a resistor ratio, not by comparator delay or a current source.
A divider of 2^14 oscillator cycles opens a window once per interval, and only a Vsync that rises
while the window is open reaches `vsync_out`, whole.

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
       ^ chg/rst, trim[5:0]   v                                    |          |
       +----------------[ft_osc_switch]-- vosc mux (ra or rb) -----+          |
                          RS latch, cell drivers, preset switches, clk        |
                               | clk                                          |
                               v                                              |
   en, pd, por_n -------->[frame_logic: sky130_fd_sc_hd, vccd]--en_a, preset--+
   vsync_in ------------->  2^14 (2^4) divider, blocking latch  --> vsync_out, tick_out
```

Each half-cell charges from 0 V through its timing resistor R while the other is reset. The
charging cell's node is also the input of the averaging integrator (R1 = 5 R into the virtual
ground at vref, C1 = 4 pF), which moves the comparators' threshold vc until the average of the
ramp equals vref. The half-period then depends only on R, C and the ratio alpha = vref/vdda, so
neither supply nor comparator delay enters the period to first order. The divider's two poly
materials give alpha a temperature coefficient that cancels most of the timing resistor's.

## Results

Every figure below comes from the CI run (`.ci/run`, that is `make check`, on a clean clone with
an empty HOME) of commit 8976590 on 2026-12-25, unless another run is named; doc/signoff_results.md
holds that run's two tables as signoff wrote them, and doc/datasheet.md gives the macro's datasheet
with its main curves from the same run. The oscillator core is drawn
(layout/ft_osc_core.tcl, plot in doc/ft_osc_core.png): its DRC is clean, its LVS matches, and every
bench that holds the core simulates its extracted netlist (capacitance only), marked "extracted"
below. The amplifier benches hold the amplifier with the divider, the bias and copies of the
core's R1 and C1 devices, from their schematics. In the frame, wakeup and supply benches the frame
logic is its RTL, co-simulated in Verilator; the supply bench takes the logic's vccd current from
its kit-cell netlist on transistors, clocked by the core's settled clock. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.9 V, 100 C, res and cap low).

| row | limit | worst figure | where | netlist | bench |
|---|---|---|---|---|---|
| 1 supply drift, 1.7 and 1.9 V against 1.8 V, code 32 | within 1% | -0.235% | ff_hot | extracted | core_supply |
| 1 the same, 8 fixed-seed mismatch samples | within 1% | -0.180% | tt, sample 5 | extracted | core_supply |
| 2 temperature drift, -40 and 100 C against 27 C, code 32 | within 2.5% (stretch 1.5%) | +1.279% | ff_hot | extracted | core_temp |
| 2 the same, 8 fixed-seed mismatch samples | within 2.5% | +1.275% | tt, sample 4 | extracted | core_temp |
| 3 frame limit after trim over the grid, 1.7 to 1.9 V, -40 to 100 C | 8.0 to 9.0 Hz | 8.257 Hz (8.257 to 8.671; margins +3.22%, +3.65%) | ff_hot, film 1.2, MIM nom, 1.9 V, 100 C | model | trim_model |
| model period against the drawn core, codes 0, 32 and 63 | within 1% | -0.359% (-0.359 to +0.209%) | ff_hot, code 32 | model against extracted | trim_model |
| 4 enabled current, both supplies and ibias | at most 25 uA (tt) | 11.08 uA | tt | extracted core, kit-cell logic | supply |
| 5 disabled analog current (reset, and off from running by en, pd, por_n) | at most 300 nA | 8.64 nA | ff_hot | extracted | standby |
| 6 wake-up, en to every period within 1% | at most 500 us | 62.8 us | ff_hot | extracted | wakeup |
| 7 vdda current excursion, 10 Ohm feed | at most 100 uA | 67.0 uA (40.4 on the schematic core) | tt | extracted core, RTL logic | supply |
| amplifier input noise at 100 Hz (stretch) | at most 1000 nV/rtHz | 371 nV/rtHz | ff_hot | schematic | amp_noise |
| wrong Vsync decisions, wake-up and three frames | 0 | 0 at every corner | | extracted | frame |
| averaging loop phase margin (amp_stability) | at least 45 deg | 63.8 deg | ff_hot | schematic | amp_loop |
| logic bench failures (reset, power-up from random states, tick spacing, widths, decision edge, off toggles) | 0 | 0, on the RTL and the Yosys netlist | | model with the logic | logic |
| flow slack, setup, hold, recovery and removal, 5% derate | at least 0 ns | 0.229 ns (hold); pass recovery (R3) 1.841 ns | fast Liberty corner | routed netlist | flow |
| flow violations (routing, antenna, unrouted, placement) | 0 | 0 | | routed layout | flow |
| own: amplifier DC gain | at least 70 dB | 93.0 dB | ff_hot | schematic | amp_loop |
| own: drop across the vosc mux over each ramp | at most 1 mV | 0.171 mV | ff_hot | extracted (both configurations) | mux_drop |
| own: vc's step at preset release | within 10 mV | -7.9 mV | ss_cold | extracted | wakeup |
| own: overshoot after release, of the step | at most 20% | 9.9% | tt | extracted | wakeup |
| own: error decay per clk cycle after release | at most 0.9 | 0.775 | ss_cold | extracted | wakeup |
| own: logic bench on the flow's routed netlist | 0 | 0 | | routed netlist | flow |
| own: model against the drawn core at tt alone (the divider fault's row) | within 1% | +0.209% | tt | model against extracted | trim_model |
| drawn core: DRC errors, LVS | 0, match | 0, match; 162,930 um2 | | layout | signoff/ft_osc_core.toml |

Other figures, at tt on the extracted core unless named: period 4.217 us at code 0, 8.050 us at
code 32 and 11.712 us at code 63; the production trim search on the model picks code 24 for the
nominal part at tt (8.571 Hz read on tick_out), and codes 7 to 59 over row 3's grid and the three
corners (doc/datasheet.md); the trim range covers row 3's grid
with +22.9% margin at its slow end and +9.2% at its fast end after drift and a trim step (+20.9%
and +6.0% with the rows' full drift), from `make trim-extremes` (doc/trim_extremes.md, commit
76f224b). At the crossings of the ranges (`make crossings`, doc/crossings.md, commit 5af9d8e)
every row holds except vc's step at preset release, which reaches -17.5 and +13.4 mV at six of the
eight crossings (open in signoff/pending after three recorded attempts). CI took 1302 s of wall
time on 8 cores and 135.9 ngspice CPU-minutes (trim_model 24.9 of them, with its planted fault at
tt), as .ci/run printed on the clean clone of commit 8976590 with an empty HOME. Every planted fault
was caught in that run: integrator_polarity and logic_open_not_cleared by function_tt,
logic_open_not_cleared_bench by logic_bench (513 failures), divider_top_short by
model_agreement_tt (+3.12%), and the layout fault amp_pair_half_miswired by LVS.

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
| t0 to t5 | input | vdda level | trim code, one for both half-cells; each 1 adds capacitance, so it can only lower the limit |
| test_short | input | vccd | 1: divider of 2^4 cycles instead of 2^14 (production test only; tie low) |
| vsync_in | input | vccd | frame sync from the imager, active high, 1 us wide or more |
| vsync_out | output | vccd | vsync_in delayed by about 10 ns, only for allowed pulses, whole |
| tick_out | output | vccd | divider MSB: a square wave of 2^14 (2^4) cycles while vsync_in is low |

The macro runs only with en = 1, pd = 0 and por_n = 1. Off, it blocks: `vsync_out` is held low,
the analog blocks draw no current and the logic is held in reset. There is no pass-through, so
switching the macro off can never raise the frame rate. After wake-up the first Vsync passes
only a full interval later. For production trim, `vsync_in` is held low, so that `tick_out`
repeats every 2^N cycles undisturbed by passing Vsyncs.

## Using it

Two commands set everything up on a fresh machine of this project's kind (Debian with the SKY130
kit in `$PDK_ROOT`, ngspice, xschem, Yosys, Icarus Verilog, Verilator and `signoff` on the path):

```
make demo     # the whole macro at typical: wake-up and Vsync blocking, as decisions and periods
make check    # tests of the project's own code, then the sign-off of every configuration
```

Records too long for CI are make targets, run by hand, whose results are committed:
`make trim-extremes` (the trim range at the ends of row 3's grid, on the extracted core:
doc/trim_extremes.md) and `make crossings` (each block's shortest bench at the crossings of the
supply, temperature, process and passive ranges, and with vdda and vccd apart: doc/crossings.md).

`signoff` is a tool the project needs: it is the project's sign-off, and it runs the benches at
each corner and holds every figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`.

`make netlist` writes the leaf cells' SPICE from their xschem schematics. `make layout` draws the
oscillator core with one Magic script of the kit's device generators (layout/ft_osc_core.tcl);
signoff/ft_osc_core.toml checks its DRC and LVS and simulates it extracted, and every bench of
signoff/frame_timer.toml that holds the core simulates that extracted netlist. `make logic`
synthesises the frame logic with Yosys onto sky130_fd_sc_hd cells and writes it as a SPICE
netlist of kit cells, which the supply bench simulates on transistors. It also builds the RTL,
with the frame bench's Vsync source and checker, into d_cosim libraries with Verilator, which the
frame, wakeup, standby and supply benches co-simulate with the transistor-level core.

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
| xschem/ | leaf cells: ft_halfcell, ft_comparator, ft_vaf_amp, ft_vref_div, ft_bias, ft_osc_switch |
| spice/ | hand-written levels above them: ft_osc_core, frame_timer |
| layout/ | the oscillator core's layout script (Magic, kit generators and straight wires) |
| crossings/ | the corners of the crossings run (make crossings) |
| rtl/ | frame_logic.sv |
| model/ | the oscillator's real-number model and its generated tt parameters |
| scripts/ | logic synthesis and its SPICE writer, the OpenROAD flow, the trim-extremes and crossings records, the layout and datasheet plots |
| benches/ | ngspice decks, one for each row, the frame bench's Vsync source and checker, the trim_model bench and the logic bench |
| signoff/ | the two configurations (the macro, and the drawn core), the locked limits and the list of open items |
| tests/ | tests of the project's own scripts and logic, and the planted faults |
| doc/ | datasheet and its plots (doc/plots/), design review, design failures, the sign-off tables, the trim-extremes and crossings records, the drawn core's plot |
