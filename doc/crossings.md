# Crossings of the specification's ranges

The sign-off corners pair each process with one end of the supply, temperature and passive ranges:
ss is slow, hot and at low supply with R and C 20 % high, and ff is fast, cold and at high supply with
R and C 20 % low. The crossings below take the other pairings. benches/crossings.toml holds them with
the block benches of benches/blocks.toml, and `make crossings` runs each block's shortest bench once at
each crossing. They are kept out of CI and out of the sign-off, and no row is judged there. The figures
below come from `signoff sim benches/crossings.toml BENCH --corner CROSSING` runs of each bench.

| Crossing | Process | Supply (V) | Temperature (°C) | rscale and cscale |
|---|---|---|---|---|
| ss_cold | SS | 0.665 | −40 | 1.0 |
| ff_hot_low | FF | 0.665 | 85 | 1.0 |
| ss_rc_low | SS | 0.665 | 85 | 0.8 |
| ff_rc_high | FF | 0.735 | −40 | 1.2 |

wscale is 1 everywhere. Every figure below is from the schematic netlists. sl_bias, sl_lpf, sl_cp and
sl_bbs and their benches were still being changed during these runs, so their figures hold for the
netlists of the run times (UTC): cp_currents and bias_settle from 06:10 to 06:13, preset from 06:13,
retime_match and bbs from 06:20 to 07:04. The other benches ran from 05:27 to 06:20. The tt, ss and ff columns
are those of the block benches' own records (Block benches), and a dash marks a figure not recorded
there.

## Findings

The ring's band legs, the pump and the window levels all took their current from the constant-gm
bias, whose current falls as its resistor grows and as carrier mobility rises. The sign-off corners
pair the large resistor with the hot slow process and the small one with the cold fast process, so
the two spreads partly cancel there. ss_rc_low and ff_rc_high add them, and that is where the blocks
missed. sl_bias has since moved the band legs and the pump to a flat reference of about vdd/R, and the
ring's legs were resized for it. vco_tune, vco_latch, cp_currents, bias_settle, preset and pfd_reset
were run again at all four crossings on the present netlists; the other benches' figures below are
from the earlier runs and were not repeated. vco_tune and vco_latch were run once more after the
ring's fine legs were widened.

| Block | Result at the crossings |
|---|---|
| sl_vco | With the fine legs at 62 and 124 fins, band 0 at 0.20 V and band 7 at 0.50 V meet range_low and range_high at ss_cold, ff_hot_low and ss_rc_low (vco_tune): band 0 runs at 2.54 GHz at ss_rc_low, 2.01 GHz at ss_cold and 1.75 GHz at ff_hot_low, and adjacent bands overlap by at least 52.0 % with at least 2.03 band steps of fine range. At ff_rc_high band 0 stops at 0.20 V and runs at 0.79 GHz at 0.25 V, so vco_tune withholds its range figures there and vco_latch keeps 30 of 32 cases in order (32 of 32 at the other three). Bands 1 to 7 there overlap by at least 51.7 % with 2.02 band steps of fine range, and band 7 reaches 4.76 GHz at 0.50 V. At ss_cold vco_tune could not time its points at 0.35 and 0.40 V, because the transient's operating point, with the ring's supply at 0 V, fails there |
| sl_cp | Meets its 10 % at every code that the calibration rule gives at ss, ss_rc_low, ff and ff_rc_high (7 to 20). UP and DN differ by at most 7.2 % over 0.20 to 0.50 V, and the lowest code of each pairing is its worst, 7.19 % at code 10 at ff_rc_high (cp_currents at the pairings, below). There vtop (0.586 V) lies on the upper edge of that code's matched window. Codes 27 and 30 stay within 6.6 % at every crossing. The deck's fixed code 51 still reaches 13.5 % at ss_rc_low, but no case of the rule at these pairings asks for a code above 20 |
| sl_bias | Works at every crossing on the flat reference; vlo 0.200 to 0.222 V, vhi 59 to 131 mV under vtop, all inside the pump's window at code 30. Its power is 65.4 to 84.4 µW. bias_settle's 100 ns supply ramp stops the simulator at ss_cold and ff_rc_high (see below) |
| sl_lpf | Works at ss_cold, ff_hot_low and ss_rc_low: both filter nodes settle within 1.30 mV of each preset level, and the preset leaks at most 9.02 nA out of vctrl (ff_hot_low, 85 °C); the run at ff_rc_high had not ended |
| sl_pfd | Works and meets its figures at every crossing, loaded by sl_cp: reset pulse 33.5 to 54.1 ps, UP minus DN within 0.6 ps at zero offset, no dead zone |
| sl_div2, sl_div68 | Work and meet their figures at every crossing run: every start state in the used cycle, and the divide-by-2 passes 12 GHz |
| sl_presc | Works and meets its figure at every crossing: it passes 12 GHz, above the ring's top band at each |
| sl_spine | Works and meets its figures at every crossing: slew at most 19.3 ps, power at most 0.63 mW |
| sl_refbuf, sl_retime | Work and meet their figures at every crossing run: the retimer and replica differ by at most 1.22 ps (4 ps allowed), FBBUF and REFBUF by at most 1.52 ps (2 ps allowed), and the whole feedback path trails the reference path by at most 2.54 ps |
| sl_bbs | The sense-amplifier sampler works at every crossing run: its bit turns within 0.08 ps of zero error in both sweep directions at a 4 ps and a 2 ps step, with no lean between them, and no sample is left unresolved or misread |

sl_div2, sl_div68, sl_pfd, sl_presc, sl_refbuf, sl_retime and sl_bbs hold no resistor or capacitor
other than wire loads, which follow wscale. At ss_rc_low and ff_rc_high their netlists are exactly
those of ss and ff, so div_states, the longest bench (about 25 CPU minutes a run), was run at ss_cold
and ff_hot_low only. pfd_reset at ss_rc_low repeats the ss reset pulse to 0.1 ps.

## vco_latch and vco_tune on the earlier ring

The figures of this section are from the ring before its legs were resized, on the constant-gm
reference. When these were run, benches/vco_latch.sp and benches/vco_tune.sp still instantiated sl_bias without its
vtop port, so `signoff sim` stopped at the netlist. The deck that signoff wrote for each crossing was
rerun with ngspice outside CI after vtop was added to its sl_bias line, and the figures below are from
those runs. Both benches now carry the port, so `signoff sim benches/crossings.toml vco_latch --corner
CROSSING` (and vco_tune) makes the same runs. vco_tune was run at ff_hot_low only, where vco_latch put
band 0 on range_low's edge. The band frequencies of vco_latch agree with those of vco_tune within 0.02
GHz at tt, ss and ff.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Cases oscillating with the phases in order | 32 of 32 | 32 of 32 | 32 of 32 | 31 of 32 | 32 of 32 | 32 of 32 | 27 of 32 |
| Latch state left within (ns) | 0.22 | 0.23 | 0.15 | 0.22 | 0.20 | 0.39 | 0.17 |
| Band 0 at 0.20 V (GHz) | 2.46 | 2.80 | 1.78 | 2.12 | 2.91 | 3.76 | under 1.24 |
| Band 7 at 0.50 V (GHz) | 5.77 | 5.71 | 5.27 | 4.96 | 6.41 | 6.98 | 3.73 |
| Worst phase spacing error (ps) | 0.1 | – | – | 0.16 | 0.10 | 0.05 | not valid |

At ff_rc_high band 0 at 0.20 V fails in both start states because the ring runs too slowly for the
bench's 2.5 ns window, and the bench's worst spacing error there counts those cases. The other four
failed cases (one at ss_cold, from mid-rail with band 5 at 0.20 V, and three at ff_rc_high) stop
before the first time point with "Timestep too small" at xbias.enb. Each of them oscillates in order
when rerun alone with sl_bias as it was before the vtop leg was added, so the present sl_bias leaves
these .ic starts without an initial solution. The band-leg bias is the same in both versions: from
mid-rail at ff_rc_high, band 4 at 0.50 V runs at 2.797 GHz with either.

| Figure at ff_hot_low (vco_tune) | Value |
|---|---|
| Band 0 at 0.20 V, band 7 at 0.50 V (GHz) | 2.909, 6.410 |
| Least overlap (%) | 16.1 |
| Least fine range (band steps) | 1.19 |
| Kvco at 4 GHz (GHz/V) | 2.04 (band 2, 0.285 V) |
| Ring at 4 GHz (mW) | 1.56 |
| Start after the supply ramp (ns) | 0.32 |

## vco_tune and vco_latch on the present ring

The ring's fine legs now have 62 and 124 fins in each stage. vco_tune and vco_latch were run on it at
all four crossings with sl_bias (schematic), as separate runs outside CI of `signoff sim
benches/crossings.toml BENCH --corner CROSSING --out build/keep/ring/BENCH_CROSSING`. The tt, ss and
ff columns are those of Block benches ("Ring at every corner"). vco_tune ran at ss_rc_low, ff_hot_low
and ff_rc_high before the bench's two changes described there and below, which left every figure at
tt as it was. Both benches step at 3 ps. vco_tune
repeats at 2 ps a run that ngspice stops short, times a ring that its 4 ns run cannot time again over
16 ns, and holds -1 for a point it still cannot time, and then prints no range figures. A vco_latch
case that does not oscillate in order is repeated at 2 ps. Where vco_tune withheld its figures, the
overlap and fine range below are worked from its printed 0.20 and 0.50 V points in the same way.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Band 0 at 0.20 V (GHz) | 1.820 | 1.809 | 1.760 | 2.006 | 1.747 | 2.537 | stopped |
| Band 7 at 0.50 V (GHz) | 5.913 | 5.129 | 6.824 | 6.026 | 5.559 | 6.427 | 4.764 |
| Least overlap (%) | 55.3 | 56.0 | 53.0 | 61.2 | 52.0 | 59.7 | 51.7, bands 1 to 7 |
| Least fine range (band steps) | 2.14 | 2.18 | 2.05 | 2.46 | 2.03 | 2.35 | 2.02, bands 1 to 7 |
| Kvco at 4 GHz (GHz/V) | 3.00 (band 3, 0.413 V) | 2.90 (band 5, 0.302 V) | 4.41 (band 3, 0.306 V) | not timed | 2.88 (band 4, 0.353 V) | 4.17 (band 2, 0.330 V) | 2.76 (band 6, 0.357 V) |
| Points not timed | 0 | 0 | 0 | 16, at 0.35 and 0.40 V | 0 | 0 | 1, band 0 at 0.20 V |
| Band 7 at vtop (GHz) | 6.02 | 5.14 | 7.04 | 6.02 | 5.60 | 6.37 | 4.97 |
| vco_latch cases in order | 32 of 32 | 32 of 32 | 32 of 32 | 32 of 32 | 32 of 32 | 32 of 32 | 30 of 32 |
| Latch state left within (ns) | 0.20 | 0.26 | 0.17 | 0.22 | 0.21 | 0.28 | 0.18 |

Band 0 at 0.20 V stays under range_low's 2.9 GHz and band 7 at 0.50 V over range_high's 4.1 GHz at
every column but ff_rc_high, where band 7 meets range_high and band 0 stops. Every overlap is well
over 10 %. With the 41 and 82 fin fine legs the same benches gave a least overlap of 26.4 to 40.1 %
and 1.35 to 1.63 band steps of fine range at the crossings.

At ff_rc_high band 0 runs at 0.79 GHz at 0.25 V and 1.88 GHz at 0.50 V, and stops at 0.20 V from
both of vco_latch's starts (listed as ring_band0_stop). 4 GHz is crossed there in band 6 at 0.357 V
and in band 7 at about 0.222 V. The fit bench's ring tables for this pairing on the present ring
(`signoff sim benches/blocks.toml fit --corner ff --out build/logic-loops/fit_ff`, a separate run
outside CI) also mark band 0 stopped, with too few periods to time from 0.093 to 0.303 V, and band 1
at 0.198 V. `python3 model/loopcalc.py` on that run's params.json ends the calibration there in band 4
at N = 12 and band 6 at N = 16, so none rests on a stopped band ("Loop model").

At ss_cold the 16 points at 0.35 and 0.40 V stop before the first time point with "Transient op
failed", in both the 4 ns and the 16 ns run. The 2 ps repeat does not help there, because the
operating point comes before the first step. The 4 GHz crossing nearest mid-window lies in band 3
among those points, so Kvco is not given at ss_cold. The bench printed 138 GHz/V there, because its
search for the crossing does not skip a point held at -1. From the timed points band 4 crosses 4 GHz
at about 0.257 V with 4.59 GHz/V.

The bench's first operating point, which only reads vdd and vtop, failed at ss_cold as well while vctrl
stood at 0.35 V in it, and then the run timed no point at all. That operating point now has vctrl at
0.20 V and converges there. With vctrl ramped from 0 V with the ring's supply, as the band bits are,
the operating point converged at ss_cold as well (a separate run outside CI of `ngspice -b` on a copy
of the ss_cold deck's netlist with only `op`, in build/keep/ring/scratch_ss_cold). The bench does not
ramp vctrl, so the 16 points above are still lost.

At ss_cold vco_latch's own first operating point also failed, but the supply that the bench reads from
it came out at 0.665 V, and one case (latch state, band 0 at 0.20 V) stopped at its first time point
at 3 ps and ran in order at 2 ps.

## cp_currents, bias_settle, preset and pfd_reset on the flat reference

These four benches were run again at the four crossings on the present sl_bias, sl_cp and sl_lpf
(flat reference, vlo on Rl = 76 kΩ), separate runs outside CI of `signoff sim benches/crossings.toml
BENCH --corner CROSSING --out build/keep/cross/BENCH_CROSSING` (schematic). The tt, ss and ff columns
are those of Block benches, from runs of the same netlists.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Worst UP/DN mismatch over 0.20 to 0.50 V, code 27 / 30 / 51 (%) | 4.1 / 4.1 / 5.7 | 5.4 / 5.7 / 10.0 | 5.3 / 5.1 / 4.4 | 4.3 / 4.5 / 5.7 | 6.6 / 6.6 / 7.0 | 6.1 / 6.6 / 13.5 | 5.6 / 5.4 / 4.2 |
| Matched window at code 30 (V) | 0.130–0.580 | 0.142–0.534 | 0.116–0.600 | 0.122–0.566 | 0.132–0.534 | 0.168–0.518 | 0.100–0.600, the whole sweep |
| The same at code 51 (V) | 0.160–0.562 | 0.176–0.512 | 0.148–0.600 | 0.156–0.544 | 0.160–0.520 | 0.218–0.484 | 0.122–0.600 |
| vlo, vhi, vtop (V) | 0.210, 0.432, 0.545 | 0.201, 0.413, 0.505 | 0.221, 0.453, 0.569 | 0.201, 0.413, 0.496 | 0.200, 0.411, 0.522 | 0.202, 0.415, 0.474 | 0.222, 0.455, 0.586 |
| Net charge of a 60 ps pair at code 30 (fC) | – | – | – | 0.16 | −0.08 | 0.14 | 0.04 |
| vctrl and the R–C1 node from vlo / vhi / vtop through the count window (mV) | 0.47 / 0.62 / 1.25 | 0.15 / 0.55 / 0.75 | 0.65 / 0.84 / 1.65 | 0.46 / 0.67 / 1.30 | 0.48 / 0.54 / 1.10 | 0.05 / 0.35 / 0.58 | see below |
| Leakage out of vctrl with pre low, 0.15 to 0.55 V, largest (nA) | 1.38 | 3.07 | 1.39 | 0.70 | 9.02 | 3.07 | 1.39 |
| Bias with fast low, preset buffer while pre is high (µW) | 72.4, 191 | 55.9, 132 | 98.1, 304 | 65.4, 150 | 66.6, 197 | 84.4, 154 | 65.9, – |
| nband / pband from the operating point when fast falls (mV) | 0.073 / −0.151 | −0.244 / −0.070 | 0.062 / −0.114 | stopped | −0.163 / −0.146 | −0.061 / −0.089 | stopped |
| Reset pulse (ps) | 41.9 | 54.1 | 33.5 | 46.7 | 41.2 | 54.1 | 33.5 |
| UP minus DN width at zero offset, +5 ps, −5 ps (ps) | −0.09, 5.13, – | +0.43, –, – | −0.58, –, – | +0.02, 5.42, −5.21 | −0.23, 5.04, −5.68 | +0.43, 5.69, −4.98 | −0.58, 4.74, −5.90 |
| up and dn with hold (mV) | under 0.01 | – | – | 0.0006 | 0.095 | 0.076 | 0.0012 |

vhi now lies 59 to 131 mV under vtop at every crossing, where at ss_rc_low it lay above vtop on the
constant-gm bias, and vlo, vhi and vtop lie inside the pump's window at code 30 everywhere. The pump's
mismatch stays within 10 % at codes 27 and 30 at every crossing. At code 51 it reaches 13.5 % at
ss_rc_low, at 0.20 V (UP 159.7 µA, DN 140.6 µA). An earlier loop calculation gave codes up to 47
there, but it kept the corner's own ring for every R and C case and scaled vhi − vlo with R, which the
flat reference does not do. The codes that the rule gives on the ring's own tables at each pairing are
much lower (next section).

## cp_currents at the codes of the passive pairings

The loop calculation's passive spread (doc/model.md) finds band and code again at R and C of 0.8 and
1.2 from the ring's own runs at each. ss is the 1.2 pairing of the SS process and ss_rc_low its 0.8
pairing, while ff is the 0.8 pairing of FF and ff_rc_high its 1.2 pairing. The codes below are every
code that the loop calculation gives for those cases with the wider fine legs, k = 22.0 and the band
choice's drift margin, at both N, with the span counted one either way and the code one step either
way. They come from the fits of the schematic blocks (`signoff sim benches/blocks.toml fit --corner ss
--out build/logic-loops/fit_ss` and likewise ff, separate runs outside CI), and `python3
model/loopcalc.py` on each fit's params.json lists every case. cp_currents takes any code through its
pump_code parameter, and the codes of each pairing were run as separate runs outside CI of

```
signoff sim benches/blocks.toml cp_currents --corner ss --at pump_code=12,13,14,18,19,20 -j 2 --out build/keep/cp_codes/ss
signoff sim benches/crossings.toml cp_currents --corner ss_rc_low --at pump_code=8,9,10,12,13,14 -j 2 --out build/keep/cp_codes/ss_rc_low
signoff sim benches/blocks.toml cp_currents --corner ff --at pump_code=7,8,9,11,12,13 -j 2 --out build/keep/cp_codes/ff
signoff sim benches/crossings.toml cp_currents --corner ff_rc_high --at pump_code=10,11,12,15,16,17 -j 2 --out build/keep/cp_codes/ff_rc_high
```

on the present sl_bias and sl_cp (schematic). Every one of the 24 runs ended and printed its figures.

| Pairing | Codes, N = 12 and N = 16 | Worst UP/DN mismatch over 0.20 to 0.50 V, code by code (%) | Matched window at the highest code (V) | vhi − vlo (V) |
|---|---|---|---|---|
| ss (R and C × 1.2) | 12 to 14, 18 to 20 | 5.53, 5.41, 5.31, 5.05, 5.01, 4.99 | 0.124–0.544 | 0.2119 |
| ss_rc_low (× 0.8) | 8 to 10, 12 to 14 | 5.57, 5.39, 5.25, 5.08, 5.02, 4.99 | 0.128–0.544 | 0.2127 |
| ff (× 0.8) | 7 to 9, 11 to 13 | 7.12, 6.94, 6.77, 6.46, 6.32, 6.18 | 0.100–0.600, the whole sweep | 0.2323 |
| ff_rc_high (× 1.2) | 10 to 12, 15 to 17 | 7.19, 7.06, 6.94, 6.61, 6.51, 6.41 | 0.100–0.600, the whole sweep | 0.2332 |

Every code stays inside 10 %. At every pairing the lowest code is the worst, and the worst point is
always 0.50 V, where DN runs above UP. At code 10 at ff_rc_high, for example, UP gives 23.10 µA and DN
24.82 µA there. At 0.20 V UP leads by 2.7 to 3.6 %. The mismatch grows by 0.02 to 0.18 points with each
code step down, so code 7 at ff and code 10 at ff_rc_high (7.12 and 7.19 %) are the closest to the
limit. Before the fine legs were widened and k moved to 22.0, the rule gave codes 13 to 32 at these
pairings, and those stayed within 6.2 %.

The matched window also narrows at its top as the code falls. At the lowest code it ends at 0.552 V at
ss and ss_rc_low, 0.588 V at ff and 0.586 V at ff_rc_high. vtop lies inside it at ss, ss_rc_low and
ff (mismatch at vtop at most 9.37 %, ff at code 7), but at ff_rc_high vtop is 0.586 V, on the window's
edge at code 10 (9.97 %). The row covers only 0.20 to 0.50 V, so this does not fail it, but that preset
level has no margin left at that code. vhi − vlo moves by under 0.4 % between the pairings of each
process, which is the rule that the loop calculation holds.

Code 14 at ff, which the rule no longer gives, was run once more on the same deck (`signoff sim
benches/blocks.toml cp_currents --corner ff --at pump_code=14 -j 1 --out build/keep/cp_codes/ff_code14`).
It still stops at the DC sweep's first operating point (vout = 0.1 V) with "Transient op failed,
timestep too small", and ngspice names node en, so it prints no figure
(doc/failures/cp-currents-ff-code14.md). Codes 7 to 13 ran at ff on the same deck.

bias_settle stopped with "Timestep too small" during its 100 ns supply ramp at ss_cold (55 ns, at
node fast) and ff_rc_high (46 ns), with trap integration and, at ss_cold, with gear as well (a copy of
the deck with `.option method=gear`, at xbias.enb). Both are −40 °C; at ff, also −40 °C, the bench
passes. The preset bench, which starts the same sl_bias from a 1 µs supply ramp, reaches its levels at
ss_cold, so the bias starts there; the 100 ns ramp's stop is not resolved. The preset run at
ff_rc_high had printed only its leakage rows when this page was written.

The runs of the constant-gm bias, which follow, are kept for the record.

## cp_currents on the constant-gm bias

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Code 37, UP/DN at 0.20 V (µA) | 97.7/93.4 | – | – | 72.9/69.8 | 117.8/112.2 | 149.0/133.2 | 71.4/68.9 |
| Code 37, UP/DN at 0.50 V (µA) | 93.5/96.9 | – | – | 69.8/71.7 | 109.7/117.3 | 128.8/145.5 | 67.8/71.6 |
| Worst mismatch over 0.20 to 0.50 V, code 37 (%) | 4.6 | 6.7 | 4.7 | 4.4 | 6.8 | 12.1 | 5.4 |
| The same at code 16 (%) | 5.0 | 5.0 | 6.3 | 4.0 | 7.0 | 5.2 | 6.8 |
| Window within 10 %, code 37 (V) | – | – | – | 0.118 to 0.566 | 0.154 to 0.522 | 0.21 to 0.49 | 0.10 to 0.60, the whole sweep |
| vlo, vhi, vtop (V) | – | – | – | 0.163, 0.324, 0.482 | 0.235, 0.466, 0.496 | 0.247, 0.490, 0.433 | 0.171, 0.341, 0.568 |
| Net charge of a 60 ps pair (fC) | 0.12 | – | – | 0.14 | 0.02 | 0.37 | 0.04 |

The tt, ss and ff figures were recorded with the bench before its window and level rows were added.

## bias_settle on the constant-gm bias

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| nband from its operating point when fast falls (mV) | 0.065 | – | – | 0.039 | −0.116 | −0.026 | 0.042 |
| pband from its operating point when fast falls (mV) | −0.150 | – | – | −0.079 | −0.138 | −0.012 | −0.140 |
| Power with fast low (µW) | 38.1 | – | – | 38.5 | 59.8 | 74.1 | 40.2 |
| Power while fast is high (µW) | 492 | – | – | 367 | 570 | 683 | 378 |
| nband, pband (V) | – | – | – | 0.449, 0.186 | 0.421, 0.209 | 0.500, 0.118 | 0.402, 0.296 |

## preset on the constant-gm bias

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| vctrl and the R–C1 node, worst distance from vlo, vhi and vtop over each count window (mV) | 1.24, 1.20, – | – | – | 0.96, 0.41, 1.15 | not run | 0.07, 0.67, 0.41 | not run |
| vlo, vhi, vtop (V) | – | – | – | 0.163, 0.324, 0.482 | not run | 0.247, 0.490, 0.433 | not run |
| Leakage into vctrl with pre low, worst over 0.15 to 0.55 V (nA) | – | – | – | 0.70 | not run | 3.07 | not run |
| Bias power, preset power of one filter (µW) | 38.1, – | – | – | 38.5, 160.5 | not run | 74.1, 179.8 | not run |

The tt figures were recorded with the two-level filter and its bench, before vtop and the new leakage
copy were added. The bench costs about 36 CPU minutes a run at these crossings, so it was run at
ss_cold and ss_rc_low only, starting at 06:13 and 06:35 UTC.

## pfd_reset with two-fin inverter loads

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Reset pulse (ps) | 43.3 | 56.2 | 34.2 | 48.1 | 42.3 | 56.2 | 34.2 |
| UP minus DN width at zero offset (ps) | −0.16 | −0.14 | −0.30 | −0.27 | −0.20 | −0.14 | −0.30 |
| UP minus DN width at +5 ps / −5 ps (ps) | 5.05 / – | – | – | 5.11 / −5.46 | 5.02 / −5.62 | 5.09 / −5.51 | 5.01 / −5.56 |
| up and dn with hold (mV) | under 0.01 | – | – | 0.0006 | 0.095 | 0.075 | 0.0013 |

The held outputs at ff_hot_low and ss_rc_low are leakage at 85 °C and switch no pump.

## div_states, div_toggle and div_presc

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Start-state, select and reset cases in the used cycle | 66 of 66 | 66 of 66 | 66 of 66 | 66 of 66 | 66 of 66 | not run | not run |
| Divider clock to counter output, rising / falling, N = 16 (ps) | 61.0 / 55.4 | 80.1 / 72.0 | 48.0 / 43.4 | 71.2 / 64.9 | 59.2 / 53.6 | not run | not run |
| Divide-by-2 alone, clock to q (ps) | 30.2 | 38.9 | 24.2 | 35.4 | 29.5 | not run | not run |
| Output duty at N = 16 (%) | 49.9 | 49.8 | 49.9 | 49.8 | 49.9 | not run | not run |
| Divide-by-2 output period at 5 GHz (ps) | 400.05 | 400.06 | 400.04 | 400.04 | 400.05 | 400.06 | 400.04 |
| Divide-by-2, highest clock passed (GHz) | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| Prescaler at the bench's top frequency | 6 GHz, 1.333 ns | 6 GHz, 1.333 ns | 8 GHz, 1.000 ns | 6 GHz, 1.333 ns | 6 GHz, 1.333 ns | 6 GHz, 1.333 ns | 8 GHz, 1.000 ns |
| Prescaler, highest clock passed (GHz) | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| Prescaler input (fF) | 0.215 | 0.191 | 0.263 | 0.184 | 0.249 | 0.191 | 0.263 |

div_presc picks its top frequency from the supply, so it tries 6 GHz at ff_hot_low, where the ring's
top band reaches 6.41 GHz. The sweep passes 12 GHz there, so the prescaler still covers the ring.

## spine_taps

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Input to tap 1 (ps) | 24.8 | – | – | 29.2 | 23.7 | 31.3 | 19.9 |
| Input to tap 4 (ps) | 93.6 | – | – | 114.7 | 88.0 | 127.2 | 69.5 |
| Slew at tap 4, 20 to 80 % (ps) | 11.8 | – | – | 14.2 | 11.1 | 17.4 | 8.2 |
| Worst slew of the four taps (ps) | – | – | – | 15.7 | 12.5 | 19.3 | 9.2 |
| Power, all eight phases (mW) | 0.52 | – | – | 0.46 | 0.49 | 0.44 | 0.63 |

## retime_match

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| REFBUF and replica against FBBUF and retimer (ps) | 75.2 / 76.4 | – | – | 96.1 / 98.5 | 70.5 / 71.0 | 105.1 / 107.6 | 54.4 / 54.3 |
| Feedback path minus reference path (ps) | 1.16 | 2.61 | 0.32 | 2.39 | 0.49 | 2.54 | −0.07 |
| of which FBBUF minus REFBUF (ps) | 0.45 | 1.43 | 0.07 | 1.17 | 0.33 | 1.52 | −0.04 |
| Retimer minus replica (ps) | – | – | – | 1.22 | 0.15 | 1.02 | −0.03 |
| Pin edge and spine far-end edge, 20 to 80 % (ps) | 12.0 and 12.4 | 12.0 and 18.0 | 12.0 and 8.5 | 12.0 and 14.7 | 12.0 and 11.5 | 12.0 and 18.0 | 12.0 and 8.5 |

The runs at ss_rc_low and ff_rc_high differ from the ss and ff records by up to 0.39 ps (feedback path
minus reference path −0.07 ps against 0.32 ps at ff), although the netlists are those of ss and ff.
sl_bbs, which this bench includes and which loads both buffers, gained its clock delay after those
records.

## bbs

The sampler is the sense-amplifier latch with a set-reset output. The bench sweeps the error up from
a lag and down from a lead, at a 4 ps and a 2 ps step, in separate runs outside CI of
`signoff sim benches/crossings.toml bbs --corner C --out build/keep/sampler/bbs_C` (schematic).
sl_bbs holds no resistor or capacitor of the kit, so ss_rc_low and ff_rc_high repeat ss and ff.

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | ss_cold_rc_high |
|---|---|---|---|---|---|
| Error where the bit turns, both directions, 4 ps / 2 ps step (ps) | −0.025 / −0.01 | +0.03 / +0.06 | −0.025 / +0.005 | +0.08 / +0.07 | −0.025 / −0.01 |
| Clock to q at a 4 ps step, rising / falling (ps) | 44.8 / 63.0 | 35.3 / 49.6 | 49.5 / 71.0 | 26.7 / 37.5 | 44.8 / 63.0 |
| Samples left unresolved or misread | 0 | 0 | 0 | 0 | 0 |

The kit flop it replaced turned up to 5.75 ps apart in the two directions at these crossings
(doc/failures/bbs-setup-offset.md).
