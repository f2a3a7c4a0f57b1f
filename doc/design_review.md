# Design review: departures from the plan

The review findings, each with its failing case, fix and the run that shows it handled, are in
doc/design_review.rst. This page lists where the design departs from the plan, with the reason
and the run that showed it.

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
- Each half-cell holds 12 fixed MIM units of 55 fF (0.66 pF drawn), not the specification's
  "about 3.5 pF fixed", and its timing resistor is 12 segments of 117 um (1.41 MOhm) in place of
  8. Row 3's grid (res_high_po bodies of R, R1 and the divider together at 0.8 to 1.2 of nominal,
  MIM low to high, heads, res_generic_po and transistors at the opposite corner) spreads the
  settled period by more than the specification's trim span, and more so since the divider's
  alpha follows the film against res_generic_po (next item). The trim range is therefore 0.44 to
  1.53 of the period at code 32 (3.98 to 13.83 us at tt on the drawn core), wider than the
  specification's "0.7 to 1.35 of nominal RC"; the nominal part trims near code 20, and both ends
  of the grid keep 8% or more margin after drift and a trim step (make trim-extremes on the
  extracted core of fb12928, doc/trim_extremes.md). The frame limit's rows are unchanged.
- The divider's bottom is 27% res_high_po heads (86 minimum-length segments of 0.51 um beside two
  of 53.4 um) and its top carries two timing-film segments, 18% of it, around vpre. The plan's
  head-heavy bottom cancelled the timing resistor's drift only under the combined models, which
  give the head no temperature coefficient; under the discrete model's head the drift reached
  +3.5% at -40 C (review E1). Without heads the two films alone cancelled too little (core_temp
  -0.32% and +2.05% at tt on the schematic core) and let alpha follow the film against
  res_generic_po so far that the grid's slow end at code 0 ran slower than its fast end at code 63
  (11.28 against 12.29 Hz, trim_extremes.py on the schematic core); a span wide enough for that
  needs a code step over 5% at the slow end, by an estimate in doc/failures.md. The head
  share is the one at which the drift is about the same under both head models: +1.48% worst
  under the combined models and +2.13% under the discrete head, ff_hot, 100 C (make head-models
  on fb12928, doc/head_models.md).
- The trim range was set before drawing, as planned, and then centred again on the extracted
  core: the drawn core's ramp wiring and plate parasitics lengthened the period by 13 to 30%
  (doc/failures.md), so the fixed array went from 32 to 21 units and the vpre tap was moved to the
  drawn core's settled vc. With the divider of review E1 it went to 12 units, and the tap sits
  just above the settled vc of every corner, so that the preset step and the release's kick of
  vc have one sign (doc/failures.md).
- The clock is squared on vccd at the logic's input by ft_clk_schmitt (review E2, F1), not beside
  its source on vdda. Its bounce deck rings vssd 300 mV against vssa, three times the review's
  100 mV, because at 100 mV a plain inverter counted every rise right too (doc/failures.md). The
  flow's SDC takes the squarer's slowest edge, 0.67 ns, as clk's input transition.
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
- The fuse links are read at wake, at every terminal count, and also on the restart that ends a
  pass's crossing (the last edge that holds the count at zero). The plan read them at terminal
  counts only; the logic bench's random start with por_n held high (seed 47) passed a Vsync on
  edge 3, and the random code then stayed in force through the second interval
  (doc/failures.md). The preset lasts 11 clk edges: the read's three and eight on the final code.
- The plan's start without por_n does not hold for the core, which starts only through the
  preset: a power-up with the macro on can leave it with no clk. The macro is held off until both
  supplies are up (doc/failures.md).
- ft_fuse_sense takes its bias from a pfet diode into two triode nfets on vccd, not from ibias,
  which is on vdda and off while the macro is off. The trip is ratiometric: four mirror units
  into the link against one into a 12.5 kOhm res_generic_po reference, so trip = Rref/4.
- The trim pins and test_short have pull-downs of four nfets W/L 0.42/15 in series (about 1 uA
  with the pin high), in spice/ft_fuse_bank.spice beside the seven sense cells.
- The d_cosim libraries of the logic are built with Verilator's --x-initial-edge, so that the
  asynchronous reset acts at time zero (doc/failures.md).
- standby's disabled_current adds the seven sense cells' vccd current to the vdda and ibias
  current, so row 5 holds the read path too.
- The supply bench reads the sense cells' vccd current and the pull-down current in its core
  deck, where the read at wake runs with the logic's RTL, and adds the sense current to row 4; its
  kit-cell deck ties the sense outputs low through 30 kOhm and averages eight running cycles. With
  the sense cells in the kit-cell deck, whose settings resolve every clock edge, one corner took
  about 11 minutes of CPU (clean-clone CI run of commit 1a79569).
- The logic's planted fault (tests/faults/logic_open_not_cleared.patch) is judged on the logic
  bench alone. The frame bench catches it too (function_tt, 2 wrong decisions in the CI run of
  commit 1a79569), but that second whole frame run at tt cost CI about 6 minutes of wall time.
- The whole macro is 0.222 mm2 (244.92 x 907.38 um) and the core is 75% of it, not about two
  thirds: the core alone is 167,579 um2, so two thirds would make the macro 0.251 mm2, over the
  0.25 mm2 target, and the channel and the logic band (squarer, routed logic, fuse bank, the bank
  129.2 um tall) take only the top 153.2 um. The guard ring rings the logic band, inside which its isolated
  substrate region lies, rather than the core; it stands between the two all the same.
- The logic's block has a fixed die (92.92 x 92.48 um) and fixed pins (layout/frame_logic_pins.tcl,
  read by the flow's pin hook scripts/flow_pins.tcl), so that the macro script's straight wires
  meet them; the flow routes to metal4 and keeps metal5 for its power straps, which the macro
  carries sideways to the bank's metal4 stripes; the flow reads the kit's cell GDS, so that its
  GDS holds the cells that the macro's LVS extracts.
- The macro's row (macro_wake) reads the first four clk_sq rises after wake, not 16 cycles: the
  read ends on the third, and the code and the lock are checked from there through the fourth.
  It runs at tt alone in CI; ss_cold and ff_hot are a record (doc/datasheet.md, "The drawn
  macro"). One corner on the extracted macro took 8.5 to 10 CPU-minutes in manual runs on the
  tree of f3991c5, 14.0 at tt in the CI run of 7862dcc, and 13.6 to 25.7 on the slower host of
  the runs of ceaf6ab and 8249111.
- The four sign-off configurations run side by side, and the Makefile runs four jobs at a time,
  so that the drawn blocks' configurations fill the cores that frame_timer's last benches leave
  idle; .ci/run starts make check once make demo's build is done.
- CI's budget: the clean-clone run of commit 8249111 took 5105 s of wall time and 656.9 ngspice
  CPU-minutes, against 30 minutes and an aim of 150. On its host each bench took 1.7
  (macro_wake) to 3.5 (core_supply) times its ngspice CPU time in the clean-clone run of
  7862dcc, which took 1884 s and 232.0 CPU-minutes with the whole macro drawn and one more set of
  mux_drop runs (doc/failures.md); that of 59cd148, before the macro
  and the drawn sense cells, took 1946 s and 173.8. The macro's configuration adds its DRC, LVS,
  extraction and one corner of macro_wake (842 s of CPU in the run of 7862dcc); how the rest of
  the rise splits between the extracted sense cells and squarer and the side-by-side runs was not
  run. The budget stays over.
