# terminal-frame-timer datasheet

terminal-frame-timer is a SKY130 (sky130A) hard macro that caps a network camera's video at a
trimmed frame limit of 8.0 to 9.0 frames per second over 1.7 to 1.9 V and -40 to 100 C. It passes
at most one Vsync pulse per interval, whole, and blocks the rest; the interval is 2^14 cycles of an
on-chip RC relaxation oscillator with voltage averaging feedback, which the host cannot reprogram.
Switching the macro off blocks every Vsync, and the trim code comes from chip fuse links that a
pin can only add to, so no input can raise the frame rate.

Every figure on this page comes from the CI run of commit 8249111 (`.ci/run` on a clean clone with an
empty HOME, on 2026-12-26), unless another run is named. Each row says whether its figure comes from
the model (model/ft_osc_model.sv with the parameters that the trim_model bench fits at the corner),
from schematics, or from drawn blocks as extracted by Magic (capacitance only): the oscillator
core, the fuse sense cell, the clock squarer, and the whole macro. The sign-off tables of that run
are in doc/signoff_results.md.

## Block diagram and operation

```
 ibias (1 uA in) --> ft_bias --------------------- bias of comparators and amplifier
 vdda --> ft_vref_div -- vref, vpre
 half-cell A (R, C, trim) --ra--> comparator A --+
 half-cell B (R, C, trim) --rb--> comparator B --+--> ft_osc_switch (latch, mux, drivers) --> clk
 vosc (ra or rb) --R1--> ft_vaf_amp integrator (C1) --> vc: the comparators' threshold
 clk --> ft_clk_schmitt (vccd) --> frame_logic: 2^14 (2^4) divider, Vsync blocking latch, off,
                                  read and preset sequence
 en, pd, por_n, test_short, vsync_in, t0..t5 --> frame_logic --> vsync_out, tick_out, locked
 fuse links --> ft_fuse_sense x7 (vccd) <-- fuse_rd; fuse_q, lock_q --> frame_logic
 frame_logic --> en_a, preset, code = fuse code | pins --> both half-cells' trim switches
```

Each half-cell charges from 0 V through its timing resistor R (res_high_po) while the other is
held in reset; the charging node drives vosc. The integrator (R1 = 5 R into vref, C1 = 4 pF) moves
the comparators' threshold vc until vosc averages vref = alpha vdda over a period. The half-period
then depends on R, C and alpha, and not to first order on the supply or on the comparators' delay.
The divider's two poly films (res_high_po and res_generic_po) give alpha a temperature coefficient
that cancels most of the timing resistor's. The kit describes the heads of res_high_po two ways,
with no temperature coefficient (its combined models, which the sign-off runs) and with a large
one (its discrete model); the heads are 27% of the divider's bottom, the share at which both give
about the same drift (doc/head_models.md). clk leaves the core with slow, current-starved edges on
vdda, which keep its switching current off the analog supply; a Schmitt stage on vccd, with about
0.6 V of hysteresis, squares it at the logic's input, so that ground bounce between vssa and vssd
cannot add a count.

The logic counts 2^14 clk cycles (2^4 with test_short = 1) and then opens a window; the first Vsync
that rises while the window is open reaches vsync_out whole, closes the window and restarts the
count. A Vsync that rises while the window is shut is blocked whole. At wake-up the count starts as
if a Vsync had just passed, so the first Vsync passes one full interval after en. The frame limit
is therefore 1 / ((2^14 + 3) x period): the three extra cycles are the crossing of the pass back
into the clk domain (the logic bench measures 2^N + 3 edges between passes).

The trim code is read from seven chip fuse links, six code bits and a lock bit, each a resistor
from a macro pin to vssd. Each sense cell drives four matched current units into its link and
one into a 12.5 kOhm res_generic_po reference, so its trip is a quarter of the reference, about
3 kOhm: an intact link (at most 1 kOhm) reads 0, a blown one (at least 10 kOhm) or an open one
reads 1. The logic reads the links for three clk periods at wake, at every terminal count and on
the restart after each pass, and loads the code, the lock and the test-mode flag as a read ends.
The applied code is the fuse code OR the trim pins, so a pin can only add capacitance.

## Pins

| pin | direction | domain | side, layer, place (um) | function |
|---|---|---|---|---|
| vdda, vssa | supply | 1.7 to 1.9 V | left, met3, 1.0 um wide: vdda at y 757.18, vssa at 755.68 | oscillator core |
| vccd, vssd | supply | 1.7 to 1.9 V | top, met4, 2.0 um wide: vccd at x 139.22, vssd at 136.02 | frame logic (sky130_fd_sc_hd cells) and the fuse sense cells |
| ibias | input, current sink | vdda | left, met3, y 758.33 | 1 uA reference current into the macro; cut off while off |
| en | input | vccd | top, met2, x 29.45 | enable; 0 turns the macro off |
| pd | input | vccd | top, met2, x 38.65 | power-down; 1 turns the macro off |
| por_n | input | vccd | top, met2, x 47.85 | chip power-on reset, active low; 0 turns the macro off; hold at 0 (or en at 0, or pd at 1) until vdda and vccd are up |
| t0 to t5 | input, pull-down | vccd | top, met2, x 119.02 to 129.02, 2 um apart | trim pins, ORed into the fuse code: each 1 adds capacitance, so a pin can only lower the limit; an open pin reads 0. A pin held high draws 0.92 to 0.99 uA from its driver (supply bench, three corners) |
| test_short | input, pull-down | vccd | top, met2, x 131.02 | 1: interval of 2^4 cycles, honoured only while the lock link reads intact and taken as a read ends (production test only); an open pin reads 0 |
| fuse_t0 to fuse_t5 | analog | vccd | top, met2, x 225.42 to 235.42, 2 um apart | one terminal of a code fuse link whose other terminal is vssd; intact (at most 1 kOhm) reads 0, blown (at least 10 kOhm) or open reads 1. Read with 9.0 to 13.2 uA a cell for three clk periods (fuse_read, three corners); the pin stays under 0.3 V for links up to 10 kOhm |
| fuse_lock | analog | vccd | top, met2, x 237.42 | the lock fuse link, as fuse_t0 |
| vsync_in | input | vccd | top, met2, x 57.05 | frame sync from the imager, active high, 1 us wide or more, may stay high for several intervals |
| vsync_out | output | vccd | top, met2, x 66.25 | vsync_in delayed about 10 ns, for allowed pulses only, whole; low while off |
| tick_out | output | vccd | top, met2, x 75.45 | divider MSB: with vsync_in low, a square wave of 2^14 (2^4) clk cycles; for trim |
| locked | output | vccd | top, met2, x 84.65 | 1 once a read found the lock link blown, and from wake until the first read ends |

The macro has no analog output pin: clk, en_a, preset, fuse_rd, the sense outputs and the applied
code are internal nets between the core, the sense cells and the logic. The fuse links are the
chip's (the kit has no fuse device); the benches write them as 1 kOhm (intact), 10 kOhm (blown)
and open.

## The drawn macro

layout/frame_timer.tcl, one Magic script that `make layout` runs, reads in the drawn oscillator
core, the clock squarer, the logic's block routed by the flow and the fuse bank (seven sense cells
and the pins' pull-downs) as GDS, places them and draws every wire between them itself, as straight
segments. The macro is 244.92 x 907.38 um, 222,236 um2 (0.222 mm2, against the architecture's
0.25 mm2); the core is 167,579 um2 of it (75%). Magic writes its LEF abstract,
build/macro/frame_timer.lef (`lef write -hide`: pins and obstructions), on every `make layout`; it
lists the 26 pins of the table above, where the pin table gives their sides, layers and places.
doc/frame_timer.png (`make layout_png`) shows the drawing.

| part | place | size (um) | drawn by |
|---|---|---|---|
| ft_osc_core | bottom | 222.2 x 754.2 | layout/ft_osc_core.tcl |
| channel | above the core | full width | metal3 tracks from the core's ports: vssa, vdda and ibias to the left edge; en_a, preset, code0 to code5 and clk to the logic band |
| ft_clk_schmitt | logic band, left | 7.6 x 6.2 | layout/ft_fuse_sense.tcl |
| frame_logic | logic band, middle | 92.92 x 92.48 | the flow (scripts/flow.sh), pins fixed by layout/frame_logic_pins.tcl |
| ft_fuse_bank | logic band, right | 121.4 x 129.2 | layout/ft_fuse_sense.tcl (ft_fuse_sense, 98.0 x 18.2, placed seven times) |

The logic band lies in one isolated substrate region (isosub) whose taps are the blocks' own on
vssd, with a p+ substrate-tap guard ring on vssa around it, tied to the vssa track: without the
region Magic extracts the core's vssa taps and the logic's vssd taps as one node (review F4). The
analog supplies run on metal3 to the left edge; vccd and vssd come in on metal4 at the top, and the
logic's metal5 straps run sideways to the bank's metal4 stripes and down to the squarer's rails.

Sign-off of the drawing, CI run of commit 8249111 (signoff/frame_timer_macro.toml and
signoff/ft_fuse_sense.toml):

| check | figure |
|---|---|
| DRC of the whole macro (signoff's KLayout and Magic decks; density and antenna rules not run) | 0 errors |
| LVS of the whole macro against spice/frame_timer.spice, the logic as the flow's routed netlist of kit cells | 3508 devices and 26 ports match |
| LEF abstract | 26 pins, 244.92 by 907.38 um, no metal outside a pin or obstruction |
| area | 222,236 um2, at most 250,000 (goal) |
| read at wake on the extracted macro (macro_wake_errors): four clk_sq rises after en, links for code 42 with the lock intact; every wrong code, lock or sense bit, missing rise or unended read counts | 0 at tt; the read ends 34.6 us after en |
| the same at ss_cold and ff_hot (a record outside CI: `signoff sim signoff/frame_timer_macro.toml macro_wake --corner ss_cold` and `--corner ff_hot` on the clean clone of commit ceaf6ab, whose layout is 8249111's) | 0 at both; the read ends 41.70 and 27.91 us after en |
| planted layout faults (tests/faults): two code wires swapped in the channel; the isosub region left out | both caught by LVS; the second as "the ports vssa and vssd are shorted (that net is the substrate's)" |
| ft_fuse_sense, drawn: DRC, LVS, area | 0, match, 1,785.6 um2 |
| ft_clk_schmitt, drawn: DRC, LVS, area | 0, match, 47.1 um2 |
| fuse_trip on the extracted sense cell alone | 3.135, 3.495 and 2.865 kOhm at tt, ss_cold and ff_hot (2 to 5 kOhm) |
| clk_hysteresis on the extracted squarer alone | 583.5, 640.2 and 582.9 mV at tt, ss_cold and ff_hot (at least 250 mV) |

The extraction takes wiring capacitance only (8,296 fF over the whole macro), not wire resistance.

## Operating conditions

| quantity | range | note |
|---|---|---|
| vdda, vccd | 1.7 to 1.9 V | the two may differ: vdda 1.9 V with vccd 1.7 V and the reverse were run at ss_cold and ff_hot (make crossings on commit 366515f, doc/crossings.md) |
| power-up | macro off (por_n = 0, en = 0 or pd = 1) until vdda and vccd are up | a power-up with the macro on can leave the core stopped, with no clk |
| junction temperature | -40 to 100 C | |
| ibias | 1 uA into the pin | the benches feed it from a pfet mirror off vdda (benches/bias_source.inc), so the pin never rises above the supply |
| Vsync width | at least 1 us | longer pulses, up to several intervals, pass or are blocked whole |
| process | sky130A tt, ss, ff; res_high_po, res_generic_po and MIM at their corners | the corners of signoff/frame_timer.limits.toml |

## Modes

| mode | entered by | state |
|---|---|---|
| off | en = 0, pd = 1 or por_n = 0, at any time | analog blocks unbiased, divider tap at vssa, sense cells off, logic held in reset (code 63, locked), vsync_out low, tick_out low |
| read | wake-up, every terminal count and the restart after every pass | fuse_rd high for three clk periods; the code, the lock and the test-mode flag load as it ends. From wake until the first read ends the code is 63 and locked is 1 |
| preset | wake-up (off released) | the core runs with vc held at vpre and the integrator's input at vref; 11 clk edges, the read's three and eight on the final code |
| running | the 11th clk edge after wake | averaging loop closed; the window opens once per interval |
| lower limit | a trim pin driven high | the applied code is the fuse code OR the pins, so the interval is longer; the host can select a slower rate, never a faster one |
| test | test_short = 1 on an unlocked part | interval of 2^4 cycles from the end of the next read; otherwise as running. Ignored once the lock link is blown |

Production trim runs on an unburnt part, whose links are all intact (fuse code 000000, unlocked),
on the pins: hold vsync_in low, set a code on t0 to t5, read the period of tick_out (2^14 clk
periods), and choose the highest frame limit not above 8.6 Hz. On the model this search over row
3's grid gives the codes and limits in the trim table below. The chosen code is then burnt into
fuse_t0 to fuse_t5, and last the lock link. A read-back with the pins low shows locked = 1 and
tick_out at the burnt code's period; from then on test_short does nothing, and a pin driven high
can only lengthen the interval.

## Electrical characteristics

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high), ff_hot (ff, 1.9 V, 100 C,
res and cap low). "Worst" is the figure nearest its limit over the corners (and samples) named.

| row | limit | worst figure | where | source | bench |
|---|---|---|---|---|---|
| 1 period change over 1.7 to 1.9 V against 1.8 V, code 32 | within 1% | -0.227% (range -0.227 to +0.153%) | ff_hot, 1.7 V | extracted core | core_supply |
| 1 the same, eight fixed-seed mismatch samples | within 1% | -0.162% | tt, sample 4 | extracted core | core_supply |
| 2 period change from 27 C to -40 C and to 100 C, code 32 | within 2.5% (stretch 1.5%) | +1.480% (range -0.135 to +1.480%) | ff_hot, 100 C | extracted core | core_temp |
| 2 the same, eight fixed-seed mismatch samples | within 2.5% | +1.472% | tt, sample 7 | extracted core | core_temp |
| 2 the same with the discrete model's res_high_po head coefficients (a record outside CI: make head-models on commit fb12928, doc/head_models.md) | within 2.5% | +2.125% (range +1.967 to +2.125%) | ff_hot, 100 C | extracted core | core_temp on a copy of the kit's models |
| 3 frame limit after trim over the grid, 1.7 to 1.9 V, -40 to 100 C | 8.0 to 9.0 Hz | 8.206 Hz (range 8.206 to 8.638 Hz; margins +2.57% and +4.03%) | tt, film 1.0, MIM high, 1.9 V, 100 C | model | trim_model |
| model period against the drawn core, codes 0, 32 and 63 | within 1% | +0.541% (range -0.374 to +0.541%) | tt, code 0 | model against extracted core | trim_model |
| 4 enabled current, vdda and vccd together, with ibias, the sense cells and the clock squarer | at most 25 uA (tt) | 10.87 uA | tt | extracted core, sense cells and squarer; kit-cell logic on transistors | supply |
| 5 disabled current: vdda, ibias and the seven sense cells (reset; off from running by en, pd and por_n) | at most 300 nA | 9.78 nA | ff_hot | extracted core, sense cells and squarer | standby |
| 6 wake-up: en to every period within 1% of settled, the read at wake included | at most 500 us | 150.6 us | ss_cold | extracted core, sense cells and squarer with the logic's RTL | wakeup |
| 7 vdda current excursion from its average, 10 Ohm feed, settled cycles | at most 100 uA | 69.5 uA | tt | extracted core, sense cells and squarer with the logic's RTL | supply |
| stretch: amplifier input noise at 100 Hz, .noise | at most 1000 nV/rtHz | 413 nV/rtHz | ff_hot | schematic | amp_noise |
| wrong Vsync decisions, wake-up and three frames, whole macro, unburnt part with test_short high (function_tt, function) | 0 | 0 at tt, ss_cold and ff_hot | | extracted core, sense cells and squarer with the logic's RTL | frame |
| averaging loop phase margin (amp_stability) | at least 45 deg | 63.8 deg | ff_hot | schematic | amp_loop |
| logic bench failures, RTL and Yosys netlist (logic_bench) | 0 | 0 of 1,934,579 checks (RTL) and of 1,956,996 (Yosys netlist) | | model with the logic | logic |
| flow: worst setup, hold, recovery and removal slack, 5% derate (flow_slack) | at least 0 ns | 0.251 ns (hold) | fast Liberty corner | routed netlist | flow |
| flow: routing, antenna, unrouted and placement violations (flow_violations) | 0 | 0 | | routed layout | flow |
| own: clk squarer's output edge, 10 to 90%, into the kit clkbuf_4 and 20 fF (clk_edge_ns) | at most 1.5 ns | 0.776 ns (range 0.558 to 0.776 ns) | ss_cold | extracted core's clk, extracted squarer, kit clkbuf_4 | clk_edge |
| own: clk squarer's hysteresis (clk_hysteresis) | at least 250 mV | 583 mV (range 583 to 640 mV) | ff_hot | extracted squarer, kit clkbuf_4 as its load | clk_schmitt |
| own: extra or missing clk_buf rises, vccd/vssd ringing 300 mV against vssa on every clk edge (clk_bounce_errors) | 0 | 0 at tt, ss_cold and ff_hot | | extracted core's clk, extracted squarer, kit clkbuf_4 | clk_edge |
| own: fuse read errors, six cases (fuse_read_errors) | 0 | 0 at tt, ss_cold and ff_hot | | extracted sense cells with the logic's RTL | fuse_read |
| own: sense trip resistance (fuse_trip) | 2 to 5 kOhm | 2.86 kOhm (range 2.86 to 3.50) | ff_hot | extracted sense cell | fuse_read |
| own: the same, eight fixed-seed mismatch samples (fuse_trip_mismatch) | 2 to 5 kOhm | 2.89 kOhm (range 2.89 to 3.45) | tt, sample 6 | extracted sense cell | fuse_read |
| own: read current of one sense cell (fuse_read_current) | at most 20 uA | 13.2 uA | ff_hot | extracted sense cells | fuse_read |
| own: current of one sense cell outside a read (fuse_off_current) | at most 1 nA | 0.164 nA | ff_hot | extracted sense cells | fuse_read |
| own: a blown link's pin during the read (fuse_pin_voltage) | at most 300 mV | 71.6 mV | ff_hot | extracted sense cells | fuse_read |
| own: smallest period step for one added trim bit, all 64 codes (trim_bit_step) | at least 0.01% | +1.014% | ff_hot, code 62 with bit 0 | model | trim_model |
| own: amplifier DC gain | at least 70 dB | 93.0 dB | ff_hot | schematic | amp_loop |
| own: drop across the vosc mux over each ramp | at most 1 mV | 0.170 mV | ff_hot | extracted core | mux_drop |
| own: vc's step at preset release | within 10 mV | +8.1 mV | ff_hot | extracted core | wakeup |
| own: overshoot after release, of the step | at most 20% | 0.06% | tt | extracted core | wakeup |
| own: error decay per clk cycle after release | at most 0.9 | 0.794 | ff_hot | extracted core | wakeup |
| own: logic bench on the routed netlist (flow_netlist_logic) | 0 | 0 | | routed netlist with the model | flow |
| own: model against the drawn core at tt alone (model_agreement_tt) | within 1% | +0.541% | tt | model against extracted core | trim_model |
| drawn core: DRC errors, LVS | 0, match | 0, match; 167,580 um2 | | layout | signoff/ft_osc_core.toml |
| drawn macro: DRC errors, LVS, area | 0, match, at most 250,000 um2 | 0, match (3508 devices, 26 ports); 222,236 um2 | | layout | signoff/frame_timer_macro.toml |
| read at wake on the extracted macro (macro_wake_errors) | 0 | 0 at tt in CI; 0 at ss_cold and ff_hot (record, commit ceaf6ab) | | extracted macro | macro_wake |

signoff marks "on the schematic" the rows of the benches that hold a part with no layout of its
own: trim_model simulates the divider, the timing chain and the bias from their schematics at DC
(the model's alpha, R and R1), while its ramps and its agreement runs are the drawn core's
extracted netlist; supply's vccd deck holds the logic's kit-cell netlist; clk_edge and clk_schmitt
load the squarer with the kit's clkbuf_4; the amplifier benches hold the amplifier, the divider and
the bias from their schematics. The core, the sense cells and the squarer are extracted in every
bench that holds them. The recovery margin of the pass flop (review R3) is 1.859 ns at the fast
corner and 5.153 ns at the slow corner (flow bench).

## Trim over row 3's grid

Each grid point (the res_high_po body sheet of R, R1 and the divider together at 0.8, 1.0 and 1.2 of
the kit's nominal; MIM low, nominal and high; heads, res_generic_po and transistors at the corner's
values) is trimmed on the model at 27 C and 1.8 V by the production search, and its frame limit is
then read at the chosen code over 1.7, 1.8 and 1.9 V and -40, -5, 27, 63 and 100 C, as one over the
time between two passes of a Vsync stream, on the pins of an unburnt part. Run: CI run of commit
8249111, trim_model bench.

| film | MIM | tt: code, tick_out reading, limit (Hz) | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.8 | low | 48, 8.537, 8.423 to 8.561 | 61, 8.558, 8.466 to 8.575 | 38, 8.512, 8.378 to 8.544 |
| 0.8 | nom | 39, 8.520, 8.407 to 8.544 | 50, 8.511, 8.420 to 8.527 | 30, 8.478, 8.345 to 8.510 |
| 0.8 | high | 31, 8.534, 8.422 to 8.558 | 41, 8.505, 8.415 to 8.521 | 24, 8.430, 8.298 to 8.461 |
| 1.0 | low | 26, 8.512, 8.380 to 8.545 | 35, 8.592, 8.479 to 8.616 | 19, 8.499, 8.346 to 8.542 |
| 1.0 | nom | 20, 8.496, 8.365 to 8.530 | 28, 8.437, 8.327 to 8.461 | 14, 8.521, 8.368 to 8.564 |
| 1.0 | high | 16, 8.335, 8.206 to 8.368 | 22, 8.463, 8.353 to 8.487 | 10, 8.560, 8.407 to 8.603 |
| 1.2 | low | 13, 8.556, 8.409 to 8.598 | 20, 8.458, 8.331 to 8.489 | 8, 8.473, 8.307 to 8.530 |
| 1.2 | nom | 9, 8.565, 8.417 to 8.606 | 15, 8.492, 8.366 to 8.524 | 5, 8.432, 8.267 to 8.489 |
| 1.2 | high | 6, 8.518, 8.372 to 8.559 | 11, 8.495, 8.369 to 8.527 | 2, 8.580, 8.412 to 8.638 |

The limit at each point is lowest at 1.9 V and 100 C. Over the whole grid and the three corners it runs
from 8.206 to 8.638 Hz, margins +2.57% and +4.03% against row 3's 8.0 and 9.0 Hz.

## Main curves

Drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the folders of the CI run of commit 8249111;
each plot names that run.

![period against trim code](plots/period_code.png)

Period against trim code at tt: the model (its SystemVerilog run in Icarus with the parameters the
trim_model bench fitted at tt) and the drawn core's settled periods at codes 0, 32 and 63.

![drift with supply and temperature](plots/drift.png)

Period change at code 32 against supply and against temperature at each corner, extracted core,
with the limits of rows 1 and 2.

![wake-up](plots/wakeup.png)

Each clk period after en against the settled period at each corner, extracted core, sense cells
and squarer with the logic's RTL, with the 1% band of row 6. The first three periods run at code 63 (about 52 to
56% long) while the fuse links are read; the code of the pins (32) applies from the fourth.

![frame limit over the grid](plots/frame_limit.png)

Frame limit at each grid point after trim, lowest and highest over supply and temperature, with
row 3's window, at each corner (model).

![the drawn oscillator core](ft_osc_core.png)

The drawn oscillator core (layout/ft_osc_core.tcl, `make layout_png`): DRC clean, LVS matched in the
same CI run (signoff/ft_osc_core.toml).

![the drawn macro](frame_timer.png)

The whole macro (layout/frame_timer.tcl, `make layout_png`), drawn with its longer side at 1000
pixels: the core below, the channel, and the logic band (squarer, routed logic, fuse bank) in its
isolated substrate region inside the vssa guard ring; DRC clean and LVS matched in the same CI run
(signoff/frame_timer_macro.toml).

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of
this clocked circuit is not simulated. The one noise figure is the averaging amplifier's input
noise at 100 Hz from .noise on its schematic (amp_noise bench), at the amplifier's DC operating
point with the loop closed through R1 and C1 and the divider's own noise counted: 380, 342 and 413 nV/rtHz at tt, ss_cold and ff_hot, against the stretch limit of 1000 nV/rtHz. It is an
estimate of the loop's low-frequency error, not a jitter figure.

Estimate of its effect on the frame limit, worked by hand from that figure and not simulated:
noise at the amplifier's input moves vosc's average, and so the period, as a fraction of vref
(about 0.72 V at 1.8 V). One interval averages 2^14 periods, about 0.12 s, so noise above about
10 Hz averages away. Taking the 100 Hz density as flat from 0 to 10 Hz gives about 1.2 uV rms, or
1.6e-6 of vref. Flicker noise rises below 100 Hz, so this is an order of magnitude, not a bound;
even a hundred times more is far inside row 3's margins of about 3%. Comparator noise, the kT/C of
the half-cells' reset and the timing resistor's own noise are outside this estimate; each acts
cycle by cycle, and one interval sums 2^14 cycles.

## The model

model/ft_osc_model.sv is a timed real-number SystemVerilog model of ft_osc_core (ports en_a,
preset, trim[5:0], clk). Its header gives its equations: the loaded ramp towards
Vth = (R1 vdda + R vref)/(R + R1) with tau = C (R || R1), the averaging condition over a half-period
with the mux's break and the ramp's start, and the preset half-period. Its parameters are never
typed in: at each corner the trim_model bench runs the divider and the timing chain at DC over supply,
temperature and film, and the drawn core's ramps in preset (at eight codes with MIM nominal, at codes 0 and 63 with MIM
low and high, and at code 32 at nine supply and temperature points), fits each quantity as a quadratic in supply and temperature
(film interpolated between 0.8, 1.0 and 1.2), and writes the file that the model reads
(`+ft_osc_params=FILE`). model/ft_osc_model_tt.params is that file at tt, generated by
`make model-params`, which the logic bench reads. The model leaves out the averaging loop's
settling after the preset release, noise and mismatch.

## Limits of this sign-off

- Open (signoff/pending): vc's step at preset release, met at tt, ss_cold and ff_hot (+8.1 mV worst), misses its own 10 mV limit at four of the eight crossings of the ranges (+13.6, +28.8 and -10.6 mV), and its overshoot, read against a step of -0.33 mV, misses its own 20% at two more (1134% and 1157% of that step, an excursion of about 3.8 mV), after four recorded attempts (make crossings on commit 366515f, doc/crossings.md; doc/failures.md). Row 6, whose settling includes that step, is met at every crossing and at the corners (150.6 us at worst, at ss_cold, against 500 us).
- Row 2 is judged in CI under the kit's combined models, whose res_high_po heads carry no
  temperature coefficient. Under the discrete model's head coefficients it is +2.125% at worst,
  within 2.5% at every corner but over the stretch row's 1.5% (make head-models on commit
  fb12928, doc/head_models.md, a record outside CI).
- The frame and wakeup benches co-simulate the RTL of frame_logic with the core on transistors;
  the synthesised and the routed kit-cell netlists run the logic bench's cases in Icarus, and the
  supply bench simulates the synthesised netlist on transistors on the core's settled clock.
- Row 3 is the model's, as the specification asks; the model agrees with the drawn core within
  -0.374 to +0.541% at codes 0, 32 and 63 at each corner, and the trim range at the grid's two
  extremes was also run on the drawn core itself (`make trim-extremes` on commit 1880b9c,
  doc/trim_extremes.md: +10.31% and +8.00% margin after drift and a trim step).
- Mismatch is simulated for rows 1 and 2 and for the sense cell's trip (eight fixed-seed samples
  at tt each).
- The whole macro is drawn and its DRC and LVS are checked whole; the blocks' rows run on the
  extracted core, sense cells and squarer, with the logic as its RTL (frame, wakeup, standby,
  fuse_read) or as its kit-cell netlist (supply). The one row on the whole macro extracted, the
  read at wake, runs at tt in CI, for its cost (23.3 CPU-minutes in the CI run of 8249111; 8.5
  to 10 a corner in manual runs on the tree of f3991c5, on a faster host); at ss_cold and ff_hot it is a record
  outside CI (0 errors at both, `signoff sim` on the clean clone of commit ceaf6ab). Extraction takes wiring capacitance only, not wire resistance; density
  and antenna rules are not run on the drawings.
- The fuse links are the chip's, and the kit has no fuse model: the benches write them as
  resistors at the bounds (1 kOhm intact, 10 kOhm blown) and as open.
- The sense cell's read current is largest at ff, -40 C and 1.9 V, a crossing that the three
  corners do not run: 18.3 uA there in a block deck of the cell, against 20 uA.
- At the four supply splits (vdda 1.9 V with vccd 1.7 V and the reverse, at ss and -40 C and at
  ff and 100 C; make crossings on commit 366515f) the code crosses from vccd to the half-cells'
  switches whole and the squarer passes clk: the settled period at code 32 equals that with both
  supplies equal within 0.01% (10.645 us at ss_cold with vccd 1.9 V, 7.324 us at ff_hot with
  vccd 1.7 V), every frame decision is right and the macro draws at most 27.2 nA off.
- The clock squarer's bounce row rings vccd/vssd against vssa in a short deck with the extracted
  core's clk; ground bounce of the chip around the macro is the integrator's to bound.
- Review finding F4 (vssa and vssd joined through the substrate in extraction) is handled by the
  logic band's isolated substrate region, and the macro's LVS against separate pins shows it
  (doc/design_review.rst).
