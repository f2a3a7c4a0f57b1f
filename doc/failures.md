# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs named here are
block decks in the designer's own run folder unless a bench is named.

## Comparator load pair in triode at ss_cold
Cause: with pfet_01v8 loads, the NMOS input pair of ft_comparator kept only 0.13 V across its
drain at ss, 1.7 V, -40 C, because the diode loads need about 1 V of Vsg there.
Fix: pfet_01v8_lvt loads (W/L 2/2), which leave 0.53 V across the pair.

## Comparator off-state leakage
Cause: the lvt mirror device leaking into the clamped sink gate gave 10 nA at ff_hot with L = 1.
Fix: L = 2 on the lvt loads, 3.0 nA at ff_hot.

## Divider footer too resistive
Cause: a W = 4 um nfet_01v8 footer had 546 Ohm at ss devices and 100 C, above the 0.5 kOhm
budget (each kOhm in series with the divider moves the period by about -0.24%).
Fix: W = 10 um, L = 0.5 um: 213 Ohm at tt and 305 Ohm at worst.

## Amplifier input pair out of headroom
Cause: a pfet_01v8 input pair at vref = 0.72 V needed about 1 V of Vsg and drove the PMOS tail
into triode (Vds 0.04 V) already at tt.
Fix: pfet_01v8_lvt input pair, W/L 20/8 per side.

## Amplifier overshoot on preset release
Cause: the first hold scheme clamped the second stage off during preset; on release the first
stage had slewed to a rail and vc overshot by 515 mV.
Fix: in hold the second stage stays biased as a diode (parked) and only its output is
disconnected, so the first stage stays at its working level; vc now dips 33 to 80 mV for less
than 1 us and returns within 1.3 mV of the preset.

## Amplifier mirror length beyond the model
Cause: nfet_01v8 in the kit's combined models has no bin above L = 20 um ("could not find a valid
modelname"), so a longer mirror for noise could not be simulated.
Fix: W/L 4/20 mirror with res_high_po source degeneration (about 0.3 MOhm).

## Trapezoidal integration drift in long-channel mirrors
Cause: with ngspice's default trapezoidal method the output current of the long-L bias mirror
drifted by 1 to 6% over microseconds at constant voltages, in a direction that followed the
maximum time step; a single device did not drift.
Fix: every transient bench runs with `.option method=gear`.

## Flops of the frame logic miscount on slow clock edges
Cause: the oscillator's clk has current-starved edges of a few ns. Driven straight onto the
sky130_fd_sc_hd flops (characterised up to 1.5 ns input transition), 10 ns and 30 ns edges
stopped the counters at tt.
Fix: one kit clock buffer (sky130_fd_sc_hd__clkbuf_4) at the logic's clk input, in the vccd
domain, and the clk driver of ft_osc_switch now drives only that buffer (about 1 ns edges).

## Flop state lost when a time step spans a clock edge
Cause: in the whole-macro decks with gear integration and a 50 ns maximum step, ngspice took one
20 ns step across a whole clk edge, and the preset counter's top flop fell from 1 to 0 inside
it; preset was asserted again every eleven cycles (wakeup bench at tt). A 20 ns maximum step
failed the same way; the kit cells need the edge resolved.
Fix: the transistor-level macro decks run with `.option method=gear trtol=1`, which held every
flop over 200 us at a cost of 20% more time points; reltol = 1e-4 or a 10 ns maximum step also
held, at 30% and 300% more run time.

## Whole-macro transient with the logic on kit-cell transistors
Cause: besides the 20 ns step across a clock edge above, the kit flops miscounted with every
cheap setting tried on a 200 us wake-up deck at tt: trapezoidal integration, trtol = 1, chgtol
from 1e-15 to 1e-18, reltol = 1e-4, a 10 ns or 5 ns maximum step, rshunt, and an observer bridge
on clk. With an ideal clock of 0.5 ns edges but no breakpoints, the logic alone miscounted too
while a single flop did not. Only gear with chgtol = 1e-16 and trtol = 1 ran the macro
correctly over 200 us, at 27,500 time points (480 around each clock edge) and 651 CPU seconds,
about 45 CPU minutes for one frame bench.
Fix: the frame and wakeup benches co-simulate the logic (below); the supply bench, which needs
the vccd current of the kit cells, keeps them as transistors with chgtol = 1e-16 and trtol = 1
over 250 us and fails if preset is asserted inside its measured cycles.

## Icarus co-simulation voided by time reversals
Cause: with the logic and the Vsync checker in Icarus through d_cosim, the frame sequence ran
at tt in 36 CPU seconds and ended with 0 errors, but ngspice's Icarus shim printed 26 "time
reversal" errors. When ngspice rejects a trial time point at which Icarus has already run,
Icarus cannot go back. A 20 ns or 10 ns maximum step left 1 to 3, Vsyncs moved 500 ns clear of
their clk edge left 18, lvltim = 1 left 5; every such run is void.
Fix: the same sources built by Verilator (vlnggen) with --timing, whose shim steps forward to
the analog time without that error: the frame bench at tt then ends with 0 errors and no error
line. Built from the synthesised netlist on the kit's Verilog models, Verilator gave one wrong
decision at edge 37, which Icarus on the same netlist does not give; the benches therefore
co-simulate the RTL, and the netlist's own check stays the Icarus run of tests/logic_stim_test.sh.

## Disabled current over the limit at ff_hot
Cause: in the off state each half-cell sits in reset, so its charge pfet (pfet_01v8, W/L 2/0.15)
leaked 119 nA from vdda through R at ff, 1.9 V, 100 C, and the two preset switches' pfets,
with vref and vpre at vdda and vx and vc clamped low, leaked 39 and 42 nA: 328 nA against 300
(standby bench at ff_hot).
Fix: the charge switch is pfet_01v8_hvt of the same size and the preset pfets are
pfet_01v8_hvt with L = 0.5: 8.8 nA at ff_hot.

## Core benches too short at ss_cold
Cause: with res and cap high the period at ss_cold is about 9.6 us, and the 36th clk rise
came after the 300 us the decks ran, so the period measures failed there.
Fix: 400 us runs that average rises 16 to 32.

## Supply-current excursion over the limit
Cause: every gate of ft_osc_switch switches on the same latch edge. With L = 0.5 um their crowbar
currents summed to a vdda peak 126 uA above the average once every cycle (core alone at tt,
every edge resolved), and the supply bench of the whole macro gave 111.6 uA against 100.
Fix: L = 2 um on the latch, the drivers and the clk inverter: 41.7 uA above the average in the
same core deck. The edges are then a few ns long, against a half period of about 3.9 us.

## Core benches read the period before the averaging loop settled
Cause: core_supply and core_temp averaged clk rises 16 to 32 after a 60 us preset. At ss_cold
that window sat 0.9 to 1.4% below the settled period (the wakeup waveform settles to 0.01% only
after rise 35), so CI printed +0.91% and +1.87% where the settled loop gave +1.84% (supply, limit
1%) and +3.42% (temperature, limit 2.5%): review finding D1, read with rises 48 to 64.
Fix: the core decks stop at each clk rise and read the period only once two successive 16-period
means agree within 0.02%; a deck with no such pair within its cycle budget prints an error.

## vosc mux dead zone at slow, cold, low supply
Cause: the mux that puts the charging half-cell's ramp on R1 was an nfet 0.42/0.15 beside a pfet
0.84/0.15 of standard Vt. At ss, -40 C, 1.7 V, with the ramp between 0.8 and 1.0 V neither was
well on: 38 to 79 mV across the mux, about 0.7 MOhm in series with R1, so the averaged quantity
moved with supply and temperature (D2), the cause of the misses above.
Fix: nfet_01v8_lvt W/L 4/0.25 with pfet_01v8_lvt 10/0.35 (ft_osc_switch MN29, MP29, MN30,
MP30). The mux_drop deck, a new own row of at most 1 mV, gave 0.109 mV at tt, 0.151 mV at
ss_cold and 0.115 mV at ff_hot (signoff sim signoff/frame_timer.toml mux_drop, each corner, on
commit 792e013) and 0.111 mV at ss, -40 C, 1.9 V (make crossings' first mux_drop run).

## Preset switch in the same dead zone
Cause: the switch from vpre to vc (about 1.1 V) was a standard nfet with a pfet_01v8_hvt of
L = 0.5, kept high-Vt for the off-state current. At ss_cold it left vc at 0.92 of its target by
release, a 192 mV step, and wake-up took 165 us against 81 to 94 us elsewhere (D3). The plan's
review had put this on the vpre tap (R5); the tap was within 7 mV of the settled vc.
Fix: lvt preset switches (nfet 1/0.25, pfet 2/0.35). The off-state current is kept under budget
by the divider instead: see the next note.

## Off-state leakage through lvt preset switches
Cause: with the divider gated at its foot by an nfet, vref and vpre rose to vdda when off, while
vx and vc were clamped low, so the new lvt preset switches stood across the whole supply.
Fix: the divider is gated at its head by a pfet_01v8 W/L 40/0.35 in four fingers,
and its taps sit at vssa when off, with no voltage across the
preset switches (ft_vref_div, commit 65c24ce).

## Trim range short of the resistor and MIM grid
Cause: the divider's bottom was 58% res_high_po body against a res_generic_po top, so alpha
followed the body sheet in the same direction as R (period exponent 1.50 to the body sheet),
while the grid moves heads and res_generic_po the other way: a span of 2.03 against a spread of
about 3.3 (review finding D4; sensitivity runs of scripts/trim_extremes.py at tt, code 32).
Fix: a bottom of 163 minimum-length res_high_po segments (heads about half of it), one
timing-film segment on each side of vpre (body exponent 1.01), and the fixed array cut with R
raised to 12 segments: span 2.80 on the schematic (make trim-extremes, schematic core, before
drawing). The trim runs also showed that the kit's ss and ff transistor files move every poly
width (a 0.35 um body by 3.4%); the extremes use each corner's own files, and the sensitivity
table gives poly CD apart.

## Trim runs built from a half-edited design
Cause: each run of the first trim script copied the netlists when it started, while the
schematics were being edited between runs. Fix: the script copies the netlists once, before its
first run.

## The drawn core runs 13 to 30% slower than its schematic
Cause: the extracted core (signoff extract signoff/ft_osc_core.toml, capacitance only) put about
380 fF on each ramp node (about 150 fF of it the MIM units' own plates and contacts), and the
bottom plates of the switched-off trim groups float on 11 to 204 fF each, which adds in series
to the ramp at low codes. At tt the periods were 5.72, 9.55 and 13.21 us at codes 0, 32 and 63
against 4.39, 8.41 and 12.31 us on the schematic (scripts/trim_extremes.py --core extracted
--only tt_code0,tt_code32,tt_code63), a span of 2.31 against 2.80.
Fix: 21 fixed units per half-cell in place of 32: 4.22, 8.05 and 11.71 us, span 2.78, the same
run on the redrawn core. The trim record is now made on the extracted core.

## Preset tap off the drawn core's settled vc
Cause: the tap was set to the schematic's settled vc (0.650 vdda); the drawn core settles at
0.631 vdda at tt and ss_cold and 0.624 at ff_hot, so vc stepped 17, 14 and 30 mV at release
(wakeup at tt, ss_cold, ff_hot, extracted core). One res_generic_po segment moves the tap by
0.0096 vdda, too coarse for a 10 mV window over the three corners.
Fix: one segment moved from below the tap to above it, and the two timing-film segments beside
the tap split 95.7 um above and 80.5 um below (176.2 together, so alpha is unchanged): steps of
-6.0, -7.9 and +5.1 mV. A tap 1.7 mV higher gave -4.5 mV at tt with 43% overshoot, because vc
jumps about +6 mV on release; the tap therefore sits below tt's settled vc by more than that jump.

## Wake-up bench read vc at a clk rise
Cause: vc read at each clk rise moved by up to 1 mV from rise to rise in a five-rise pattern on
the extracted core, the phase of the 50 ns time step against the rise, so the bench's 0.1 mV
settle check failed on a settled loop. Its decay floor of 0.2 mV also made a well-matched preset
an error ("too small to read the loop's decay").
Fix: vc's mean over each clk period, and a floor of 0.2% of the step, not under 10 uV.

## Divider segments under Magic's minimum
Cause: the kit generator draws res_high_po_0p35 at l = 0.5 with a body 0.34 um long, which Magic's
P+poly.1a rule refuses (163 errors). Fix: l = 0.51 um in the schematic and the layout script.

## Simulation time of the core benches
Cause: an XSPICE counter that released the preset in a core deck made the transient about 230
times slower (82 s against 0.35 s for 3 us), and the kit-cell logic in the core's netlist, even
held static, about 28 times slower. Fix: the settle loop releases the preset by altering a PWL
source; the supply bench is two decks (vdda from the core with the logic as RTL, vccd from the
kit-cell logic alone on the core's settled clock edges, every edge resolved with chgtol = 1e-16
and trtol = 1, without which vccd read 9% high); standby simulates the logic as RTL.

## Layout slips found by DRC, LVS and extraction
- Magic's `load` read back the top cell of the previous run, so old vias stayed under new ones:
  the script empties build/layout first.
- Magic's GDS adds 0.05 um of metal1 round every via1: at L = 0.15 the source and drain pads came
  0.08 um apart; metal1 legs now run to staggered vias below each device.
- With one riser band far to the left, switch and logic nets carried about 150 fF and the mux
  switched late (a first drop reading of about 1 V); a metal2 jog near each net's pins brought
  them to 5 to 60 fF.
- The ramps' tracks ran side by side with 47 fF between ra and rb; an empty track each side of
  the quiet nets brought it to 34.5 fF.

## mux_drop window took in the break-before-make at a short period
Cause: the crossings run (ss, -40 C, 1.7 V, res and cap low) gave 1022 mV across the mux. The
waveform showed the mux making 61 ns after the clk edge there, while the deck's window started 2%
of a phase (56 ns) after it; until the mux makes, vosc floats near the last ramp's top. The
mux over the ramp was fine.
Fix: the window runs over each ramp, from where it passes 5% of its top to 1% of a phase before
its top: 0.172 mV at that crossing, 0.116, 0.125 and 0.171 mV at tt, ss_cold and ff_hot (signoff
sim, extracted core, commit after 7d10160).

## Supply bench's clock edges on the drawn core
Cause: moved onto the extracted core, the supply bench's vccd deck stopped: its clk edge times,
read as the 8th crossing of 10% and of 90% of vdda from the start, came from different edges
(8.1 us and -8.1 us), so the kit-cell logic's clock was wrong and its measures failed.
Fix: the edges are read from a quarter period into the settled window, first crossing of each
level, and the deck fails unless each is a single edge under 1 us: 12.1 ns rise and 7.7 ns
fall at tt. The vdda current excursion on the drawn core is 67.0 uA at tt, against 40.4 uA on the
schematic core (CI run of commit 7d4c22a), inside the 100 uA row.

## Logic stimulus test left behind by the frame stimulus
Cause: the frame stimulus moved from a time watchdog to an edge-count watchdog with a finished
bit, and tests/logic_stim_top.sv still passed the old parameter: Icarus refused to elaborate.
Fix: the test takes the stimulus's eleven-bit output and checks that the sequence finished.

## Preset step at the crossings: a shorter break in the mux (attempt, not kept)
Cause sought: vc's step at preset release misses at six of the eight crossings (doc/crossings.md)
because the settled vc runs from 0.620 to 0.635 vdda while the tap is a fixed fraction. The first
suspect was the mux's break, up to 60 ns at ss, -40 C, while vosc floats near the last ramp's top.
Attempt: the two delay inverters of each mux enable (MN19, MP19, MN20, MP20, MN24, MP24, MN25, MP25)
at L = 0.5 instead of 2, about a quarter of the break. Wakeup on the extracted core (signoff sim at
tt, ss_cold and ff_hot, and at four crossings): the settled vc ran from 0.623 to 0.637 vdda, a
spread of 0.0137 against 0.0153, with the step -20.6 mV at ss, -40 C, 1.9 V. The break is not the
main cause: vc follows the period (0.009 vdda lower with res and cap low at ss_cold, 0.007 higher
with them high at ff_hot), that is the fixed-time part of each phase against its length, which a
fixed tap cannot follow. Not kept: the design returned to L = 2. Two attempts are recorded now
(the tap placement above, and this); the row stays open at the crossings in signoff/pending.

## Preset step at the crossings: a fast loop phase before release (third attempt, not kept)
Attempt: a preset that follows the period. The logic got a second output, fast, high for eight
clk edges past preset's release (sixteen from wake); while it was high, the top plates of three of
C1's four units went from vx to vref through lvt transmission gates (nfet 1/0.25, pfet 2/0.35), so
the loop integrated on one unit at four times its gain and could find the period's own vc before
the whole C1 returned. Runs: the wakeup deck at ss_rc_low and ss_cold_1v9 (crossings/crossings.toml)
on the leaf schematics with these edits, and the same deck without them, outside the repository.
Without them the schematic gives steps of -23.4 and -40.4 mV there (the drawn core: +13.4 and
-17.5). With them, the period came within 0.02% (ss_rc_low, 4.732 us) and 0.06% (ss_cold_1v9,
8.43 us) of its settled value in the eight fast cycles, while vc's period mean sat 59 and 50 mV
above its settled mean, the larger ripple on one unit. When the three units came back, vc's error
two periods later was +28 and +16 mV, decaying at 0.78 a cycle: outside 10 mV at both corners, and
larger than the fixed tap's step at ss_rc_low. With
fast's fall retimed to the next comparator edge (an ideal XSPICE flop in the deck), +33 and +18 mV.
So the integrator's state when the units return is not the normal loop's settled state; the
cause of that difference was not traced further. Not kept. Three attempts are recorded for this
row; it stays open at the crossings in signoff/pending with its best figure, -17.5 and +13.4 mV
(doc/crossings.md), until the whole specification is built.

## Preset step at the crossings: the tap just above the settled vc (fourth attempt, kept)
Attempt: with the new divider, the tap (vpre, between RU and RL) placed 1 mV above the settled vc
at tt (RU 32.0 um, RL 31.8 um), so that the step and the release's kick (vc rises about 4 mV as
the preset switches open) have one sign at tt, ss_cold and ff_hot (see the overshoot entry below).
Runs: make crossings on commit 366515f (doc/crossings.md), wakeup on the extracted core. The tap
sits at 0.624 to 0.628 vdda; the settled vc now runs from 0.607 vdda (ss_rc_low) to 0.634 vdda
(ff_rc_high), wider than the old core's 0.620 to 0.635, because the fixed array's share of the
timing capacitance fell from 21 to 12 units. Steps: -0.33 mV (ss_cold_1v9 and ss_cold_vccd_low),
+13.6 mV (ff_hot_1v7 and ff_hot_vccd_high), +28.8 mV (ss_rc_low), -10.6 mV (ff_rc_high), +6.8 and
+8.1 mV at the two other supply splits. vc_step is missed at four crossings instead of six, but
where the step is a third of a millivolt the kick of about 3.8 mV is read against it as an
overshoot of 1134% (ss_cold_1v9) and 1157% (ss_cold_vccd_low), against 20%: the overshoot row,
which reads the loop's excursion against the step, is missed at those two. No fixed tap meets
both rows at every crossing: the settled vc spreads 0.027 vdda, 51 mV at 1.9 V, against a window
of 20 mV. Kept, as the placement with the fewest misses. Four attempts are recorded for this row;
it and the overshoot at those two crossings stay open in signoff/pending with their best figures,
until the whole specification is built.

## Model: one ramp start for every code
Cause: the first fit took the ramp's start t_s (its exponential origin after the other cell's mux
breaks, read from two levels of the ramp) at code 32 only and used it at every code. At tt the
block runs give t_s from +16 ns at code 0 to -57 ns at code 63: the ramp departs a little from one
exponential, so the origin read from two levels moves with tau. Each ns of t_s moves the period
by about five, so the model gave 4.0138 us at code 0 against the drawn core's 4.2173 (-4.8%).
Run: trim_model's block runs at tt outside sign-off (the same decks and netlists), then the model
in Icarus. First fix: t_s along a straight line against tau through the eight codes' runs; the
model then gave 4.2034, 8.0587 and 11.8193 us at codes 0, 32 and 63 (-0.33, +0.11, +0.92%, the last
because of the next entry). At ff_hot, where the corner's MIM is low, that line put t_s at code 0
8 ns early (5.4 ns against 13.3 ns read on the drawn core's ramps, in preset and in the settled
loop alike), and the model came out -0.944% at code 0 (signoff sim ... trim_model --corner ff_hot).
t_s follows the code, not tau: it moves with the part of the trim array that is switched in, whose
units reach vssa through their switches. Fix kept: t_s runs from its code-0 to its code-63 value of
each MIM corner along x + q x (x - 1), x the switched part of the array, q through the single-bit
runs, plus the shift over supply and temperature of the code-32 runs. Agreement then -0.20 to
+0.24% at tt, -0.15 to +0.15% at ss_cold and -0.33 to +0.22% at ff_hot (signoff sim ... trim_model
at each corner, the bench as committed in bf93807).

## Model: the trim array taken as additive
Cause: the capacitance at a code was the code-0 value plus each bit's step measured alone. At tt
the drawn core's ramp node holds 5.168 pF at code 63, 1.55% of the array's span less than the sum
of the single-bit steps: a floating bottom plate couples to its neighbours' plates, which are
grounded once their bits are on. The model's period at code 63 came out +0.92% from the drawn
core's. Fix: C = C0 + S (1 + eps S/S63), S the sum of the steps of the bits that are on, eps set so
that code 63 is exact (measured, not fitted to the core). Same runs, with the first fix of the
entry above: -0.28%, -0.28% and -0.13% at codes 0, 32 and 63.

## CI: over its ngspice CPU budget once the trim_model bench landed
Cause: the clean-clone CI run of 14d760b took 161.6 ngspice CPU-minutes against the 150 allowed
(1421 s of wall time). trim_model took 44.4 of them: its ramps ran at a 20 ns maximum step, three
ngspice runs at once beside signoff's own parallel benches, and the divider fault, judged on the
locked model_agreement, ran the whole bench again at all three corners. Under that load the same
runs took 1.5 to 2 times their CPU time on an idle machine (agreement runs at tt: 388 s in CI,
185 s alone). The agreement runs' own step was tried and not changed: at a 100 or 200 ns maximum
step their CPU time fell under 5% and their periods moved 0.05 to 0.1%. Fix kept: the ramps at a
100 ns maximum step (their fits move the model's periods under 0.04% at each corner), two runs at
once, and the fault judged on the own row model_agreement_tt. CI run of 8976590: 135.9 ngspice
CPU-minutes (trim_model 24.9) and 1302 s.

## Read path: no read after a pass's restart
Cause: the first read sequence read the links at wake and at each terminal count only. After a
random start with por_n held high (the logic bench's power_up held case, seed 47), a random
passed flag let a Vsync pass on edge 3; the restart put off the next terminal count, and the
random code 49 stayed in force through the second interval, until edge 25 on the 2^4 divider
(edge 16394 on the routed netlist's 2^14 run).
Fix: a read also starts on the edge that ends a restart (p_s2 high, p_s1 low), the count's zero
after a pass, so every interval after the first runs on the fuse code. The logic bench now
predicts a read there and fails an RTL that leaves it out.

## Co-simulated logic never reset at time zero
Cause: Verilator starts every flop at 0 and, with off already high at time zero, runs no edge
of it, so the asynchronous reset of frame_logic never acted in the frame, wakeup, standby and
supply decks. The old registers all reset to 0 and hid it; the read path's reset to code 63,
locked and a read pending did not happen, fuse_rd never rose and the frame bench read 7 wrong
decisions at tt (the part stayed on the 2^14 divider).
Fix: every d_cosim library is built with --x-initial-edge, so the reset edge comes at time
zero as in an event-driven simulator. frame_stim's vsync_out check ignores the start-up event,
at which vsync_out is still low.

## Pin pull-downs: long nfets fail the ss model at -40 C
Cause: a pull-down of nfet_01v8 at L = 20 um stopped ngspice at ss, -40 C ("Pclm is not
positive"); L = 15 um runs.
Fix: four nfets of W/L 0.42/15 in series, about 1 uA from a pin held high.

## Fuse sense: a logic pfet at a model bin edge
Cause: pfet_01v8_hvt at W/L 0.42/0.5, a bin edge of the kit's model, leaked 47 nA at ss, -40 C
in a first cut of the sense cell's latch and control gates, against 1 nA a cell off.
Fix: L = 0.6 um, which leaks about 2 pA there; the cell reads 0.16 nA off at ff_hot.

## Fuse sense: read current near its budget at a crossing
Cause: the sense cell's bias is a pfet diode into two nfets in triode, so its current rises
about 50% from vccd 1.7 to 1.9 V and with falling temperature. Its worst case lies outside the
three corners, at ff, -40 C, 1.9 V, which none of the sign-off runs reaches; with the earlier
triode nfets (L = 2 x 13.5 um) the cell already read 17.8 uA at ss_cold with vccd 1.9 V.
Fix: L = 2 x 18 um: 18.3 uA at ff, -40 C, 1.9 V (block deck) and 9.0 to 13.2 uA at the three
corners (fuse_read). The trip voltage fell with it; the trip stays 2.9 to 3.5 kOhm.

## CPU time of the core decks
Cause: the clean-clone CI run of f37eecb took 174.5 ngspice CPU-minutes on a loaded machine,
127 of them in core_supply, core_temp, trim_model and mux_drop. Three savings tried on
them did not work out. Later points of a sweep started from the previous point's settled state
(the supply stepped at a clk rise, no preset): the step leaves vc further from its settled value
than the preset tap does, and core_supply at tt settled 46 and 48 rises after it at 1.7 and
1.9 V, against 40 and 39 from a fresh preset. A 100 ns maximum step: fewer steps on the ramps,
more rejected steps at the edges, no fewer iterations. chgtol = 1e-13: 34% fewer iterations,
but the supply drift at tt moved 0.012 points away from a reltol 1e-5 run, against 0.0004 for
the decks as they were; at 5e-14, 0.004 points.
Fix: preset released on the first clk rise, not the third (the preset switches hold vc at vpre
by then: the same rises to settle, periods within 0.0002%); chgtol = 3e-14 in the core drift
decks and the agreement runs (15% fewer iterations; at tt the drift decks' settled periods are
within 0.005% of reltol 1e-5 runs, and those of the agreement runs at codes 0, 32 and 63 closer
to them than before); KLU in mux_drop and the trim_model ramps; mux_drop
stops at the clk fall after the cycle it reads instead of running to 320 us. HEAD and the change
run side by side on one machine (signoff sim, ngspice CPU seconds of each run, trim_model the sum
of its decks; drifts in %, before -> after):

| bench | corner | CPU before, s | CPU after, s | figures before -> after |
|---|---|---|---|---|
| core_supply | tt | 142.9 | 119.5 | -0.1460, +0.1167 -> -0.1464, +0.1163 |
| core_supply | ss_cold | 176.3 | 145.0 | -0.1374, +0.1091 -> -0.1377, +0.1087 |
| core_supply | ff_hot | 150.1 | 117.4 | -0.2353, +0.1591 -> -0.2361, +0.1607 |
| core_supply | tt, samples 1 and 2 | 139.0, 147.9 | 111.7, 110.8 | -0.1524, +0.1219 -> -0.1535, +0.1222; -0.1625, +0.1298 -> -0.1633, +0.1307 |
| core_temp | tt | 148.3 | 124.0 | -0.3215, +1.2701 -> -0.3204, +1.2698 |
| core_temp | ss_cold | 173.2 | 142.7 | -0.2639, +1.2165 -> -0.2618, +1.2157 |
| core_temp | ff_hot | 143.9 | 111.5 | -0.3142, +1.2789 -> -0.3120, +1.2792 |
| core_temp | tt, samples 1 and 2 | 143.4, 141.2 | 112.9, 124.5 | -0.3186, +1.2630 -> -0.3179, +1.2625; -0.3221, +1.2517 -> -0.3210, +1.2516 |
| mux_drop | tt | 69.7 | 29.9 | 0.1155, 0.1026 mV -> 0.1151, 0.1026 mV |
| mux_drop | ss_cold | 63.0 | 32.3 | 0.1252, 0.1254 mV -> 0.1252, 0.1254 mV |
| mux_drop | ff_hot | 70.9 | 21.2 | 0.1709, 0.1372 mV -> 0.1680, 0.1426 mV |
| trim_model | tt | 224.3 | 178.3 | error +0.209 -> +0.212%; limit 8.3376 to 8.6354 -> 8.3382 to 8.6349 Hz |
| trim_model | ss_cold | 285.3 | 222.4 | error -0.165 -> -0.158%; limit 8.3736 to 8.6245 -> 8.3744 to 8.6244 Hz |
| trim_model | ff_hot | 254.5 | 200.5 | error -0.359 -> -0.349%; limit 8.2572 to 8.6714 -> 8.2577 to 8.6715 Hz |

Every settled period of the drawn core moved under 0.006%, vc under 0.03 mV, the model's
periods under 0.009%, and the trim codes over the grid did not change. Over these runs the CPU
time fell 23%, from 41.2 to 31.7 minutes.

## CI: the fuse rows refused, and over its budget
Cause: the clean-clone CI run of 1a79569 failed. signoff refused the five fuse_read rows because
their deck never uses {vdd}, which the corners set, and so also could not judge the planted fault
fuse_ref_link_swapped. The same run took 2167 s and 173.8 ngspice CPU-minutes: the supply bench's
kit-cell deck, which resolves every clock edge, ran 620 to 710 s a corner with the seven sense
cells in it, and the logic fault reran a whole frame bench at tt. A larger print step in the frame
bench (200 ns, on a copy at tt) saved nothing (381 against 374 s) and moved its period by 0.14%.
Fix: each fuse row says that the sense cells run on vccd alone; the supply bench takes the sense
cells' current from its core deck and averages eight running cycles in the kit-cell deck; the
logic fault is judged on the logic bench alone. The clean-clone run of 391d042 then passed in
1838 s and 172.5 CPU-minutes, still 38 s over the 30-minute budget and over the aim of 150.

## Row 2 under the discrete head model
Cause: the divider's bottom was 49% res_high_po heads. The combined models that signoff uses give
the head no temperature coefficient; the kit's discrete model gives it tc1 -4.3e-4 and tc2
+12e-6 (tnom 30). Under the discrete head the extracted core of 27c7306 drifted +3.45% (tt),
+3.52% (ss_cold) and +3.48% (ff_hot) at -40 C, over row 2 at every corner (make head-models,
doc/head_models.md as committed in 7c7159c).
First attempt, not kept: a bottom of four 59.3 um segments (heads about 1%) under a top all of
res_generic_po. The two films' difference (tc1 0.514e-3 against 0.892e-3) then cancels too
little: core_temp on the schematic core at tt read -0.32% and +2.05%. Alpha also follows the film
against res_generic_po, which row 3's grid moves apart: on the schematic core the slow extreme at
code 0 ran 11.28 Hz and the fast one at code 63 12.29 Hz (trim_extremes.py --core schematic), so
no code covered both. A span wide enough for that needs so few fixed units that the code 0 to
1 step would be over 5% at the slow end (an estimate from the 14-unit trial below, whose step
was 3.65%), too coarse for the 8.0 Hz limit after drift.
Second attempt, not kept: the divider below with 14 fixed units and the timing resistor at
12 x 106 um. On the extracted core the slow extreme at code 0 ran 9.495 Hz with a 3.65% step to
code 1, and the fast one at code 63 8.810 Hz, which left about 1% margin at each end after
centring, against the 5% asked (trim_extremes.py, seven of its runs).
Fix: a bottom of 27% heads (86 short segments and two of 53.4 um) and a top with 18% timing film,
the share at which the drift is about the same under both head models; the fixed array cut from
21 to 12 units and the timing resistor raised to 12 x 117 um (R1 60 x 117 um) for the span.
core_temp on the extracted core of fb12928: -0.135/+1.462% (tt), -0.081/+1.403% (ss_cold),
-0.132/+1.480% (ff_hot) under the combined models and +1.967/+2.101%, +2.031/+2.046%,
+1.987/+2.125% under the discrete head (make head-models, doc/head_models.md). Trim extremes:
+10.31% (slow) and +8.00% (fast) margin (doc/trim_extremes.md). The stretch row's 1.5% holds under
the combined models only; without heads the two films leave +0.18e-3/K and alpha's spread, so
about 2% under both models is what the kit's two films allow.

## Preset step of a quarter millivolt read as a 1513% overshoot
Cause: with vpre at the settled vc of tt (wakeup at tt on the new divider: step -0.25 mV), vc rose
about 4 mV as the preset switches released, past its settled value, and wakeup_overshoot, read
against the step, was 1513%.
Fix: the tap 1 mV above the settled vc at tt (RL 31.8 um, RU 32.0 um), so that the step and the
release's kick have one sign at every corner: steps +1.6, +6.8 and +8.1 mV and overshoots 0.14,
0.05 and 0.04% at tt, ss_cold and ff_hot (wakeup, commit fb12928).

## Bounce deck at 100 mV passed a plain inverter
Cause: the clk_edge deck rang vssd 100 mV against vssa on each clk edge. At 100 mV the ring slews
0.19 V/ns, no faster than clk at mid-rail, and a plain inverter in place of the squarer counted
every rise right at tt, ss_cold and ff_hot, so the deck could not show the squarer was needed.
Fix: the ring at 300 mV peak, where a plain inverter counted 2 extra rises at tt and 3 at ff_hot
(none at ss_cold, where the ring's phase missed its threshold) and the squarer none at any corner.

## Clock squarer's output pfet leaked into row 5
Cause: the squarer's output pfet at L = 0.15 um leaked 55 nA at ff_hot with clk held low, on
vccd, which the standby row counts.
Fix: L = 0.3 um and W = 1.26 um: 31 pA, with the output edge still at most 0.67 ns.

## Amplifier benches left on the old R1
Cause: the half-cell redesign raised R1's segments from 88.1 to 117 um in spice/ft_osc_core.spice,
and benches/avg_rc.inc, the amplifier benches' copy of R1 and C1, kept 88.1 um. The first
clean-clone CI run of 2d15cd2 failed in make unit: tests/test_avg_rc.py found the two lists apart
(amp_loop and amp_noise had simulated the old R1).
Fix: avg_rc.inc and amp_noise's one-segment check at 117 um. amp_loop at tt (signoff sim): phase
margin 70.5 deg and DC gain 95.1 dB; amp_noise at tt 380 nV/rtHz.

## Planted divider fault left on the old schematic
Cause: tests/faults/divider_top_short.patch still changed the old divider's line (R1[1:21]), so
in the clean-clone CI run of 4b6a748 the patch did not apply and signoff's faults check failed
(3 of 4 faults), although all 33 rows passed.
Fix: the patch makes the same slip on the new divider (R1[1:31] entered at L = 107.3 in place of
117.3). Run on its own (signoff run signoff/frame_timer.toml --only faults, stopped after the
divider fault was judged): model_agreement_tt 4.99% against 1%, caught.


## Routed logic: Magic DRC on the platform's copy of a kit cell
Cause: the flow merged the platform's copy of the standard-cell GDS, in which clkdlybuf4s15_1 has
its poly contacts 0.17 um from the kit's, with under 0.08 um of poly round them: Magic's full
rules found 58 licon.8a errors in the routed block (KLayout's deck none).
Fix: scripts/flow.sh gives the flow the kit's own cell GDS (GDS_FILES on make's command line, as
the platform's configuration sets it unconditionally). The routed block alone: KLayout and Magic
DRC 0 (a scratch configuration, signoff run).

## Routed logic: every signal port open in LVS
Cause: the flow writes each pin on the pin purpose only (69/16, 70/16), with its label there, and
its routed wire stops inside the pin; Magic, reading the GDS, extracted every port unconnected.
Fix: scripts/flow.sh copies each pin shape onto its drawn metal in 6_final.gds with KLayout and
checks that every label sits on drawn metal inside its pin of layout/frame_logic_pins.tcl. The
routed block alone then matched (2652 devices, 33 ports).

## Sense cell: vccd joined only through the well
Cause: the sense cell's two n-tap rails sat at different heights and their metal3 trunks met end
to end without touching, so vccd was two pieces of metal joined by the n-well alone; signoff's
LVS refused it ("reaches the rest of its net only through the well or substrate").
Fix: a metal4 jog joins the two trunks beside the comparator pair.

## Squarer: supply labels off their rails
Cause: the squarer's vccd and vssd labels stood 0.1 um off their metal1 rails, and LVS found the
ports on no net.
Fix: the labels on the rails.

## Sense cells: first routes refused by DRC
Cause: branches narrower than the via pads they joined left metal2 notches (met2.2), two via2 of
one net sat 0.05 um apart (via2.2), and via1 pads stood out of 0.23 um rails next to the metal1
legs (met1.2); the script's own clearance check took spacing as square, where Magic's sky130
rules are Euclidean, and refused legal routes.
Fix: branches as wide as their pads where the pads are closer than a spacing, close via2 merged,
rails 0.26 um tall, the clearance check Euclidean.

## Sense cells: one metal3 trunk a net could not be routed
Cause: branches of one net going up from the nfet row and of another going down from the pfet
row at about the same x made cyclic order constraints (rd and rd_n in the sense cell, in and x
in the squarer).
Fix: in the sense cell such a net takes two trunks joined by a metal4 jog; in the squarer the
devices were reordered, MN2 flipped and branches narrowed to 0.14 um, so that it needs no metal4.

## Fuse bank: metal3 area and tap spacing
Cause: lone via stacks left metal3 under its minimum area, and the pull-downs' vertical tap
strips met the tap rail with li, licon and metal1 too close.
Fix: metal3 patches on the stacks; tap strips overlap the rail, their contacts starting a contact
spacing above it.

## fuse_trip deck refused by signoff twice
Cause: the trip sweep's expected failed measure (r_second) voided the run; then the deck, which
has no vdda, was refused for never using {vdd}.
Fix: may_fail = ["r_second"], and a reason on the row worded as in frame_timer.toml.

## Whole-macro wake row: too long a run
Cause: the first draft of benches/macro_wake.sp ran to a fixed 70 us (five clk periods with room
for ss_cold), 386 s of analysis at tt on the schematic, for a row that a fault reruns.
Fix: the deck halts on clk_sq edges and stops 1 us after the fourth rise after wake (the read
ends on the third): 231 to 268 s a corner on the schematic (signoff sim ... --schematic).

## Scratch ngspice runs apart from signoff's
Cause: signoff runs ngspice with its own start-up file (the run's spice/.spiceinit, found through
SPICE_USERINIT_DIR, which sets ngbehavior=hsa); a plain ngspice run of the same run.sp elsewhere
has none, and put the macro's first clk_sq rise at 8.379 us against signoff's 8.204 us at tt. Which
line of the file moves it was not looked into.
Fix: scratch runs of a run.sp set SPICE_USERINIT_DIR to the run's spice folder (then 8.204315 us,
equal to signoff's).

## Macro: via2 beside the squarer's own
Cause: layout/frame_timer.tcl dropped its via2 for the clk_sq wire on the centre of the squarer's
output pin, 0.2 um from the squarer's own via2 there: one via2.2 error in KLayout and Magic.
Fix: metal2 out of the pin by 0.8 um first, the via2 there.

## CI: the macro's LVS netlist not built
Cause: build/flow/frame_logic_routed.spice, the routed logic that frame_timer_macro.toml's LVS
reads, had a file rule but no target of `make check` needed it; in the clean-clone CI run of
f3991c5 signoff found no such file, and the macro's LVS, extraction, row, goal and both faults
failed (every other configuration passed).
Fix: `layout` builds it, beside the macro's GDS.

## CI: the flow under make's parallel jobs
Cause: with the Makefile running four jobs at a time (MAKEFLAGS), the flow's call of ORFS's
makefile inherited the flags, and ORFS, which runs its steps one at a time, stopped at once with
no rule for its floorplan's SDC (a scratch clone's `make all`).
Fix: scripts/flow.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls ORFS, and the
Makefile's signoff recipe clears them for signoff run. The parallel build of a fresh clone then
took 2 min 0 s and gave the same macro layout and LEF as the serial one.

## CI: supply's run at ss_cold past signoff's 30 minutes
Cause: the clean-clone CI run of ceaf6ab ran on a slower host than the runs before it: every
ngspice run took 1.6 to 3.7 times its CPU time there (macro_wake at ff_hot 814 s alone against
508 s; core_temp 246 s a run in the CI run of 7862dcc, 770 to 920 s in this one), and CI took
6019 s of wall time and 768.8 ngspice CPU-minutes. The supply bench, whose command runs two decks
one after the other (28.7 minutes at tt and at ff_hot), was stopped at ss_cold by signoff's
default time-out of 30 minutes, so row 7 had no value there and frame_timer failed; the demo's
frame run took 2363 s against the frame bench's 40 minutes. The three other configurations
passed, and every other row of frame_timer was met.
Fix: the long benches carry time-outs of at least twice their longest run on that host (frame 90
minutes; supply, wakeup, core_supply, core_temp, trim_model and macro_wake 60). A time-out is a
guard against a hung run; every deck still ends at its own tstop or count.
The clean-clone CI run of 8249111, on a host as slow, then passed (SIGNOFF PASS for all four
configurations; supply's longest run 25.5 minutes, the demo's frame run 1845 s of CPU), in 5105 s
of wall time and 656.9 ngspice CPU-minutes: CI's budget of 30 minutes and its aim of 150
CPU-minutes stay missed (doc/design_review.md).

## Core: no start on a power-up with the macro on
Cause: with vdda and vccd ramped together in 1 ms, en_a high and preset low throughout (the logic
powered up with no reset and its preset count at 11 to 15), the extracted core gave 3, 5 and 0 clk
edges in the 600 us after the ramp at tt, ss_cold and ff_hot, with vc at 0.4 to 0.7 mV (runs
reported in issue 21, not repeated for this note). vc sits at vssa and the reset cell at 0 V, so
comparator B's nfet pair carries no current and its output floats high; with cmp_a and cmp_b both
high the phase latch holds q and qb low, vosc stays near vdda and the integrator holds vc at vssa.
Only the preset leaves this state, and with no clk the logic never reaches a read or a preset, so
every Vsync stays blocked until the next off. Every transistor-level bench wakes the core from
off, through the preset, and the logic bench's random starts with por_n held high run on the
real-number model, whose clock runs whether preset is high or low, so no bench saw it. No row of
the specification is missed: the wake-up from off always runs the preset.
Fix: documents only, the circuit and the RTL's logic unchanged. The claim that a part started
without a reset runs its fuse code from its second interval on is withdrawn for the core; the
README, the datasheet (por_n pin, operating conditions) and the RTL's header state the power-up
rule: the macro is held off (por_n = 0, en = 0 or pd = 1) until vdda and vccd are up.
