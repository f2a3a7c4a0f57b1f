# Sign-off tables of the CI run

Copied unchanged from build/signoff/frame_timer/spec/table.md and build/signoff/ft_osc_core/spec/table.md, which `signoff run` wrote in the CI run (`.ci/run` on a clean clone with an empty HOME: `make demo`, then `make check`) of commit 59cd148 on 2026-12-26: SIGNOFF PASS for frame_timer and for ft_osc_core. signoff/pending then held three open items, none of them a row of these configurations: vc's step at preset release and its overshoot at the crossings (rows of the crossings run, make crossings, which CI does not run), and the review's F4, the whole macro drawn, not built yet. "met" is on the drawn core as extracted. "met on the schematic" marks every row whose bench holds a block with no layout: the amplifier benches, whose blocks are all simulated from their schematics; frame, wakeup, standby, supply and fuse_read, which hold the fuse sense cell from its schematic, and clk_edge and clk_schmitt, which hold the clock squarer from its schematic (all but fuse_read and clk_schmitt with the drawn core as extracted); and trim_model, which simulates the divider, the timing chain and the bias from their schematics at DC and the drawn core, extracted, for its ramps and its agreement runs.

## frame_timer

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Period change over 1.7 to 1.9 V against 1.8 V, code 32, oscillator core | at least -1, at most 1 | -0.22667 | % | ff_hot | -0.22667 | 0.15317 | met |
| Row supply_drift under mismatch, eight fixed-seed samples | at least -1, at most 1 | -0.16213 | % | tt sample 4 | -0.16213 | 0.1303 | met |
| Period change from 27 C to -40 C and to 100 C, code 32, oscillator core | at least -2.5, at most 2.5 | 1.48 | % | ff_hot | -0.13538 | 1.48 | met |
| Row temp_drift under mismatch, eight fixed-seed samples | at least -2.5, at most 2.5 | 1.4717 | % | tt sample 7 | -0.14638 | 1.4717 | met |
| Stretch: period change from 27 C to -40 C and to 100 C | at least -1.5, at most 1.5 | 1.48 | % | ff_hot | -0.13538 | 1.48 | met (stretch) |
| Frame limit after trim, timing resistor -20%, 0, +20%, MIM at its corners, 1.7 to 1.9 V, -40 to 100 C, model | at least 8, at most 9 | 8.206 | Hz | tt | 8.206 | 8.6377 | met on the schematic |
| Model period against the extracted core at codes 0, 32 and 63 | at least -1, at most 1 | 0.5414 | % | tt | 0.4146 | 0.5414 | met on the schematic |
| Enabled supply current, analog and digital supplies together, transistors | at most 25 | 10.865 | uA | tt | 10.865 | 10.865 | met on the schematic |
| Disabled analog supply current, in the en=0 and pd=1 states, transistors | at most 300 | 9.7833 | nA | ff_hot | 0.38074 | 9.7833 | met on the schematic |
| Time from enable until every period stays within 1% of its settled value, transistors | at most 500 | 150.64 | us | ss_cold | 102.77 | 150.64 | met on the schematic |
| Analog supply-current excursion from its average over settled cycles, fed through 10 ohm, transistors | at most 100 | 69.507 | uA | tt | 53.843 | 69.507 | met on the schematic |
| Stretch: averaging amplifier input noise at 100 Hz, .noise on the schematic | at most 1000 | 412.6 | nV/rtHz | ff_hot | 341.9 | 412.6 | met on the schematic (stretch) |
| Wrong Vsync decisions over wake-up and three frames, whole macro at typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong Vsync decisions over wake-up and three frames, whole macro | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of the averaging amplifier's loop with R1, C1 and its neighbours, transistors | at least 45 | 63.791 | deg | ff_hot | 63.791 | 77.485 | met on the schematic |
| Failed checks and unknown outputs after reset, frame logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack of the frame logic at the slow and fast corners | at least 0 | 0.2392 | ns | tt | 0.2392 | 0.2392 | met |
| Routing and design-rule violations of the frame logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Open-loop DC gain of the averaging amplifier at its running output level | at least 70 | 92.977 | dB | ff_hot | 92.977 | 95.684 | met on the schematic |
| Largest drop across the vosc mux over a settled cycle, each half-cell, oscillator core alone | at most 1 | 0.17013 | mV | ff_hot | 0.09712 | 0.17013 | met |
| vc over the last clk period in preset against its settled mean over a period, oscillator core with the frame logic | at least -10, at most 10 | 8.1027 | mV | ff_hot | 1.5868 | 8.1027 | met on the schematic |
| Largest excursion of vc past its settled value after the preset release, against the step at release, read as vc's mean over each clk period; a second-order loop at the 45 degree margin of amp_stability overshoots about 23% | at most 20 | 0.074836 | % | tt | 0.016198 | 0.074836 | met on the schematic |
| vc's error after the preset release, shrink per clk cycle; 0.9 takes a 10 mV step under 0.1 mV in 44 cycles, inside the specification's 500 us at the slowest period of about 10 us | at most 0.9 | 0.79681 |  | ss_cold | 0.79213 | 0.79681 | met on the schematic |
| Model period against the extracted core at codes 0, 32 and 63, at tt | at least -1, at most 1 | 0.5414 | % | tt | 0.5414 | 0.5414 | met on the schematic |
| Smallest period step from a code to that code with one more bit set, over all 64 codes, model; positive (above the model's 1 ps timing resolution) means a trim pin can only lower the frame limit | at least 0.01 | 1.0137 | % | ff_hot | 1.0137 | 1.0654 | met on the schematic |
| Failed checks of the logic bench's cases on the flow's routed netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wrong code, lock or read strobe at the checks of six cases (locked part with pins, open links, unlocked part with pins and with test_short, off during a read), tick_out against the divider each case must take, and sense outputs not settled 1 us into a read or not held 1 us after it; a case not simulated counts | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Link resistance at which a sense cell's output rises, rd held high, link swept at DC from 1 to 10 kOhm | at least 2, at most 5 | 2.8625 | kOhm | ff_hot | 2.8625 | 3.4975 | met on the schematic |
| Row fuse_trip under mismatch, eight fixed-seed samples | at least 2, at most 5 | 2.7525 | kOhm | tt sample 1 | 2.7525 | 3.4975 | met on the schematic |
| Mean vccd current of one sense cell over a read, largest of six reads with its link intact or open | at most 20 | 13.156 | uA | ff_hot | 9.0251 | 13.156 | met on the schematic |
| Mean vccd current of one sense cell with rd low, from 31.5 to 61.5 us after a read, its output low (link intact) or high (blown), the larger | at most 1 | 0.16366 | nA | ff_hot | 0.047671 | 0.16366 | met on the schematic |
| Highest voltage of a blown (10 kOhm) link's pin during the read at wake, case 1's lock link | at most 300 | 71.479 | mV | ff_hot | 49.795 | 71.479 | met on the schematic |
| Slowest 10 to 90% edge of the clk squarer's output into the kit clkbuf_4 and 20 fF of wire, every rise and fall of seven clk periods of the extracted core, code 32 | at most 1.5 | 0.66389 | ns | ss_cold | 0.46291 | 0.66389 | met on the schematic |
| Upper minus lower input threshold of the clk squarer, read where its output crosses vccd/2 on a triangle from 0 to vdda and back, 100 us a side | at least 250 | 579.23 | mV | tt | 579.23 | 619.41 | met on the schematic |
| clk_buf rises against clk rises over seven clk periods of the extracted core, the squarer's vccd/vssd ringing 300 mV peak at 300 MHz against vssa while clk is between 10 and 90% of vdda | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## ft_osc_core

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest drop across the vosc mux over a settled cycle, each half-cell, drawn core extracted | at most 1 | 0.17013 | mV | ff_hot | 0.09712 | 0.17013 | met |
