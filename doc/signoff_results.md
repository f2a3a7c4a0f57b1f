# Sign-off table of the CI run

Copied unchanged from build/signoff/frame_timer/spec/table.md, which `signoff run signoff/frame_timer.toml` wrote in the CI run (`make check` on a clean clone) of commit 4979cad on 2026-12-25. Every figure is from the schematic with estimated wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Period change over 1.7 to 1.9 V against 1.8 V, code 32, oscillator core | at least -1, at most 1 | 0.90979 | % | ss_cold | -0.22646 | 0.90979 | met on the schematic |
| Row supply_drift under mismatch, eight fixed-seed samples | at least -1, at most 1 | 0.10118 | % | tt sample 7 | -0.03115 | 0.10118 | met on the schematic |
| Period change from 27 C to -40 C and to 100 C, code 32, oscillator core | at least -2.5, at most 2.5 | 1.8661 | % | ss_cold | 0.097689 | 1.8661 | met on the schematic |
| Row temp_drift under mismatch, eight fixed-seed samples | at least -2.5, at most 2.5 | 1.0916 | % | tt sample 2 | 0.40734 | 1.0916 | met on the schematic |
| Stretch: period change from 27 C to -40 C and to 100 C | at least -1.5, at most 1.5 | 1.8661 | % | ss_cold | 0.097689 | 1.8661 | missed on the schematic (stretch) |
| Frame limit after trim, timing resistor -20%, 0, +20%, MIM at its corners, 1.7 to 1.9 V, -40 to 100 C, model | at least 8, at most 9 |  | Hz |  |  |  | not measured |
| Model period against the extracted core at codes 0, 32 and 63 | at least -1, at most 1 |  | % |  |  |  | not measured |
| Enabled supply current, analog and digital supplies together, transistors | at most 25 | 11.273 | uA | tt | 11.273 | 11.273 | met on the schematic |
| Disabled analog supply current, in the en=0 and pd=1 states, transistors | at most 300 | 8.7477 | nA | ff_hot | 0.12252 | 8.7477 | met on the schematic |
| Time from enable until every period stays within 1% of its settled value, transistors | at most 500 | 164.71 | us | ss_cold | 80.954 | 164.71 | met on the schematic |
| Analog supply-current excursion from its average over settled cycles, fed through 10 ohm, transistors | at most 100 | 41.558 | uA | tt | 29.991 | 41.558 | met on the schematic |
| Stretch: averaging amplifier input noise at 100 Hz, .noise on the schematic | at most 1000 | 324.48 | nV/rtHz | ff_hot | 262.87 | 324.48 | met on the schematic (stretch) |
| Wrong Vsync decisions over wake-up and three frames, whole macro at typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong Vsync decisions over wake-up and three frames, whole macro | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Failed checks and unknown outputs after reset, frame logic around the model | at most 0 |  |  |  |  |  | not measured |
| Worst setup and hold slack of the frame logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing and design-rule violations of the frame logic after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Phase margin of the averaging integrator loop, amplifier with R1, C1 and its loads | at least 45 | 63.088 | deg | ff_hot | 63.088 | 77.251 | met on the schematic |
| Open-loop DC gain of the averaging amplifier at its running output level | at least 70 | 92.989 | dB | ff_hot | 92.989 | 95.746 | met on the schematic |
