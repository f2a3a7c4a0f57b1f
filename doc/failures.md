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
