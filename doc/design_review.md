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
| R3 | the pass flop was clocked and released by the same edge | high | pass is clocked by vsync_in delayed 1.85 ns and cleared by vsync_in itself | delays measured in a transistor smoke deck of the netlist at tt (vs_d1 1.85 ns, vs_d2 10.07 ns); recovery slack needs the flow | flow not built (pending) |
| R4 | a Vsync at open's rising edge could pass twice or as a runt | high | pass resampled by vsync_in delayed 10 ns; the resampled flop gates vsync_out and sets passed | frame bench: one Vsync starts on the clk edge on which open rises; at most one whole pass is allowed | shown (it passed, with no runt, at tt) |
| R5 | the preset never reached the integrator | high | in preset the amplifier output is disconnected with its second stage parked, vx is tied to vref and vc to vpre; one edge releases all | wakeup bench prints vc at release and the step to its settled value | shown (-22 mV at tt, +192 mV at ss_cold, where the vpre tap sits further from the settled vc; settled in 93.6 us at tt and 164.7 us at ss_cold) |
| R6 | Vsyncs placed in time landed on decision edges by chance | medium | the frame stimulus counts clk edges and keeps each Vsync 2 cycles from every decision edge | frame bench at every corner; tests/logic_stim_test.sh | shown |
| R7 | trim budget stacked on the corners' own res and cap | high | absolute grid in the trim model | frame_limit | model not built (pending) |
| R8 | the timing equation left out R1's load and the dead time | medium | the mux moves on the same latch edge as the charge switches, breaking 1 ns before it makes; the model is to carry a fixed-time term | model_agreement | model not built (pending) |
| R9 | the amplifier benches had no DC operating point | high | a DC-only path from vc to vx with a (vpre - vref) source holds vc at its running level; the bench fails outside 0.55 to 0.75 vdda | amp_loop and amp_noise print vc_op (1.187 V at tt) | shown |
| R10 | a long-L header in the divider moved alpha with supply | high | nfet_01v8 footer W/L 10/0.5, 213 Ohm at tt and 305 Ohm at worst | core_supply at every corner | shown (worst +0.91% at ss_cold) |
| R11 | CI could not fit its time | medium | run lengths by cycle count, reltol 1e-4 only in the core decks, faults on short benches | .ci/run prints the ngspice CPU time of every bench and the total | open: 110.3 CPU-minutes in the CI run of 2026-12-25 (listed as ci_time) |

## Cases of the second reading

| case | failing case | fix or reason | shown by | status |
|---|---|---|---|---|
| 1 | tick_out could mislead the trim into shipping near 10 Hz, because passing Vsyncs restart the divider | the divider reloads itself at terminal count, so with vsync_in low tick_out is a square wave of 2^N cycles and open stays set; trim is specified with vsync_in held low | tick spacing belongs to the logic bench | fixed in the logic; its check is not built yet (listed under logic_bench) |
| 2 | a part powered up with en = 1 and pd = 0 was never reset | a chip power-on reset input por_n forces off; the free-running divider also sets open within one interval from any state | a start from random flop states belongs to the logic bench | fixed; its test is not built yet (listed under logic_bench) |
| 3 | row 3 judged at one supply and temperature per process corner | each grid point is to be trimmed at 27 C and 1.8 V and judged at its worst over 1.7 to 1.9 V and -40 to 100 C | frame_limit | not built yet (the rule is in the pending reason) |
| 4 | the grid moved the timing resistor but not the divider of the same film | R, R1 and the divider's res_high_po bodies are to move together, res_generic_po staying at the corner; the divider's own alpha also moves -3.1% and +3.2% with the poly width at the ss and ff corners (block deck of ft_vref_div), which the trim range must absorb | frame_limit | not built yet (the rule is in the pending reason) |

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
- The half-cells' charge switches and the preset switches' pfets are pfet_01v8_hvt, and the gates
  of ft_osc_switch use L = 2 um, for the disabled current at ff_hot and the supply excursion.
- The frame bench runs at code 0 (5.14 us at tt), so that the 133 clk edges of its sequence fit
  in 0.8 ms.
- The frame and wakeup benches co-simulate the RTL of frame_logic (Verilator through d_cosim)
  with the core on transistors. On kit-cell transistors ngspice lost flop states unless every
  clock edge was resolved at a cost of about 45 CPU minutes a frame bench, and the Icarus
  co-simulation was voided by time reversals (doc/failures.md). The kit-cell netlist is simulated
  on transistors in the supply and standby benches, and runs the frame sequence in Icarus.
