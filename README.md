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
ground at vref, C1 = 6 pF), which moves the comparators' threshold vc until the average of the
ramp equals vref. The half-period then depends only on R, C and the ratio alpha = vref/vdda, so
neither supply nor comparator delay enters the period to first order. The divider's two poly
materials give alpha a temperature coefficient that cancels most of the timing resistor's.

## Results

Typical corner (tt, 1.8 V, 27 C) unless a corner is named; schematic with estimated wire loads.
Every figure comes from the `signoff` bench named beside it, in the CI run (`make check` on a
clean clone) of commit 4979cad on 2026-12-25; doc/signoff_results.md is that run's table. The core is not drawn yet, so no
figure is from an extracted layout. In the frame and wakeup benches the core is transistors and
the frame logic is its RTL, co-simulated in Verilator; the logic's kit-cell netlist is simulated
on transistors in the supply and standby benches.

| quantity | value | limit | run |
|---|---|---|---|
| frame limit at the chosen code (model) | not built yet | 8.0 to 9.0 Hz | trim model (pending) |
| period, code 32 | 7.833 us | | core_supply, tt |
| period, code 0 | 5.142 us | | frame, tt |
| code for the highest limit not above 8.6 Hz | 24 (8.52 Hz; code 23 gives 8.62 Hz) | window 19 to 25 | interpolated between the two periods above, with 2^14 + 3 cycles an interval |
| enabled supply current, both supplies and ibias | 11.27 uA | at most 25 uA | supply, tt |
| disabled analog current, en = 0 and pd = 1 | 0.16 nA (8.8 nA at ff_hot) | at most 300 nA | standby |
| wake-up, from en to within 1% | 93.6 us (164.7 at ss_cold, 81.0 at ff_hot) | at most 500 us | wakeup |
| vdda current excursion from its average, 10 Ohm feed | 41.6 uA | at most 100 uA | supply, tt |
| period change, 1.7 and 1.9 V against 1.8 V | +0.050%, +0.001% (worst: +0.91% at ss_cold, 1.7 V) | within 1% | core_supply |
| period change, -40 C and 100 C against 27 C | +0.98%, +0.50% (worst: +1.87% at ss_cold, -40 C) | within 2.5% (stretch 1.5%) | core_temp |
| the same two under mismatch, 8 fixed-seed samples at tt | at most 0.10% and 1.09% | within 1% and 2.5% | core_supply, core_temp |
| wrong Vsync decisions over wake-up and the frame sequence | 0 (also at ss_cold and ff_hot) | 0 | frame |
| averaging loop phase margin, DC gain | 69.9 deg, 95.2 dB | at least 45 deg, 70 dB | amp_loop, tt |
| averaging amplifier input noise at 100 Hz | 296 nV/rtHz | stretch: at most 1000 | amp_noise, tt |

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
netlist of kit cells, which the supply and standby benches simulate on transistors. It also
builds the RTL, with the frame bench's Vsync source and checker, into d_cosim libraries with
Verilator, which the frame and wakeup benches co-simulate with the transistor-level core.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: ft_halfcell, ft_comparator, ft_vaf_amp, ft_vref_div, ft_bias, ft_osc_switch |
| spice/ | hand-written levels above them: ft_osc_core, frame_timer |
| layout/ | the oscillator core's layout script (Magic, kit generators and straight wires) |
| crossings/ | the corners of the crossings run (make crossings) |
| rtl/ | frame_logic.sv |
| scripts/ | logic synthesis and its SPICE writer, the trim-extremes and crossings records, the layout plot |
| benches/ | ngspice decks, one for each row, and the frame bench's Vsync source and checker |
| signoff/ | the two configurations (the macro, and the drawn core), the locked limits and the list of open items |
| tests/ | tests of the project's own scripts and logic, and the planted faults |
| doc/ | design review, design failures, the trim-extremes and crossings records, the drawn core's plot |
