Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan against the
specification followed. The built circuit was reviewed twice more, once after it first landed
and once after the whole specification was built, and the plan of the read path, the clock and
the whole drawn macro was reviewed before any of it was built. This page keeps, for each
finding, the failing case, the fix that the design carries and the run or test that shows it
handled today, or that it is still open. In the tables of the first review, the second reading
and the first built circuit, "CI run" is the clean-clone run of .ci/run of commit 8976590, which
made their figures; the tables of E and F name their runs: the clean-clone CI run of commit
391d042 and, where a row says so, those of commits 59cd148 and 8249111 (the run that the README's
results table quotes) or a named record run. Where the design departs from the plan, the reason and
the run that showed it are in doc/design_review.md.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix in the design
     - shown by
     - status
   * - R1
     - en = 0 passed Vsyncs through, so the host could remove the cap
     - high
     - off (en = 0, pd = 1 or por_n = 0) resets the logic and holds vsync_out low; no pass-through
     - frame bench: a Vsync while off and an en toggle with a Vsync inside, core on transistors with the RTL co-simulated; tests/logic_stim_test.sh runs the same sequence on the RTL and on the synthesised netlist in Icarus
     - shown (frame bench, 0 errors at tt, ss_cold and ff_hot)
   * - R2
     - a 1 us Vsync was lost at the crossing; a long one held open shut
     - high
     - sticky passed flag set by the resampled pass, synchronised by two flops, cleared from the clk domain after the divider restarts
     - frame bench: a 1 us pulse and one of 2^4 + 8 cycles
     - shown (frame bench, 0 errors at every corner)
   * - R3
     - the pass flop was clocked and released by the same edge
     - high
     - pass is clocked by vsync_in delayed through the early delay cells (vs_d1) and cleared by vsync_in itself
     - flow bench: OpenSTA on the routed netlist of the stock OpenROAD flow reads the recovery of the pass flop's clear against its clock vs_d1, at the slow and fast corners with a 5% derate (recovery_pass_ns)
     - shown: recovery slack 1.841 ns at the fast corner (vs_d1 arrives at 1.793 ns, the clear releases at 0.100 ns) and 5.097 ns at the slow corner, CI run of commit 8976590. The RTL's comment gives vs_d1 as 1.85 ns at tt from the transistor smoke deck; the flow's Liberty timing is the one judged
   * - R4
     - a Vsync at open's rising edge could pass twice or as a runt
     - high
     - pass resampled by vsync_in delayed 10 ns; the resampled flop gates vsync_out and sets passed
     - frame bench: one Vsync starts on the clk edge on which open rises; at most one whole pass is allowed
     - shown (it passed, with no runt, at tt)
   * - R5
     - the preset never reached the integrator
     - high
     - in preset the amplifier output is disconnected with its second stage parked, vx is tied to vref and vc to vpre; one edge releases all
     - wakeup bench: vc's mean over the last clk period in preset against its settled mean (own row wakeup_vc_step, within 10 mV)
     - shown. Correction: the 192 mV step at ss_cold that this row once put on the vpre tap came from the preset switch, which sat in the mux's dead zone (D3); with lvt switches and the tap set on the drawn core the step is -6.0, -7.9 and +5.1 mV at tt, ss_cold and ff_hot (signoff sim ... wakeup, extracted core, commit 7d10160)
   * - R6
     - Vsyncs placed in time landed on decision edges by chance
     - medium
     - the frame stimulus counts clk edges and keeps each Vsync 2 cycles from every decision edge
     - frame bench at every corner; tests/logic_stim_test.sh
     - shown
   * - R7
     - trim budget stacked on the corners' own res and cap
     - high
     - absolute grid: the res_high_po body sheet of R, R1 and the divider at 0.8, 1.0 and 1.2 of the kit's nominal (not of the corner's), MIM low, nominal and high, heads, res_generic_po and transistors at the corner's
     - trim_model at every corner (row frame_limit)
     - shown: frame limit 8.257 to 8.671 Hz over the grid at tt, ss_cold and ff_hot after the production trim, CI run of commit 8976590 (model)
   * - R8
     - the timing equation left out R1's load and the dead time
     - medium
     - the model's ramp runs towards Vth = (R1 vdda + R vref)/(R + R1) with tau = C (R || R1), and carries the mux's break t_b, the ramp's start t_s and, in preset, the comparator and latch delay t_d, each read from the drawn core's ramps
     - trim_model: the model against the drawn core's settled periods at codes 0, 32 and 63 (row model_agreement)
     - shown: -0.359 to +0.209% at the three corners, CI run of commit 8976590
   * - R9
     - the amplifier benches had no DC operating point
     - high
     - a DC-only path from vc to vx with a (vpre - vref) source holds vc at its running level; the bench fails outside 0.55 to 0.75 vdda
     - amp_loop and amp_noise print vc_op (1.187 V at tt)
     - shown
   * - R10
     - a long-L header in the divider moved alpha with supply
     - high
     - a pfet_01v8 header W/L 40/0.35 in four fingers, which also puts the off divider at vssa (commit 65c24ce; it replaced an nfet footer of 10/0.5)
     - core_supply at every corner
     - shown (rows supply_drift and supply_drift_mismatch; figures in the README's results table)
   * - R11
     - CI could not fit its time
     - medium
     - run lengths by cycle count, core decks that stop once settled and a preset that works, the supply bench's kit-cell logic in a deck of its own, faults on short benches; trim_model's ramps at a 100 ns maximum step and two ngspice runs at once, and its planted fault judged at tt alone (own row model_agreement_tt)
     - .ci/run prints the ngspice CPU time of every bench and the total
     - shown: 135.9 ngspice CPU-minutes and 1302 s of wall time on 8 cores in the CI run of commit 8976590 (161.6 and 1421 s on 14d760b, before the trim_model changes; 110.4 and 1195 s on 32ca8e9, before trim_model), against 150 and 30 minutes


Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - fix or reason
     - shown by
     - status
   * - 1
     - tick_out could mislead the trim into shipping near 10 Hz, because passing Vsyncs restart the divider
     - the divider reloads itself at terminal count, so with vsync_in low tick_out is a square wave of 2^N cycles and open stays set; trim is specified with vsync_in held low
     - logic bench, case tick: tick_out's spacing with vsync_in low is 2^N cycles, N = 4 and 14, on the RTL, the Yosys netlist and the routed netlist; trim_model's search reads the period of tick_out in Icarus with vsync_in low, and the limit it judges is one over the time between two passes
     - shown: 0 failures in the logic bench (CI run of commit 8976590); the chosen codes give 8.257 to 8.671 Hz
   * - 2
     - a part powered up with en = 1 and pd = 0 was never reset
     - a chip power-on reset input por_n forces off; the free-running divider also sets open within one interval from any state
     - logic bench, case power_up: nine runs with en = 1 and pd = 0 from random flop states (seeds 1 to 5), four reset through por_n and five with por_n held high (one of them on the 2^14 divider); each checks that the outputs are defined, that the first Vsync passes within one interval where por_n never acted, and every pass and block over three intervals against the bench's scoreboard
     - shown: 0 failures on the RTL, the Yosys netlist and the routed netlist (CI run of commit 8976590)
   * - 3
     - row 3 judged at one supply and temperature per process corner
     - each grid point is trimmed at 27 C and 1.8 V and judged at its worst over 1.7 to 1.9 V and -40 to 100 C
     - trim_model: the limit at the chosen code at 1.7, 1.8, 1.9 V and -40, -5, 27, 63, 100 C for every grid point, at tt, ss_cold and ff_hot
     - shown: 8.257 to 8.671 Hz, lowest at 1.9 V and 100 C, highest at 1.7 V and -40 to 27 C (CI run of commit 8976590)
   * - 4
     - the grid moved the timing resistor but not the divider of the same film
     - R, R1 and the divider's res_high_po bodies move together, res_generic_po staying at the corner; the divider's own alpha also moves -3.1% and +3.2% with the poly width at the ss and ff corners (block deck of ft_vref_div), which the trim range absorbs
     - trim_model's DC runs at each film: one parameter file a film, in which the body sheet moves every res_high_po device of the core (R, R1, the divider's bodies), the model interpolating alpha, R and R1 between them
     - shown: the grid's chosen codes run from 7 (film 1.2, MIM high, ff_hot) to 59 (film 0.8, MIM low, ss_cold) and every point is inside row 3's window (CI run of commit 8976590)


Review of the first built circuit (D1 to D9)
--------------------------------------------

The review of the landed circuit (../shared/design-review.md) found nine faults. Each is listed
with the fix that the design now carries, the run that shows it handled and its status.
"CI run" is the clean-clone run of .ci/run named in the README's results table.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - fix in the design
     - shown by
     - status
   * - D1
     - core benches read rows 1 and 2 on an unsettled loop
     - core_supply and core_temp stop at each clk rise and read the period only once two successive 16-period means agree within 0.02%, else print an error; the mismatch samples the same (benches/settle.inc)
     - core_supply, core_temp at every corner, 8 samples each for the mismatch rows
     - handled: in the CI run rows 1 and 2 are read settled on the extracted core: supply drift -0.235% worst (ff_hot), temperature drift +1.279% worst (ff_hot), mismatch samples -0.180% and +1.275% worst; each deck prints an error if no two 16-period means agree
   * - D2
     - vosc mux dead zone at slow, cold, low supply
     - lvt mux devices, nfet 4/0.25 with pfet 10/0.35
     - own row mux_drop (at most 1 mV, over a settled cycle) in both configurations, and at the four range crossings
     - handled: 0.103 to 0.171 mV over the three corners in the CI run (extracted core), 0.075 to 0.193 mV at the four range crossings (make crossings on 366515f)
   * - D3
     - vpre preset switch in the same dead zone
     - lvt preset switches (nfet 1/0.25, pfet 2/0.35); the off-state current kept under budget by a divider gated at its head, whose taps sit at vssa when off
     - own row wakeup_vc_step (within 10 mV); disabled_current from standby
     - handled at the three corners: step -7.9 mV worst (ss_cold), wake-up 62.8 us worst (ff_hot), disabled current 8.64 nA worst (ff_hot), CI run. Open at four of the eight crossings (+13.6, +28.8 and -10.6 mV, make crossings on 366515f), and the overshoot read against a -0.33 mV step at two more: listed in signoff/pending with the cause after four recorded attempts (doc/failures.md)
   * - D4
     - trim range short of row 3's grid once the divider's materials move with it
     - divider resized (heads-heavy bottom, one timing-film segment each side of vpre), R raised to 12 segments, fixed array cut (21 units on the drawn core)
     - make trim-extremes, on the extracted core: doc/trim_extremes.md
     - handled: code 0 at the slow extreme 10.29 Hz, code 63 at the fast extreme 8.09 Hz, margins +22.9% and +9.2% after drift and one trim step (+20.9% and +6.0% with the rows' full drift); row 3 itself is the model's (next issue)
   * - D5
     - averaging loop's stability shown only with ideal neighbours
     - amp_loop and amp_noise take vref and the bias from ft_vref_div and ft_bias as transistors, and the comparators as vc's load; the release response is read in the whole core
     - locked amp_stability; own rows wakeup_overshoot (at most 20%) and wakeup_decay (at most 0.9 a cycle)
     - handled: phase margin 63.8 deg worst (ff_hot), overshoot 9.9% worst (tt), decay 0.775 a cycle worst (ss_cold), CI run; 64.8 to 77.6 deg at the range crossings (make crossings on 366515f)
   * - D6
     - frame bench's sequence nearly filled its run
     - the stimulus counts edges, with a watchdog at 133 + 25% edges and a finished bit; the run stops when the sequence ends, tstop from ss_cold with 25% margin; an unfinished sequence counts as errors
     - frame at every corner and at the eight crossings
     - handled: the sequence finishes with 0 errors at tt, ss_cold and ff_hot (CI run) and at all eight crossings; a run cut to 300 us printed 7 errors (bench run at tt while building it)
   * - D7
     - off state measured only from power-up
     - standby runs the macro, then turns it off from a running oscillator by en, by pd and by por_n, and reads each state once clk, en_a and vc have fallen and the current has stopped moving
     - standby (row disabled_current: the worst of the four states)
     - handled: worst of the four off states 8.64 nA at ff_hot (CI run); 27.2 nA at ff_hot with vccd 1.7 V under vdda 1.9 V (make crossings on 366515f)
   * - D8
     - amp benches simulated other device forms than the core's
     - benches/avg_rc.inc holds the core's R1 and C1 lines; tests/test_avg_rc.py fails if they differ
     - amp_loop, amp_noise; make unit
     - handled: make unit passes (CI run)
   * - D9
     - vdda and vccd cross without level shifting, untested at unequal levels
     - no change needed where the runs pass
     - make crossings: wakeup, standby and frame at vdda 1.9 V with vccd 1.7 V and the reverse, at ss_cold and ff_hot (doc/crossings.md)
     - handled for function and current: 0 wrong decisions and at most 27.2 nA off at all four supply splits (make crossings on 366515f); vc's step misses at ff_hot with vdda 1.7 V (+13.6 mV) and its overshoot at ss_cold with vdda 1.9 V (1157% of a -0.32 mV step), each by the same amount as with vccd equal, so they follow vdda, not the crossing (signoff/pending)

Review of the built specification (E1 to E5)
--------------------------------------------

Read after the model, the logic's flow and the datasheet landed. E1 and E2 were taken by later
work, the divider's head models and a squared clock into the logic.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - fix in the design
     - shown by
     - status
   * - E1
     - row 2's temperature cancellation rests on the combined models' heads, which carry no temperature coefficient; with the discrete model's head coefficients the drift at -40 C is +3.4 to +3.5% at every corner
     - a divider whose bottom is 27% res_high_po heads (86 short segments and two of 53.4 um) and whose top is 18% timing film, the share at which the drift is about the same under both head models; alpha's sensitivity to the head coefficient 0.16, from 0.29; the trim range re-centred (12 fixed units, timing R 12 x 117 um)
     - make head-models (core_temp and core_supply at tt, ss_cold and ff_hot under the combined models and with the discrete model's head coefficients, and the divider alone under both: doc/head_models.md); core_temp in CI (combined models); make trim-extremes (doc/trim_extremes.md)
     - handled: row 2 worst +1.480% under the combined models and +2.125% under the discrete head (ff_hot, 100 C), make head-models on the extracted core of fb12928; core_temp in the CI run of commit 59cd148 (combined models): +1.480% worst (ff_hot), +1.472% worst over the eight mismatch samples; the trim range keeps +10.31% and +8.00% margin (make trim-extremes on commit 1880b9c)
   * - E2
     - clk reaches the logic's clock buffer with a 12.1 ns rise and a 7.7 ns fall at tt, across from vdda/vssa to vccd/vssd; bounce on a slow edge could add a count and shorten an interval
     - ft_clk_schmitt: a six-transistor Schmitt and an output inverter on vccd between the core's clk and the logic's clock buffer; the flow's SDC takes the clock's input transition (0.67 ns) from its slowest edge
     - clk_edge (own rows clk_edge_ns on the drawn core's clk, and clk_bounce_errors with vccd/vssd ringing 300 mV against vssa on every clk edge) and clk_schmitt (own row clk_hysteresis), at every corner; flow (SDC)
     - handled: clk_edge_ns 0.533, 0.664 and 0.463 ns, clk_hysteresis 579, 619 and 582 mV and clk_bounce_errors 0 at tt, ss_cold and ff_hot, CI run of commit 59cd148; in the same bounce deck a plain inverter in the squarer's place counted 2 extra rises at tt and 3 at ff_hot (doc/failures.md); flow slack 0.239 ns with the SDC's 0.67 ns input transition, same run
   * - E3
     - test_short was read live by the terminal count: a one-cycle pulse from the host ended the interval at 2^4 cycles
     - the logic takes test_short into a flag only on the edge that ends a fuse read, and only while the lock link reads intact (short = test_short and not lock); a change between reads does nothing
     - logic bench, case short_toggle (locked: test_short and the pins toggled at random, every tick_out period exactly 2^14 cycles and every pass 2^14 cycles or more apart; unlocked: a change taken only as a read ends); fuse_read, case 1 (locked, test_short 1: no tick_out edge within 2^5 cycles of the read)
     - handled: logic bench 0 failures in case short_toggle (752,770 checks on the RTL, 752,781 on the Yosys netlist) and fuse_read 0 errors at tt, ss_cold and ff_hot, CI run of commit 391d042
   * - E4
     - the trim pins set the code directly: pins 000000 ran about 14.5 Hz at tt
     - applied code = fuse code OR trim pins, and code 63 from wake until the first read ends; each added bit adds capacitance
     - fuse_read at every corner (cases 1 to 6); logic bench, case fuse (all 128 fuse and lock patterns, with pins 000000 and with pins 111111: the applied code never clears a fuse bit); trim_model's own row trim_bit_step (every added bit lengthens the period, all 64 codes, each corner)
     - handled: fuse_read 0 errors at every corner; logic bench case fuse 0 failures (69,100 checks on the RTL, 70,599 on the Yosys netlist); trim_bit_step +0.909% at worst (ff_hot, from code 62 with bit 0 set), CI run of commit 391d042
   * - E5
     - make demo needed the core's GDS and did not build it: a fresh clone stopped after 42 s
     - demo depends on netlist, logic and layout; .ci/run runs make demo on its clean clone, and make check once the demo's build is done (its log reaches the simulation), so that both share one build
     - .ci/run
     - handled: the CI run of commit 391d042 ran make demo (0 wrong decisions) and then make check on its clean clone; the CI run of commit 8249111 ran make demo from nothing (0 wrong decisions at tt) beside make check

Review of the read path, the clock and the whole macro (F1 to F5)
-----------------------------------------------------------------

Read before any of it was built. F1 belonged to the squared clock and F4 to the whole drawn
macro, both built since.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - fix in the design
     - shown by
     - status
   * - F1
     - squaring clk on vdda would add about 43 uA (tt) to row 7's excursion and put sharp edges on the readout's supply
     - the clock stays current-starved on vdda (unchanged) and is squared on vccd by ft_clk_schmitt at the logic's input. The fuse sense cells sit on vccd, so the read's current steps stay off vdda
     - supply (row 7) with the Schmitt stage in the deck, at every corner
     - handled: row 7 69.5, 53.8 and 66.4 uA at tt, ss_cold and ff_hot, and row 4 10.86 uA at tt, with the squarer on vccd in the deck, CI run of commit 59cd148
   * - F2
     - the applied code is state that nothing refreshed: a start with por_n held high could leave code 000000 until the next off
     - the links are read at wake, at every terminal count and on the restart after each pass; the code, lock and test-mode flag load as a read ends, so from the second interval on the logic runs the fuse code
     - logic bench, case power_up with por_n held high (every flop random, the read path's too): from the second interval on the code equals fuse OR pins and locked equals the lock link
     - handled for the logic on the real-number model, whose clock runs whether preset is high or low: case power_up 0 failures in 15 runs, 11 of them with por_n held high and every flop random (seed 47 among them, the case that found the missing read after a restart, doc/failures.md), CI run of commit 391d042; the RTL without that read fails the bench. The core does not start without the preset (documented power-up rule, README and datasheet)
   * - F3
     - until the read ended the lock was taken as set, so a test_short sampled at wake was always dropped and the frame bench's three frames would need 0.21 s
     - short = test_short and not lock, taken on the edge that ends a read, so an unburnt part runs 2^4 from the first read
     - frame bench (function_tt, function) on an unburnt part with test_short high; fuse_read, case 5
     - handled: function_tt and function 0 wrong decisions at tt, ss_cold and ff_hot on an unburnt part with test_short high, and fuse_read case 5, CI run of commit 391d042
   * - F4
     - Magic's extraction joins vssa and vssd through the substrate, so LVS of the whole macro against separate pins fails
     - the logic band (the clock squarer, the routed logic and the fuse bank with its seven sense cells) lies in one isolated substrate region (isosub, layout/frame_timer.tcl) whose taps are the blocks' own on vssd, inside a p+ substrate-tap guard ring on vssa tied to the vssa track; vdda/vssa and vccd/vssd are separate pins on separate metal
     - signoff/frame_timer_macro.toml: LVS of the whole macro against its schematic with separate vssa and vssd ports; the planted layout fault macro_isosub_dropped (tests/faults/macro_isosub_dropped.patch, the region left out of the script); the row macro_wake_errors on the extracted macro
     - handled: LVS matches (3508 devices and 26 ports) and macro_isosub_dropped is caught by LVS with "the ports vssa and vssd are shorted (that net is the substrate's)"; macro_wake_errors 0 at tt, CI run of commit 8249111; 0 at ss_cold and ff_hot in a record run on the clean clone of ceaf6ab
   * - F5
     - an open trim pin could sit mid-rail in a CMOS input and draw 10 to 40 uA
     - a pull-down of four nfets (W/L 0.42/15) in series on each of t0 to t5 and test_short, so an open pin reads 0 and the fuse code applies exactly; the pull-down's current with the pin high is in the datasheet
     - supply bench with t0 to t4 open and t5 driven high (rows enabled_current and supply_excursion; the pin's current printed as supply.pulldown_ua)
     - handled: enabled current 11.09 uA at tt with t0 to t4 open; a pin held high draws 0.92 to 0.99 uA over the three corners (supply.pulldown_ua), CI run of commit 391d042
