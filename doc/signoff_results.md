# Sign-off tables of the CI run

Copied unchanged from build/signoff/frame_timer/spec/table.md and build/signoff/ft_osc_core/spec/table.md, which `signoff run` wrote in the CI run (`.ci/run` on a clean clone with an empty HOME) of commit 8976590 on 2026-12-25: SIGNOFF PASS for frame_timer and for ft_osc_core. signoff/pending then held two open items: the datasheet (doc/datasheet.md, since written from this run) and vc's step at preset release at the crossings, a row of the crossings run (make crossings), which CI does not run. "met" is on the drawn core as extracted; "met on the schematic" marks the amplifier benches, whose blocks are all simulated from their schematics, and the command benches supply and trim_model: the supply run's netlist (cells.spice) begins with the extracted core ("ft_osc_core, extracted by Magic"), while signoff marks its figures so; trim_model simulates the divider, the timing chain and the bias from their schematics at DC and the drawn core, extracted, for its ramps and its agreement runs.

## frame_timer

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Period change over 1.7 to 1.9 V against 1.8 V, code 32, oscillator core | at least -1, at most 1 | -0.23527 | % | ff_hot | -0.23527 | 0.15911 | met |
| Row supply_drift under mismatch, eight fixed-seed samples | at least -1, at most 1 | -0.17983 | % | tt sample 5 | -0.17983 | 0.14719 | met |
| Period change from 27 C to -40 C and to 100 C, code 32, oscillator core | at least -2.5, at most 2.5 | 1.2789 | % | ff_hot | -0.32151 | 1.2789 | met |
| Row temp_drift under mismatch, eight fixed-seed samples | at least -2.5, at most 2.5 | 1.2745 | % | tt sample 4 | -0.3308 | 1.2745 | met |
| Stretch: period change from 27 C to -40 C and to 100 C | at least -1.5, at most 1.5 | 1.2789 | % | ff_hot | -0.32151 | 1.2789 | met (stretch) |
| Frame limit after trim, timing resistor -20%, 0, +20%, MIM at its corners, 1.7 to 1.9 V, -40 to 100 C, model | at least 8, at most 9 | 8.2572 | Hz | ff_hot | 8.2572 | 8.6714 | met on the schematic |
| Model period against the extracted core at codes 0, 32 and 63 | at least -1, at most 1 | -0.3594 | % | ff_hot | -0.3594 | 0.2091 | met on the schematic |
| Enabled supply current, analog and digital supplies together, transistors | at most 25 | 11.076 | uA | tt | 11.076 | 11.076 | met on the schematic |
| Disabled analog supply current, in the en=0 and pd=1 states, transistors | at most 300 | 8.6433 | nA | ff_hot | 0.13194 | 8.6433 | met |
| Time from enable until every period stays within 1% of its settled value, transistors | at most 500 | 62.765 | us | ff_hot | 12.271 | 62.765 | met |
| Analog supply-current excursion from its average over settled cycles, fed through 10 ohm, transistors | at most 100 | 67.021 | uA | tt | 51.811 | 67.021 | met on the schematic |
| Stretch: averaging amplifier input noise at 100 Hz, .noise on the schematic | at most 1000 | 371.26 | nV/rtHz | ff_hot | 305.31 | 371.26 | met on the schematic (stretch) |
| Wrong Vsync decisions over wake-up and three frames, whole macro at typical | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wrong Vsync decisions over wake-up and three frames, whole macro | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase margin of the averaging amplifier's loop with R1, C1 and its neighbours, transistors | at least 45 | 63.799 | deg | ff_hot | 63.799 | 77.338 | met on the schematic |
| Failed checks and unknown outputs after reset, frame logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack of the frame logic at the slow and fast corners | at least 0 | 0.2292 | ns | tt | 0.2292 | 0.2292 | met |
| Routing and design-rule violations of the frame logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Open-loop DC gain of the averaging amplifier at its running output level | at least 70 | 92.98 | dB | ff_hot | 92.98 | 95.695 | met on the schematic |
| Largest drop across the vosc mux over a settled cycle, each half-cell, oscillator core alone | at most 1 | 0.17088 | mV | ff_hot | 0.10264 | 0.17088 | met |
| vc over the last clk period in preset against its settled mean over a period, oscillator core with the frame logic | at least -10, at most 10 | -7.9055 | mV | ss_cold | -7.9055 | 5.1036 | met |
| Largest excursion of vc past its settled value after the preset release, against the step at release, read as vc's mean over each clk period; a second-order loop at the 45 degree margin of amp_stability overshoots about 23% | at most 20 | 9.8712 | % | tt | 0.018974 | 9.8712 | met |
| vc's error after the preset release, shrink per clk cycle; 0.9 takes a 10 mV step under 0.1 mV in 44 cycles, inside the specification's 500 us at the slowest period of about 10 us | at most 0.9 | 0.77452 |  | ss_cold | 0.743 | 0.77452 | met |
| Model period against the extracted core at codes 0, 32 and 63, at tt | at least -1, at most 1 | 0.2091 | % | tt | 0.2091 | 0.2091 | met on the schematic |
| Failed checks of the logic bench's cases on the flow's routed netlist | at most 0 | 0 |  | tt | 0 | 0 | met |

## ft_osc_core

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest drop across the vosc mux over a settled cycle, each half-cell, drawn core extracted | at most 1 | 0.17088 | mV | ff_hot | 0.10264 | 0.17088 | met |
