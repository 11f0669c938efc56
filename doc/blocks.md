# Block benches

The loop relies on the block benches below. Each was run at tt with
`signoff sim benches/blocks.toml BENCH --corner tt` on the schematic netlists of this commit
(`make blocks CORNER=tt` runs them all one after another). They are kept out of the sign-off
configuration because together they take over an hour of CPU at each corner. ss and ff were run while
the blocks were designed, on earlier netlists, and those figures are not repeated here.

| Bench | What it shows | Figures at tt (schematic) |
|---|---|---|
| vco_tune | tuning curve of every band over vctrl 0.15 to 0.55 V, ideal 20 µA band reference | band 0 at 0.20 V 2.41 GHz, band 7 at 0.50 V 5.76 GHz, least overlap 33.8 %, Kvco 2.45 GHz/V at 4 GHz, ring 1.49 mW at 4 GHz, starts 0.32 ns after the supply ramp |
| cp_currents | UP and DN currents over the output voltage, codes 37 and 28, charge of a 60 ps pulse pair | code 37: UP/DN 97.7/93.3 µA at 0.20 V, 96.2/95.8 at 0.35 V, 93.5/96.9 at 0.50 V, worst mismatch 4.6 %; pair 7.78/7.49 fC |
| preset | preset buffer from a 1 µs supply ramp with C1 at 0 V and at vdd | vctrl within 1.24 mV of vlo and 1.20 mV of vhi; leakage into mid 11 nA and into vctrl under 0.01 nA with pre low; bias 38.1 µW |
| bias_settle | nband and pband from a supply ramp, 0.2 µs bias wait | 0.065 mV and −0.150 mV from their operating point when fast falls; 38.1 µW with fast low, 492 µW while fast is high |
| div_states | divide-by-2 and 6/8 from every start state by .ic, nsel toggled in each | 66 of 66 cases in the used cycle within one output period; 4.000 ns at both N, duty 50.1 %; div2 clock to q 28.2 ps rising, 33.3 ps falling. ff has not completed (listed) |
| div_presc | prescaler toggling | 6 GHz in, 1.333 ns out; passes up to 12 GHz; input 0.216 fF |
| pfd_reset | PFD with ref leading by 0, ±5, ±20, ±100 ps, and hold | reset pulse 43.3 ps; UP−DN width follows the offset down to 0 (5.05 ps at +5 ps); with hold up and dn stay below 0.01 mV |
| retime_match | REFBUF and replica against FBBUF and retimer, same input edge | 78.4 ps against 80.1 ps, 1.75 ps apart; REFBUF against FBBUF 0.45 ps |
| spine_taps | spine driven by eight phases at 4 GHz with its external loads | input to tap 1 24.8 ps, to tap 4 94.2 ps; slew at tap 4 12.2 ps; 0.41 mW for all eight phases |
