# Fine-leg vref over supply, and the band overlap instead

sl_vco's vctrl converter compares vctrl with vref = vdd/2 from Rref1 and Rref2, so at a fixed vctrl the
fine legs lose current as the supply rises. We tried a vref that stays put over supply, which failed,
and then a wider band overlap, which is now in the ring together with a drift margin of 9 counts in the
band choice (doc/drift.md). The netlists of the trials below were scratch copies of sl_vco.

The drift figures below come from the sl_bias grid of the drift bench (benches/ring_drift.py, its own
decks and timing, the nine points of each case, without the flat stand-in and sensitivity runs), run
from a scratch driver outside CI with SIGNOFF_NETLIST pointing at the copy, schematic. The tuning
figures come from the body of benches/vco_tune.sp on the copy under a header of the corner's models,
supply, temperature and R and C scale, also outside CI. Frequencies are in MHz unless given in GHz.

## Diode vref

Rref1 and Rref2 were replaced by a one-fin pmos_rvt with its gate on pband (about 5 µA, a quarter of the
reference branch) into a four-fin nmos_rvt diode. The device count rises by two. The operating point of
sl_bias with the copy (DC, bias alone) puts vref at 0.3575 V at tt, 25 °C and 0.70 V. It moves 5.6 mV
from 0.665 to 0.735 V, where the divider moves 35 mV, and it falls 33 mV from −40 to 85 °C, where the
divider does not move. At ss it sits 9 mV higher and at ff 6 mV lower.

At the six present lock points the drift came out as follows. The present ring's figures are from
doc/drift.md.

| Case | Present ring, temperature / supply / worst | Diode vref, temperature / supply / worst | Least overlap of the corner |
|---|---|---|---|
| tt_b4 (0.349 V) | −36 / +15 / 62 | +23 / +66 / 104 | 251 |
| tt_b2 (0.306 V) | +31 / −73 / 109 | +89 / −23 / 121 | 251 |
| ss_b5 (0.394 V) | −95 / +105 / 191 | −44 / +147 / 183 | 177 |
| ss_b3 (0.252 V) | +18 / +22 / 47 | +49 / +54 / 103 | 177 |
| ff_b3 (0.363 V) | +0 / −75 / 104 | +68 / −16 / 100 | 272 |
| ff_b1 (0.405 V) | +35 / −167 / 208 | +106 / −106 / 215 | 272 |

The flat vref took 61 MHz off ff_b1's supply drift, as expected, but added 42 MHz to ss_b5's, which
already rose with the supply. The diode's fall with temperature raised every case's temperature drift
by 50 to 70 MHz. The worst case got no better, and ss_b3 went from passing to failing.

Both levers we have here, vref and the band-leg reference's current, move ss_b5 and ff_b1 the same way
by similar amounts. The ring follows the band-leg current at 0.82 to 0.88 % per % at every process, so
1 % of reference slope is about 35 MHz at ss_b5 and 27 MHz at ff_b1. Their supply drifts, however, have
opposite signs and lie 272 MHz apart with the divider and 253 MHz apart with the diode. By arithmetic on
these figures the best single reference slope leaves about 125 MHz of supply drift at both, and even a
vref flat over temperature as well would leave about 183 MHz worst at both, against the 73 MHz that ss
allows. The gap is the ring's own slope at a fixed current, which is steeper in the lightly starved low
bands (−13.9 % at ff_b1 against −4.4 % at ss_b5 in the flat stand-in runs), where the unstarved rail
keepers matter most.

## Wider overlap from the fine legs

Because one slope cannot serve both ends, the overlap was widened instead. The fine legs went from 41 and
82 fins to 62 and 124 in all four stages, which widens each band's fine range from about 1.4 to about
2.2 band steps and leaves the band steps alone.

With the diode vref, vco_tune at ss gave band 0 at 0.20 V at 1.79 GHz, band 7 at 0.50 V at 5.11 GHz,
a least overlap of 55.3 % and a fine range of at least 2.16 band steps, with Kvco 2.85 GHz/V at 4 GHz
(band 5, 0.311 V) against 1.74 GHz/V on the present ring. The calibration rule on that table (vlo and
vtop of the present ss fit, loopcalc's band choice and lock voltage) gives band 5 at 0.311 V for N = 16
and band 2 at 0.336 V for N = 12, and the least overlap between vlo and vtop is 422 MHz. The drift
there was 182 MHz at ss_b5 (temperature +19, supply +146) and 111 MHz at ss_b2 (+90, +21). Twice the
worst and a count is 396 and 254 MHz, so both fit inside 422 MHz. At ff the same copy did not run,
because the vco_tune deck's operating point, taken with the ring's supply at 0 V, failed with
"Timestep too small" at xbias.enb at every point. The diode's pmos hangs from the ring's own supply,
which vco_tune ramps, and this was not pursued.

With the divider kept and the same fine legs, vco_tune gave the figures below (separate runs outside
CI, schematic). At ff the point of band 7 at 0.45 V stopped with "Timestep too small", so the bench
withheld its range figures there; the ff row takes them from 0.20 and 0.50 V, and band 7 at vtop is
carried from 0.50 V (about 7.0 GHz). At ff_rc_high band 0 still stops at 0.20 V, as on the present
ring, and runs at 0.79 GHz at 0.25 V (0.63 GHz before). ss_cold and ff_hot_low were not run.

| Corner | Band 0 at 0.20 V (GHz) | Band 7 at 0.50 V (GHz) | Least overlap (%) | Least fine range (steps) | Kvco at 4 GHz (GHz/V) |
|---|---|---|---|---|---|
| tt | 1.82 | 5.91 | 55.3 | 2.14 | 3.00 |
| ss | 1.81 | 5.13 | 56.0 | 2.18 | 2.90 |
| ff | 1.76 | 6.82 | 53.0 | 2.05 | 4.41 |
| ss_rc_low | 2.54 | 6.43 | 59.7 | 2.35 | 4.17 |

The drift at the lock points that the calibration rule gives on these tables is in doc/drift.md ("Fine-leg
vref and wider fine legs"). Twice the worst and a count fits the least overlap at all six, with ff_b1
(274 MHz worst, 579 against 718 MHz) and tt_b2 (179 MHz, 390 against 577 MHz) closest.

## Fix

The fine legs of 62 and 124 fins with the divider kept are installed in sl_vco, and the logic's band
choice keeps a margin of 9 counts either side of the lock point (MARGIN_RESET in rtl/sl_registers.sv,
MARGIN_COUNTS in model/loopcalc.py). Kvco rose about 1.65 times, so k moved from 27.0 to 22.0 to hold the
bandwidth rows (doc/model.md). On that ring and choice, the drift bench at the new lock points puts twice
the worst drift and a count inside the least overlap at all six (doc/drift.md, ff band 1 closest at 559
against 695 MHz). The diode vref is not used.
