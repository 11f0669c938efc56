# Block benches

The loop relies on the block benches below. Each was run at tt with
`signoff sim benches/blocks.toml BENCH --corner tt` on the schematic netlists of this commit
(`make blocks CORNER=tt` runs them all one after another). They are kept out of the sign-off
configuration because together they take over an hour of CPU at each corner. ss and ff were run while
the blocks were designed, on earlier netlists, and those figures are not repeated here.

| Bench | What it shows | Figures at tt (schematic) |
|---|---|---|
| vco_tune | tuning curve of every band over vctrl 0.20 to 0.50 V, band legs from sl_bias through its low-pass | band 0 at 0.20 V 2.46 GHz, band 7 at 0.50 V 5.77 GHz, least overlap 23.4 %, least fine range 1.30 band steps, Kvco 1.82 GHz/V at 4 GHz, ring 1.50 mW at 4 GHz, starts 0.32 ns after the supply ramp |
| vco_latch | ring started by .ic from the common-mode latch state and from every node at mid-rail, every band at vctrl 0.20 and 0.50 V | 32 of 32 cases oscillate with the phases in order; the latch state is left within 0.22 ns, and each phase rises within 0.1 ps of its eighth of a period |
| cp_currents | UP and DN currents over the output voltage, codes 37 and 16, charge of a 60 ps pulse pair | code 37: UP/DN 97.7/93.4 µA at 0.20 V, 96.2/95.9 at 0.35 V, 93.5/96.9 at 0.50 V, worst mismatch 4.6 % (code 16: 5.0 %); pair 7.61/7.56 fC, net 0.12 fC |
| cp_charge | net charge of equal 60 ps pairs every 4 ns at vctrl 0.20, 0.35 and 0.50 V at the loop's pump code, and of the first pair after a 100 ns hold | code 24: +0.23, −0.02 and −0.26 fC a pair (+3.8, −0.4 and −4.3 ps at the PFD); the first pair after the hold within 0.01 fC of the others, dump node within 13 mV of the output |
| preset | preset buffer from a 1 µs supply ramp with C1 at 0 V and at vdd | vctrl within 1.24 mV of vlo and 1.20 mV of vhi; leakage into mid 11 nA and into vctrl under 0.01 nA with pre low; bias 38.1 µW |
| bias_settle | nband and pband from a supply ramp, 0.2 µs bias wait | 0.065 mV and −0.150 mV from their operating point when fast falls; 38.1 µW with fast low, 492 µW while fast is high |
| div_states | divide-by-2 and 6/8 from every start state by .ic, nsel toggled in each, reset release, 5 ps step | 66 of 66 cases in the used cycle within one output period; 4.000 ns at both N, duty 49.9 %; divider clock to counter output 61.0 ps rising, 55.4 ps falling, of which the divide-by-2 30.2 ps |
| div_toggle | divide-by-2 with the 6/8 counter as its load, 5 to 12 GHz, 5 ps step | 400.05 ps out at 5 GHz; passes up to 12 GHz, the top of the sweep |
| div_presc | prescaler toggling, 5 ps step | 6 GHz in, 1.333 ns out; passes up to 12 GHz; input 0.215 fF |
| bbs | sampler between REFBUF and FBBUF with their own loads, data edge leading and lagging the clock by 0.2 to 20 ps | resolves a data lead of 11.6 ps and above and every lag tried (down to 0.67 ps); clock to q 67.7 ps rising, 62.1 ps falling |
| pfd_reset | PFD with ref leading by 0, ±5, ±20, ±100 ps, and hold | reset pulse 43.3 ps; UP−DN width follows the offset down to 0 (5.05 ps at +5 ps); with hold up and dn stay below 0.01 mV |
| retime_match | REFBUF from the pin (20 ps edge, 100 Ω) and the replica against FBBUF from the spine's last two segments and the retimer | 75.2 ps against 76.4 ps, 1.16 ps apart, of which REFBUF against FBBUF 0.45 ps |
| spine_taps | spine driven by eight phases at 4 GHz with its external loads, each lane load driving its 1.7 fF next stage | input to tap 1 24.8 ps, to tap 4 93.6 ps; slew at tap 4 11.8 ps; 0.52 mW for all eight phases |

## Phase detector side at every corner

These benches were run on this netlist at all three corners (schematic). The static phase error
budget is built from them.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Worst UP/DN mismatch over 0.20 to 0.50 V, code 37 and code 16 (%) | 4.6 and 5.0 | 6.7 and 5.0 | 4.7 and 6.3 | cp_currents |
| Pump code used | 24 | 37 | 16 | cp_charge |
| Net charge of an equal pair at 0.20 / 0.35 / 0.50 V (fC) | +0.23 / −0.02 / −0.26 | +0.63 / +0.15 / −0.57 | +0.12 / −0.08 / −0.25 | cp_charge |
| The same as time at the PFD (ps) | +3.8 / −0.4 / −4.3 | +6.8 / +1.6 / −6.2 | +3.0 / −2.0 / −6.2 | cp_charge |
| Dump node after a 100 ns hold, from the output, at 0.20 / 0.35 / 0.50 V (mV) | +3.4 / −4.4 / −12.6 | +9.5 / −4.2 / −21.1 | +1.7 / −3.9 / −10.2 | cp_charge |
| vctrl step of the first pair after the hold, 4 ns later, at 0.20 / 0.35 / 0.50 V (mV) | +0.09 / 0.00 / −0.09 | +0.27 / +0.06 / −0.25 | +0.04 / −0.01 / −0.07 | cp_charge |
| Reset pulse (ps) | 43.3 | 56.2 | 34.2 | pfd_reset |
| UP minus DN width at zero offset (ps) | −0.16 | −0.14 | −0.30 | pfd_reset |
| Pin edge and spine far-end edge, 20 to 80 % (ps) | 12.0 and 12.4 | 12.0 and 18.0 | 12.0 and 8.5 | retime_match |
| Feedback path minus reference path (ps) | 1.16 | 2.61 | 0.32 | retime_match |
| of which FBBUF minus REFBUF (ps) | 0.45 | 1.43 | 0.07 | retime_match |

## Ring at every corner

The ring's figures were run on this netlist at all three corners (vco_tune and vco_latch, schematic).
The fine legs follow a converter whose tail copies the band-leg bias, so a band's fine range stays
near 1.3 band steps at every corner.

| Corner | Band 0 at 0.20 V (GHz) | Band 7 at 0.50 V (GHz) | Least overlap (%) | Least fine range (band steps) | Kvco at 4 GHz (GHz/V) | Ring at 4 GHz (mW) | Latch cases in order | Latch left within (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.46 | 5.77 | 23.4 | 1.30 | 1.82 (band 3, 0.351 V) | 1.50 | 32 of 32 | 0.22 |
| ss | 2.80 | 5.71 | 23.9 | 1.30 | 1.20 (band 2, 0.458 V) | 1.18 | 32 of 32 | 0.23 |
| ff | 1.78 | 5.27 | 25.0 | 1.33 | 1.22 (band 5, 0.250 V) | 1.97 | 32 of 32 | 0.15 |

Kvco is the slope of the 50 mV step in which the band whose 4 GHz crossing lies nearest mid-window
crosses 4 GHz. Over the window the slope runs from 1.3 to 2.2 GHz/V at tt, 1.0 to 2.1 at ss and 1.2 to
2.5 at ff, highest just below mid-window. Note that the band search takes the highest band whose bottom
lies below the target, which is band 3 at ss (4 GHz near 0.24 V, 1.67 GHz/V there) and band 5 at ff.

| Band | tt, 0.20 V | tt, 0.50 V | ss, 0.20 V | ss, 0.50 V | ff, 0.20 V | ff, 0.50 V |
|---|---|---|---|---|---|---|
| 0 | 2.457 | 3.019 | 2.795 | 3.308 | 1.781 | 2.423 |
| 1 | 2.890 | 3.437 | 3.189 | 3.687 | 2.256 | 2.855 |
| 2 | 3.309 | 3.843 | 3.568 | 4.051 | 2.697 | 3.270 |
| 3 | 3.720 | 4.243 | 3.934 | 4.404 | 3.120 | 3.680 |
| 4 | 4.119 | 4.632 | 4.286 | 4.743 | 3.532 | 4.079 |
| 5 | 4.514 | 5.018 | 4.629 | 5.074 | 3.940 | 4.479 |
| 6 | 4.900 | 5.395 | 4.960 | 5.394 | 4.341 | 4.874 |
| 7 | 5.281 | 5.768 | 5.282 | 5.706 | 4.742 | 5.269 |

Frequencies are in GHz.

## Dividers, prescaler and sampler at every corner

Both dividers are static master-slave latches, and the prescaler is TSPC. Every bench below was run
with `signoff sim` on this netlist at all three corners (schematic). The divider and prescaler
benches cap the step at 5 ps, as the whole-loop deck can. bbs holds kit flops and runs at 1 ps, as
the other benches with kit flops do.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Start-state, select and reset cases in the used cycle | 66 of 66 | 66 of 66 | 66 of 66 | div_states |
| Divider clock to counter output, rising / falling, N = 16 (ps) | 61.0 / 55.4 | 80.1 / 72.0 | 48.0 / 43.4 | div_states |
| The same at N = 12 (ps) | 61.0 / 55.3 | 80.1 / 71.8 | 47.9 / 43.4 | div_states |
| Divide-by-2 alone, clock to q (ps) | 30.2 | 38.9 | 24.2 | div_states |
| Output duty at N = 16 (%) | 49.9 | 49.8 | 49.9 | div_states |
| Divide-by-2 output period at 5 GHz (ps) | 400.05 | 400.06 | 400.04 | div_toggle |
| Divide-by-2, highest clock passed (GHz) | 12 | 12 | 12 | div_toggle |
| Prescaler at the ring's top frequency | 6 GHz, 1.333 ns | 6 GHz, 1.333 ns | 8 GHz, 1.000 ns | div_presc |
| Prescaler, highest clock passed (GHz) | 12 | 12 | 12 | div_presc |
| Prescaler input (fF) | 0.215 | 0.191 | 0.263 | div_presc |
| Sampler, smallest data lead read as a lead (ps) | 11.6 | 19.5 | 7.7 | bbs |
| Sampler, smallest data lag read as a lag (ps) | 0.67 | 0.81 | 0.52 | bbs |
| Sampler clock to q, rising / falling (ps) | 67.7 / 62.1 | 105.7 / 85.6 | 46.3 / 45.3 | bbs |

12 GHz is the top of both frequency sweeps. The sampler reads every lag, but a data lead shorter than
the flop's setup time reads as a lag too (the next smaller lead tried, 10, 16 and 7 ps at tt, ss and
ff, did). At lock FBBUF and REFBUF meet within a few picoseconds, so the sampler reads a lag there
rather than sitting on its decision point.
