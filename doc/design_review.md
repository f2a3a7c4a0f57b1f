# Design review

The plan was reviewed before any circuit existed, and a second reading of the plan against the
specification followed. This page keeps, for each finding, the failing case, the fix that the
design carries and the run or test that shows it handled today. Where the design departs from
the plan, the reason and the run that showed it are given at the end.

## Findings of the first review

| id | failing case | severity | fix in the design | shown by | status |
|---|---|---|---|---|---|
| R1 | en = 0 passed Vsyncs through, so the host could remove the cap | high | off (en = 0, pd = 1 or por_n = 0) resets the logic and holds vsync_out low; no pass-through | frame bench: a Vsync while off and an en toggle with a Vsync inside, core on transistors with the RTL co-simulated; tests/logic_stim_test.sh runs the same sequence on the RTL and on the synthesised netlist in Icarus | shown (frame bench, 0 errors at tt, ss_cold and ff_hot) |
| R2 | a 1 us Vsync was lost at the crossing; a long one held open shut | high | sticky passed flag set by the resampled pass, synchronised by two flops, cleared from the clk domain after the divider restarts | frame bench: a 1 us pulse and one of 2^4 + 8 cycles | shown (frame bench, 0 errors at every corner) |
| R3 | the pass flop was clocked and released by the same edge | high | pass is clocked by vsync_in delayed through the early delay cells (vs_d1) and cleared by vsync_in itself | flow bench: OpenSTA on the routed netlist of the stock OpenROAD flow reads the recovery of the pass flop's clear against its clock vs_d1, at the slow and fast corners with a 5% derate (recovery_pass_ns) | shown: recovery slack 1.841 ns at the fast corner (vs_d1 arrives at 1.793 ns, the clear releases at 0.100 ns) and 5.097 ns at the slow corner, CI run of commit 8976590. The RTL's comment gives vs_d1 as 1.85 ns at tt from the transistor smoke deck; the flow's Liberty timing is the one judged |
| R4 | a Vsync at open's rising edge could pass twice or as a runt | high | pass resampled by vsync_in delayed 10 ns; the resampled flop gates vsync_out and sets passed | frame bench: one Vsync starts on the clk edge on which open rises; at most one whole pass is allowed | shown (it passed, with no runt, at tt) |
| R5 | the preset never reached the integrator | high | in preset the amplifier output is disconnected with its second stage parked, vx is tied to vref and vc to vpre; one edge releases all | wakeup bench: vc's mean over the last clk period in preset against its settled mean (own row wakeup_vc_step, within 10 mV) | shown. Correction: the 192 mV step at ss_cold that this row once put on the vpre tap came from the preset switch, which sat in the mux's dead zone (D3); with lvt switches and the tap set on the drawn core the step is -6.0, -7.9 and +5.1 mV at tt, ss_cold and ff_hot (signoff sim ... wakeup, extracted core, commit 7d10160) |
| R6 | Vsyncs placed in time landed on decision edges by chance | medium | the frame stimulus counts clk edges and keeps each Vsync 2 cycles from every decision edge | frame bench at every corner; tests/logic_stim_test.sh | shown |
| R7 | trim budget stacked on the corners' own res and cap | high | absolute grid: the res_high_po body sheet of R, R1 and the divider at 0.8, 1.0 and 1.2 of the kit's nominal (not of the corner's), MIM low, nominal and high, heads, res_generic_po and transistors at the corner's | trim_model at every corner (row frame_limit) | shown: frame limit 8.257 to 8.671 Hz over the grid at tt, ss_cold and ff_hot after the production trim, CI run of commit 8976590 (model) |
| R8 | the timing equation left out R1's load and the dead time | medium | the model's ramp runs towards Vth = (R1 vdda + R vref)/(R + R1) with tau = C (R || R1), and carries the mux's break t_b, the ramp's start t_s and, in preset, the comparator and latch delay t_d, each read from the drawn core's ramps | trim_model: the model against the drawn core's settled periods at codes 0, 32 and 63 (row model_agreement) | shown: -0.359 to +0.209% at the three corners, CI run of commit 8976590 |
| R9 | the amplifier benches had no DC operating point | high | a DC-only path from vc to vx with a (vpre - vref) source holds vc at its running level; the bench fails outside 0.55 to 0.75 vdda | amp_loop and amp_noise print vc_op (1.187 V at tt) | shown |
| R10 | a long-L header in the divider moved alpha with supply | high | a pfet_01v8 header W/L 40/0.35 in four fingers, which also puts the off divider at vssa (commit 65c24ce; it replaced an nfet footer of 10/0.5) | core_supply at every corner | shown (rows supply_drift and supply_drift_mismatch; figures in the README's results table) |
| R11 | CI could not fit its time | medium | run lengths by cycle count, core decks that stop once settled and a preset that works, the supply bench's kit-cell logic in a deck of its own, faults on short benches; trim_model's ramps at a 100 ns maximum step and two ngspice runs at once, and its planted fault judged at tt alone (own row model_agreement_tt) | .ci/run prints the ngspice CPU time of every bench and the total | shown: 135.9 ngspice CPU-minutes and 1302 s of wall time on 8 cores in the CI run of commit 8976590 (161.6 and 1421 s on 14d760b, before the trim_model changes; 110.4 and 1195 s on 32ca8e9, before trim_model), against 150 and 30 minutes |

## Cases of the second reading

| case | failing case | fix or reason | shown by | status |
|---|---|---|---|---|
| 1 | tick_out could mislead the trim into shipping near 10 Hz, because passing Vsyncs restart the divider | the divider reloads itself at terminal count, so with vsync_in low tick_out is a square wave of 2^N cycles and open stays set; trim is specified with vsync_in held low | logic bench, case tick: tick_out's spacing with vsync_in low is 2^N cycles, N = 4 and 14, on the RTL, the Yosys netlist and the routed netlist; trim_model's search reads the period of tick_out in Icarus with vsync_in low, and the limit it judges is one over the time between two passes | shown: 0 failures in the logic bench (CI run of commit 8976590); the chosen codes give 8.257 to 8.671 Hz |
| 2 | a part powered up with en = 1 and pd = 0 was never reset | a chip power-on reset input por_n forces off; the free-running divider also sets open within one interval from any state | logic bench, case power_up: nine runs with en = 1 and pd = 0 from random flop states (seeds 1 to 5), four reset through por_n and five with por_n held high (one of them on the 2^14 divider); each checks that the outputs are defined, that the first Vsync passes within one interval where por_n never acted, and every pass and block over three intervals against the bench's scoreboard | shown: 0 failures on the RTL, the Yosys netlist and the routed netlist (CI run of commit 8976590) |
| 3 | row 3 judged at one supply and temperature per process corner | each grid point is trimmed at 27 C and 1.8 V and judged at its worst over 1.7 to 1.9 V and -40 to 100 C | trim_model: the limit at the chosen code at 1.7, 1.8, 1.9 V and -40, -5, 27, 63, 100 C for every grid point, at tt, ss_cold and ff_hot | shown: 8.257 to 8.671 Hz, lowest at 1.9 V and 100 C, highest at 1.7 V and -40 to 27 C (CI run of commit 8976590) |
| 4 | the grid moved the timing resistor but not the divider of the same film | R, R1 and the divider's res_high_po bodies move together, res_generic_po staying at the corner; the divider's own alpha also moves -3.1% and +3.2% with the poly width at the ss and ff corners (block deck of ft_vref_div), which the trim range absorbs | trim_model's DC runs at each film: one parameter file a film, in which the body sheet moves every res_high_po device of the core (R, R1, the divider's bodies), the model interpolating alpha, R and R1 between them | shown: the grid's chosen codes run from 7 (film 1.2, MIM high, ff_hot) to 59 (film 0.8, MIM low, ss_cold) and every point is inside row 3's window (CI run of commit 8976590) |

## Review of the first built circuit (D1 to D9)

The review of the landed circuit (../shared/design-review.md) found nine faults. Each is listed
with the fix that the design now carries, the run that shows it handled and its status.
"CI run" is the clean-clone run of .ci/run named in the README's results table.

| id | failing case | fix in the design | shown by | status |
|---|---|---|---|---|
| D1 | core benches read rows 1 and 2 on an unsettled loop | core_supply and core_temp stop at each clk rise and read the period only once two successive 16-period means agree within 0.02%, else print an error; the mismatch samples the same (benches/settle.inc) | core_supply, core_temp at every corner, 8 samples each for the mismatch rows | handled: in the CI run rows 1 and 2 are read settled on the extracted core: supply drift -0.235% worst (ff_hot), temperature drift +1.279% worst (ff_hot), mismatch samples -0.180% and +1.275% worst; each deck prints an error if no two 16-period means agree |
| D2 | vosc mux dead zone at slow, cold, low supply | lvt mux devices, nfet 4/0.25 with pfet 10/0.35 | own row mux_drop (at most 1 mV, over a settled cycle) in both configurations, and at the four range crossings | handled: 0.103 to 0.171 mV over the three corners in the CI run (extracted core), 0.084 to 0.172 mV at the four range crossings |
| D3 | vpre preset switch in the same dead zone | lvt preset switches (nfet 1/0.25, pfet 2/0.35); the off-state current kept under budget by a divider gated at its head, whose taps sit at vssa when off | own row wakeup_vc_step (within 10 mV); disabled_current from standby | handled at the three corners: step -7.9 mV worst (ss_cold), wake-up 62.8 us worst (ff_hot), disabled current 8.64 nA worst (ff_hot), CI run. Open at six of the eight crossings (-17.5 to +13.4 mV): listed in signoff/pending with its cause after three recorded attempts (doc/failures.md) |
| D4 | trim range short of row 3's grid once the divider's materials move with it | divider resized (heads-heavy bottom, one timing-film segment each side of vpre), R raised to 12 segments, fixed array cut (21 units on the drawn core) | make trim-extremes, on the extracted core: doc/trim_extremes.md | handled: code 0 at the slow extreme 10.29 Hz, code 63 at the fast extreme 8.09 Hz, margins +22.9% and +9.2% after drift and one trim step (+20.9% and +6.0% with the rows' full drift); row 3 itself is the model's (next issue) |
| D5 | averaging loop's stability shown only with ideal neighbours | amp_loop and amp_noise take vref and the bias from ft_vref_div and ft_bias as transistors, and the comparators as vc's load; the release response is read in the whole core | locked amp_stability; own rows wakeup_overshoot (at most 20%) and wakeup_decay (at most 0.9 a cycle) | handled: phase margin 63.8 deg worst (ff_hot), overshoot 9.9% worst (tt), decay 0.775 a cycle worst (ss_cold), CI run; 64.7 to 77.5 deg at the range crossings |
| D6 | frame bench's sequence nearly filled its run | the stimulus counts edges, with a watchdog at 133 + 25% edges and a finished bit; the run stops when the sequence ends, tstop from ss_cold with 25% margin; an unfinished sequence counts as errors | frame at every corner and at the eight crossings | handled: the sequence finishes with 0 errors at tt, ss_cold and ff_hot (CI run) and at all eight crossings; a run cut to 300 us printed 7 errors (bench run at tt while building it) |
| D7 | off state measured only from power-up | standby runs the macro, then turns it off from a running oscillator by en, by pd and by por_n, and reads each state once clk, en_a and vc have fallen and the current has stopped moving | standby (row disabled_current: the worst of the four states) | handled: worst of the four off states 8.64 nA at ff_hot (CI run); 26.1 nA at ff_hot with vccd 1.7 V under vdda 1.9 V (crossings) |
| D8 | amp benches simulated other device forms than the core's | benches/avg_rc.inc holds the core's R1 and C1 lines; tests/test_avg_rc.py fails if they differ | amp_loop, amp_noise; make unit | handled: make unit passes (CI run) |
| D9 | vdda and vccd cross without level shifting, untested at unequal levels | no change needed where the runs pass | make crossings: wakeup, standby and frame at vdda 1.9 V with vccd 1.7 V and the reverse, at ss_cold and ff_hot (doc/crossings.md) | handled for function and current: 0 wrong decisions and at most 26.1 nA off at all four supply splits; vc's step misses at two of them (ss_cold with vdda 1.9 V, ff_hot with vdda 1.7 V) by the same amount as with vccd equal, so it follows vdda, not the crossing (signoff/pending) |

## Departures from the plan

- The macro has a fourth control input, por_n, the chip's power-on reset (case 2). It acts as en = 0.
- The frame logic clocks its flops from one kit clock buffer (sky130_fd_sc_hd__clkbuf_4). The
  oscillator's current-starved edges of a few ns stopped the counters when they drove the flops
  directly (doc/failures.md).
- open is set at terminal count only while neither synchroniser flop is set. The literal plan let
  a terminal count in the edge between the clear of passed and the restart of the divider reopen
  the window; a directed Icarus test on that design passed a second Vsync 6 edges after the first.
- In preset the amplifier's second stage stays biased and only its output is disconnected; the
  first scheme, which switched it off, overshot by 515 mV on release.
- The amplifier's DC-only path is a 1 TH inductor with the (vpre - vref) source, not 1 TOhm: R1
  carries the offset current at DC, and 1 TOhm would multiply it by 2.8e5 onto vc.
- The amplifier input pair and the comparator loads are pfet_01v8_lvt, for headroom at ss_cold.
- The half-cells' charge switches are pfet_01v8_hvt, and the gates of ft_osc_switch use L = 2 um,
  for the disabled current at ff_hot and the supply excursion. The vosc mux and the preset
  switches are lvt (D2, D3); the divider's header keeps the off state's current down instead.
- The frame bench runs at code 0 (4.22 us at tt on the drawn core), and stops when its sequence of
  133 clk edges ends; its tstop, 1.05 ms, is the slow corner's sequence with 25% margin.
- The frame and wakeup benches co-simulate the RTL of frame_logic (Verilator through d_cosim)
  with the core on transistors. On kit-cell transistors ngspice lost flop states unless every
  clock edge was resolved at a cost of about 45 CPU minutes a frame bench, and the Icarus
  co-simulation was voided by time reversals (doc/failures.md). The kit-cell netlist is simulated
  on transistors in the supply bench's vccd deck, on the core's settled clock edges, and runs the
  frame sequence in Icarus; standby simulates the logic as RTL, so its row is the analog supply's
  current, as the specification's row 5 defines it.
- Each half-cell holds 21 fixed MIM units of 55 fF (1.16 pF drawn; with the drawn core's wiring and
  plate parasitics about 1.8 pF at code 0), not the specification's "about 3.5 pF fixed", and its
  timing resistor is 12 segments (1.06 MOhm) in place of 8. Row 3's grid (res_high_po bodies of R,
  R1 and the divider together at 0.8 to 1.2 of nominal, MIM low to high, heads, res_generic_po and
  transistors at the opposite corner) spreads the settled period by about 2.3 at a fixed code;
  covering that with drift and a trim step needs C(63)/C(0) near 2.8, which 63 units of 55 fF give
  only over about 1.8 pF of fixed capacitance. The trim range is therefore 0.52 to 1.46 of the
  period at code 32 (4.22 to 11.71 us at tt on the drawn core), wider than the specification's
  "0.7 to 1.35 of nominal RC"; the nominal part trims near code 24. The frame limit's rows are
  unchanged. Runs: make trim-extremes on the schematic before drawing (commit 3ec400e), then on
  the extracted core (doc/trim_extremes.md).
- The divider's bottom is 163 minimum-length res_high_po segments (0.51 um, heads about half of
  each) and its top has one timing-film segment on each side of vpre, so that alpha moves less
  with the film than R does (period exponent to the body sheet 1.01, from 1.50). Its temperature
  cancellation is partial: the period at code 32 moves -0.37% at -40 C and +1.34% at 100 C on the
  schematic (make trim-extremes, schematic core), inside row 2's 2.5%.
- The trim range was set before drawing, as planned, and then centred again on the extracted
  core: the drawn core's ramp wiring and plate parasitics lengthened the period by 13 to 30%
  (doc/failures.md), so the fixed array went from 32 to 21 units and the vpre tap was moved to the
  drawn core's settled vc.
- The R1 and C1 of the integrator follow the timing resistor: R1 = 60 segments (5 R), C1 = four
  22.2 um MIM plates (4.0 pF), so R1 C1 stays at about 21 us.
- The divider fault of the model (tests/faults/divider_top_short.patch) is judged on the own row
  model_agreement_tt, the locked model_agreement read at tt alone: judged on the locked row, the
  fault's copy ran the trim_model bench at all three corners, and CI took 161.6 ngspice
  CPU-minutes (clean-clone run of 14d760b), over the 150 allowed. The fault moves the model's
  period error to +3.12% at tt (+3.13% and +3.12% at ss_cold and ff_hot in that earlier run).
- The ngspice CPU time that .ci/run sums is about 1.5 to 2 times the same runs' time on an idle
  machine: trim_model's agreement runs at tt took 185 s alone and 388 s in CI's run of 14d760b.
  The 150-minute budget is read from CI's own figure.
- The frame limit is 1/((2^14 + 3) x period), not 1/(2^14 x period): the pass crosses back into the
  clk domain in three edges before the divider restarts (logic bench, case tick; trim_model reads
  the limit as one over the time between two passes).
