| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached by the lowest band inside the pump's control window (oscillator bench) | at most 2.9 | 2.7381 | GHz | ss | 1.7765 | 2.7381 | met on the schematic |
| Highest frequency reached by the highest band inside the pump's control window (oscillator bench) | at least 4.1 | 5.3611 | GHz | ff | 5.3611 | 5.8248 | met on the schematic |
| Least overlap of two adjacent bands inside the control window, as a share of the narrower band's span (oscillator bench) | at least 10 | 31.353 | % | ss | 31.353 | 37.868 | met on the schematic |
| Lock at typical: peak-to-peak of the reference-to-feedback time at the PFD over the last 20 reference cycles of the settling run named in the log, at 4.0 GHz, started with a phase error; the whole deck costs over 30 CPU minutes a corner, so the settling run is the specification's fallback with event-driven ring and dividers, beside a whole-transistor run started in lock | at most 5 | 0.971 | ps | tt | 0.971 | 0.971 |
| Lock at every corner: peak-to-peak of the reference-to-feedback time at the PFD over the last 20 reference cycles of the settling run (the log names the run) | at most 5 | 1.463 | ps | ff | 0.327 | 1.463 | met on the schematic |
| Largest difference between the oscillator cycles in one reference cycle, from the interpolated phase, and N, on transistors, over the cycles judged | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| Share of a reference-to-feedback time error removed within ten reference cycles on transistors: sign and strength of the correction | at least 20 | 97.3 | % | ss | 97.3 | 105.6 | met on the schematic |
| Static phase error, magnitude of the mean time from the reference pin to the last lane tap (phase 0) over the locked cycles (at least ten) of the whole-transistor run, no trim (transistor loop) | at most 20 | 7.455 | ps | ss | 2.055 | 7.455 | met on the schematic |
| Model against transistors after a phase step: largest difference of the per-cycle phase error, as a share of the transistors' peak | at most 20 | 44.7 | % | tt | 12.9 | 44.7 | missed on the schematic |
| Model against transistors after a frequency step: largest difference of the per-cycle control-voltage change, as a share of the transistors' peak | at most 20 | 5.4 | % | ff | 1.4 | 5.4 | met on the schematic |
| Loop plus spine power at 4.0 GHz over the locked cycles (at least ten) of the whole-transistor run | at most 12 | 2.236 | mW | tt | 2.236 | 2.236 | met on the schematic |
| Stretch: loop plus spine power at 4.0 GHz (transistors) | at most 9 | 2.236 | mW | tt | 2.236 | 2.236 | met on the schematic (stretch) |
| Stretch: reference spur at the last lane tap over the locked cycles (at least ten) of the whole-transistor run | at most -35 | -68.43 | dBc | tt | -68.43 | -68.43 | met on the schematic (stretch) |
| Phase spacing error, worst of the eight spacings at the last tap over every seed, threshold offsets of 10 mV/sqrt(fins) sigma, at 4.0 GHz | at most 3 |  | ps |  |  |  | not measured |
| Fixed mismatch seeds in the spacing run | at least 16 |  | seeds |  |  |  | not measured |
| Closed-loop -3 dB bandwidth at N = 12, 3.0 GHz (model fitted at the corner) | at least 6, at most 14 | 7 | MHz | ss | 7 | 11 | met on the schematic |
| Closed-loop -3 dB bandwidth at N = 16, 4.0 GHz (model fitted at the corner) | at least 6, at most 14 | 6.3469 | MHz | ff | 6.3469 | 9.3073 | met on the schematic |
| Phase margin at N = 12 (model fitted at the corner) | at least 55 | 65.165 | deg | ff | 65.165 | 65.699 | met on the schematic |
| Phase margin at N = 16 (model fitted at the corner) | at least 55 | 58 | deg | ss | 58 | 62 | met on the schematic |
| Integrated random jitter, 100 kHz to 100 MHz, worse of N = 12 and 16: an estimate from .noise and the ring's impulse sensitivity function (model) | at most 5 | 3.1 | ps | ss | 3.1 | 3.1 | met on the schematic |
| Lock from power-up, band search included, worse of N = 12 and 16 (model around the logic) | at most 4 | 2.844 | us | ff | 2.268 | 2.844 | met on the schematic |
| Failed checks of the self-checking logic bench around the model, the case where calibration can't succeed included | at most 0 |  | checks |  |  |  | not measured |
| Cases run by the logic bench | at least 6 |  | cases |  |  |  | not measured |
| Outputs still unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Reference cycles from a 1 % frequency error (either sign, both N) to the monitor's flag | at most 256 |  | cycles |  |  |  | not measured |
| Monitor flags raised while locked | at most 0 |  | flags |  |  |  | not measured |
| Locked reference cycles watched for false flags | at least 10000 |  | cycles |  |  |  | not measured |
| Worst setup slack of the routed logic at the slow and fast corners, 5 % derate | at least 0 | 0.5395 | ns | tt | 0.5395 | 0.5395 | met |
| Worst hold slack of the routed logic at the slow and fast corners, 5 % derate | at least 0 | 0.0178 | ns | tt | 0.0178 | 0.0178 | met |
| On-chip variation derate applied, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| Violations left by the detailed router | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Period constrained on the prescaled ring clock: the logic is timed at 1 GHz, the top band at ff divided by 8 | at most 1 | 1 | ns | tt | 1 | 1 | met |
| Period constrained on the reference clock (250 MHz) | at most 4 | 4 | ns | tt | 4 | 4 | met |
