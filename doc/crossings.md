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

The ring's band legs, the pump and the window levels all take their current from the constant-gm
bias, whose current falls as its resistor grows and as carrier mobility rises. The sign-off corners
pair the large resistor with the hot slow process and the small one with the cold fast process, so
the two spreads partly cancel there. ss_rc_low and ff_rc_high add them, and that is where the blocks
missed. sl_bias has since moved the band legs and the pump to a flat reference of about vdd/R, and the
ring's legs were resized for it. Of the figures below, only those of vco_tune were run again.

| Block | Result at the crossings |
|---|---|
| sl_vco | Meets range_low and range_high at ss_rc_low and ff_rc_high since its legs were resized for the flat reference (vco_tune): band 0 at 0.20 V runs at 2.49 GHz at ss_rc_low, and band 7 at 0.50 V reaches 4.48 GHz at ff_rc_high, with at least 26.4 % overlap and 1.35 band steps of fine range. At ff_rc_high band 0 stops at 0.20 V and runs at 0.38 GHz at 0.22 V, about vlo there. The vco_latch figures and those at ss_cold and ff_hot_low are from the ring before the resize and the constant-gm reference |
| sl_cp | Misses at ss_rc_low: at code 37 UP and DN differ by 12.1 % at 0.50 V and 11.2 % at 0.20 V, against 10 % over 0.20 to 0.50 V, and the matched window shrinks to 0.21 to 0.49 V. Code 16 stays within 5.2 % there. The other crossings stay within 7.0 % |
| sl_bias | Works and settles at every crossing. Its power is 74.1 µW at ss_rc_low and 59.8 µW at ff_hot_low, above the 50 µW budgeted at tt. At ss_rc_low vhi (0.490 V) lies above vtop (0.433 V) and on the edge of the pump's matched window at code 37 |
| sl_lpf | Works at ss_cold and ss_rc_low, the two crossings run: both filters settle within 1.15 mV of each preset level, and the preset leaks at most 3.07 nA into vctrl (ss_rc_low). At ss_rc_low it presets faithfully to a vhi that lies above vtop (see sl_bias) |
| sl_pfd | Works and meets its figures at every crossing: reset pulse 34.2 to 56.2 ps, no dead zone |
| sl_div2, sl_div68 | Work and meet their figures at every crossing run: every start state in the used cycle, and the divide-by-2 passes 12 GHz |
| sl_presc | Works and meets its figure at every crossing: it passes 12 GHz, above the ring's top band at each |
| sl_spine | Works and meets its figures at every crossing: slew at most 19.3 ps, power at most 0.63 mW |
| sl_refbuf, sl_retime | Work and meet their figures at every crossing run: the retimer and replica differ by at most 1.22 ps (4 ps allowed), FBBUF and REFBUF by at most 1.52 ps (2 ps allowed), and the whole feedback path trails the reference path by at most 2.54 ps |
| sl_bbs | Works at every crossing run: its bit turns within 3.3 ps of zero error in either sweep direction, with at most 5.75 ps of hysteresis at ss_rc_low, and no sample is left unresolved |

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

## vco_tune on the resized ring

vco_tune was run at ss_rc_low and ff_rc_high on the present ring and sl_bias (schematic) with
`signoff sim benches/crossings.toml vco_tune --corner CROSSING --out build/range/tune_CROSSING`. At
ff_rc_high the bench's 4 ps step stops with "Timestep too small" in 10 of the deck's 57 transients, as
it does at ff (failure note "Ring range at the passive pairings"). The ff_rc_high figures therefore come
from the same deck with the step capped at 3 ps, a separate run outside CI:

```
signoff sim benches/crossings.toml vco_tune --corner ff_rc_high --out build/range/tune_ff_rc_high
cd build/range/tune_ff_rc_high/spec/vco_tune/ff_rc_high
sed 's/tran 1p 4n 0 4p/tran 1p 4n 0 3p/' run.sp > run_3ps.sp
SPICE_USERINIT_DIR=../../../spice ngspice -b run_3ps.sp > run_3ps.log
```

The tt, ss and ff columns are those of Block benches, from runs of the same netlists.

| Figure | tt | ss | ff | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| Band 0 at 0.20 V (GHz) | 1.81 | 1.77 | 1.76 | 2.49 | stopped |
| Band 7 at 0.50 V (GHz) | 5.58 | 4.84 | 6.45 | 6.08 | 4.48 |
| Least overlap (%) | 30.5 | 31.8 | 28.1 | 37.6 | 26.4 |
| Least fine range (band steps) | 1.41 | 1.44 | 1.38 | 1.57 | 1.35 |
| Kvco at 4 GHz (GHz/V) | 2.35 (band 4, 0.336 V) | 1.74 (band 5, 0.376 V) | 2.67 (band 3, 0.359 V) | 2.12 (band 2, 0.417 V) | 1.74 (band 6, 0.450 V) |
| Ring at 4 GHz (mW) | 1.52 | 1.19 | 1.98 | 1.19 | 2.00 |
| vtop (V) | 0.545 | 0.505 | 0.569 | 0.474 | 0.586 |
| Band 7 at vtop (GHz) | 5.65 | 4.85 | 6.59 | 6.04 | 4.62 |
| Highest band at or below 8 GHz at vtop | 7 | 7 | 7 | 7 | 7 |

At ss_rc_low 4 GHz is also crossed in band 3 at 0.250 V (2.73 GHz/V), which is the band the search
takes. At ff_rc_high it is also crossed in band 7 at 0.235 V (1.76 GHz/V). vtop at ss_rc_low lies
inside the sweep's last step, so its band 7 figure is read within that step.

The bench times three periods after the first rise past 1.5 ns in a 4 ns run, so it cannot time a ring
below about 1.2 GHz. At ff_rc_high it printed no frequency for band 0 below 0.40 V and for band 1 at
0.20 V, so its fmin_ghz row reads 0 and its fine_range_steps row 1.10 there. The overlap and fine range
in the table are taken from the printed frequencies and leave out the two band pairs with a missing
point (bands 0 and 1, bands 1 and 2). Scratch copies of the deck that run for 12 ns and 20 ns (not kept) give band 1 at 0.20 V 1.29
GHz, so bands 1 and 2 overlap by 29.8 % and band 1 covers 1.36 band steps. They give band 0 0.38 GHz at
0.22 V, 0.63 GHz at 0.25 V and 1.10 GHz at 0.35 V, and at 0.20 V the ring stops with p0 held at 0.8 mV.

## cp_currents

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

## bias_settle

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| nband from its operating point when fast falls (mV) | 0.065 | – | – | 0.039 | −0.116 | −0.026 | 0.042 |
| pband from its operating point when fast falls (mV) | −0.150 | – | – | −0.079 | −0.138 | −0.012 | −0.140 |
| Power with fast low (µW) | 38.1 | – | – | 38.5 | 59.8 | 74.1 | 40.2 |
| Power while fast is high (µW) | 492 | – | – | 367 | 570 | 683 | 378 |
| nband, pband (V) | – | – | – | 0.449, 0.186 | 0.421, 0.209 | 0.500, 0.118 | 0.402, 0.296 |

## preset

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| vctrl and the R–C1 node, worst distance from vlo, vhi and vtop over each count window (mV) | 1.24, 1.20, – | – | – | 0.96, 0.41, 1.15 | not run | 0.07, 0.67, 0.41 | not run |
| vlo, vhi, vtop (V) | – | – | – | 0.163, 0.324, 0.482 | not run | 0.247, 0.490, 0.433 | not run |
| Leakage into vctrl with pre low, worst over 0.15 to 0.55 V (nA) | – | – | – | 0.70 | not run | 3.07 | not run |
| Bias power, preset power of one filter (µW) | 38.1, – | – | – | 38.5, 160.5 | not run | 74.1, 179.8 | not run |

The tt figures were recorded with the two-level filter and its bench, before vtop and the new leakage
copy were added. The bench costs about 36 CPU minutes a run at these crossings, so it was run at
ss_cold and ss_rc_low only, starting at 06:13 and 06:35 UTC.

## pfd_reset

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

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Error where the bit turns, sweeping up from a lag / down from a lead (ps) | +0.13 / −2.87 | +1.91 / −1.58 | +3.29 / −2.46 | +0.01 / −1.98 |
| Centre, hysteresis (ps) | −1.37, 3.00 | +0.17, 3.49 | +0.42, 5.75 | −0.98, 1.99 |
| Samples left unresolved | 0 | 0 | 0 | 0 |
| Clock to q, rising / falling (ps) | 96.5 / 91.2 | 69.6 / 66.3 | 107.5 / 98.3 | 53.1 / 52.2 |

The sampler gained its clock delay, and its bench the error sweep, after the tt, ss and ff figures
of Block benches were recorded, so those are not repeated here.
