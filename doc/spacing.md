# Phase spacing under mismatch

Each of the eight ring phases reaches the lanes through its own spine trunk of four segments, and the
spacing at the last tap (t4_p0 to t4_p7) is set by the ring's stages, the trunks and the loads on
each phase. The loads are made equal in sl_pll. The divide-by-2 clock input sits on the first tap of
phase 5, and each other first tap carries a gate-only dummy of the same fins. The prescaler input
sits on p2, with an inverter dummy on each other ring phase, and the FBBUF input sits on t4_p0, with
a gate dummy on each other last tap. The specification allows 3 ps of spacing error, worst of the
eight spacings over every seed of a fixed-seed mismatch run at ss.

With threshold offsets of 10 mV/sqrt(nfin) on every device, the worst spacing error over 16 seeds is
2.08 ps at ss (sign-off run of commit 359f8cf, schematic; the deck with no offsets reads 0.077 ps). The spine's input inverters (Na, the first inverter of each segment) set most of it,
and they carry eight fins for that reason. With two fins the same bench gave 4.02 ps.

## Bench

benches/spacing.py is a command bench that signoff runs at ss. It writes its decks, logs and
spacing_runs.log (every run, and every seed's figures) to the run folder.

The deck is the ring and spine with the top level's own loads. It is cut from sl_pll's text at run
time: the instances xbias, xvco, xspine, xdiv2, xdiv68, xpresc and xfbbuf are kept, and with them
every device whose gate is on one of their nets and every wire load whose nets are kept. The dummies
therefore come exactly as sl_pll places them, and a change to them in sl_pll shows in this bench.
The PFD, pump, filter, reference buffer, replica, retimer and sampler are left out, so the retimer's
and sampler's load on FBBUF's output is missing. vctrl is driven from a bench source through the
filter's resistor (4 kΩ × rscale) with the filter's C2 (1 pF × cscale) on the node. The supply ramps
from 0 V in 200 ps, the band-leg filter capacitors start at the operating point of that seed's sl_bias
alone, and the divider reset is released at 0.4 ns.

Every device in the deck (568 of them) gets a threshold offset through the BSIM-CMG instance
parameter delvtrand, drawn from a normal distribution of sigma 10 mV/sqrt(nfin). The draw is seeded
by the seed's name and the device's path (cell and device name), so a device keeps its offset when
others are added or removed. A small deck at ss confirmed that delvtrand is accepted on an N line,
and that +10 mV of delvtrand gives the drain current of +10 mV of gate drive in both nmos_rvt and
pmos_rvt. A positive offset therefore lowers |Vth|. The seeds are named seed01 to seed16, and one
more run (nominal) has every offset at zero.

The offsets in sl_bias move every stage's current alike, so at the nominal band and vctrl the ring
runs anywhere from 3.07 to 4.78 GHz over the 16 seeds. In the product the band calibration and the
loop take this out, so each seed is brought to 4.0 GHz before it is judged.

1. Three short runs (1.3 ns) with no offsets, at 0.30, 0.45 and 0.60 of the supply in band 5 (at ss,
   the band of the calibration rule), give a quadratic fit of frequency against vctrl and the nominal
   vctrl for 4.0 GHz. Where 4.0 GHz lies outside that span, the next band is fitted, three moves at
   most. The points were 0.20, 0.40 and 0.60 of the supply until the ring's fine legs were widened:
   its curve is flat below about 0.2 V, and the quadratic through those points then put the nominal
   run 3.5 % above 4.0 GHz (4.1385 GHz in band 5 at 0.3604 V, clean-clone sign-off run of commit
   99267c4), which failed the bench.
2. A short run of each seed at that band and vctrl gives the seed's frequency ratio to the nominal.
3. The judged run (2.4 ns) is at the band and vctrl where the nominal fit, times that ratio, gives
   4.0 GHz. Other bands are fitted from three short runs the first time a seed needs them.
4. A judged run more than 2 % off 4.0 GHz, the nominal one included, is run once more, with vctrl
   moved along the fit by the frequency it missed, and the bench fails if it misses again.

In an earlier run of this bench, a 4 % frequency miss moved a seed's worst spacing by under
0.07 ps. The judged runs lie from 3.988 to 4.073 GHz.

The spacing is judged at the last taps over the last five ring cycles before 2.4 ns, which start
near 0.8 ns. Each phase's rising edges are the interpolated crossings of vdd/2, and its mean edge
time within one period places it. The phases are ordered by that time, each spacing is the
difference of consecutive phases (wrapping once around the period), and each error is
|spacing − T/8|. In the waveforms of a `make spacing` run the spacings of the nominal run and of
seed01 had settled within 0.05 ps by 0.7 ns. seed03's deck from that run, rerun outside CI at a 1 ps
step in a scratch copy that is not kept, moved its worst error by under 0.01 ps from the 3 ps step. The
bench runs at a 3 ps step, and a run that fails, or a seed that cannot be brought to 4.0 GHz, fails the
whole bench with no figures.

| Figure | Meaning |
|---|---|
| worst_ps | worst spacing error over every seed (row spacing, at most 3 ps) |
| seeds | number of seeds judged (row spacing_seeds, at least 16) |
| nominal_ps | worst spacing error of the run with no offsets |
| vctrl_mv | nominal vctrl for 4.0 GHz |
| ngspice_cpu_s | CPU time of every transient run |

## Results at ss

The table is from a separate run outside CI of `make spacing` (`signoff sim signoff/scilane.toml spacing
--corner ss`, four runs at a time) on the schematic netlists of commit 3e7121f with the eight-fin spine
inputs, made before sl_bias's operating point in the bench took the same 1 GΩ shunts as the decks. That
run made 54 transient runs in 820 CPU s of ngspice. Its nominal deck (no offsets) ran at 4.0065 GHz in
band 3 at 0.2664 V, with a worst error of 0.059 ps, and at the nominal band and vctrl the seeds ran from
3.08 to 4.80 GHz. The sign-off run of commit 359f8cf gave 2.083 ps worst and 0.077 ps with no offsets,
at 277.9 mV, in 745 CPU s.

| Seed | GHz at nominal vctrl | Band | vctrl (V) | GHz judged | Worst (ps) |
|---|---|---|---|---|---|
| seed01 | 3.8262 | 4 | 0.1443 | 4.0154 | 0.878 |
| seed02 | 4.3792 | 2 | 0.2750 | 4.0274 | 0.871 |
| seed03 | 3.4712 | 5 | 0.2174 | 4.0331 | 1.952 |
| seed04 | 3.6282 | 4 | 0.3142 | 4.0418 | 1.189 |
| seed05 | 4.7958 | 1 | 0.2599 | 3.9923 | 0.722 |
| seed06 | 3.8169 | 4 | 0.1538 | 4.0034 | 2.094 |
| seed07 | 4.1509 | 3 | 0.1565 | 3.9976 | 1.729 |
| seed08 | 3.7415 | 4 | 0.2237 | 3.9891 | 1.717 |
| seed09 | 3.9015 | 3 | 0.3291 | 4.0367 | 1.450 |
| seed10 | 3.5130 | 5 | 0.1719 | 3.9897 | 0.984 |
| seed11 | 3.5539 | 4 | 0.3680 | 4.0500 | 1.246 |
| seed12 | 4.0849 | 3 | 0.2073 | 3.9995 | 1.223 |
| seed13 | 4.2782 | 2 | 0.3270 | 4.0340 | 0.923 |
| seed14 | 3.2816 | 5 | 0.3201 | 3.9979 | 0.692 |
| seed15 | 3.0808 | 6 | 0.2873 | 3.9989 | 1.724 |
| seed16 | 4.1388 | 3 | 0.1663 | 3.9986 | 1.097 |

The worst is seed06 at 2.094 ps.

## Where the error comes from

The first version of the spine had two-fin input inverters, and the same bench gave 4.02 ps with six
seeds above 3 ps (constant-gm band-leg reference, 698 CPU s). Its worst deck, seed03, was rerun outside
CI with offsets in some cells only (scratch copies of the bench's deck, not kept), all at ss in band 5
with sl_bias's offsets kept so that the ring stays near 4.0 GHz.

| Offsets in | Worst (ps) |
|---|---|
| sl_bias | 0.04 |
| sl_bias and sl_vco | 0.30 |
| sl_bias and sl_spine | 4.00 |
| sl_bias and the spine's Na devices (two fins) | 3.55 |
| sl_bias and the spine's Nb devices (eight fins) | 0.78 |
| every device (bench run spacing_seed03) | 4.02 |

The ring's wide stages add little, and the two-fin Na devices (sigma 7.1 mV) set the error. At eight
fins their sigma is 3.5 mV. The wider inputs add about 0.3 fF to each ring phase and tap, and the
spine got faster, because Na now drives Nb at a fan-out of one: tap 1 at 18.5 ps and tap 4 at 67.3 ps
from the ring at tt, 0.57 mW for all eight trunks (spine_taps, against 24.8 ps, 93.6 ps and 0.52 mW).
The retimer's window moved with it, so the divider now takes tap 1 of phase 5 rather than phase 6 to
keep the specification's 60 ps on both sides (failure note "Retimer window on tap 1 of p6"). There the
window is 93.6 ps of setup and 148.7 ps of hold at ss, both at N = 16 (retime_window, schematic, runs
named in Block benches).

## Missing tap dummies

The phase-equal dummies on the first taps of phases 0 to 4, 6 and 7 balance the divide-by-2 clock input
on tap 1 of phase 5. `make spacing-nominal` runs the nominal deck alone and fails above 0.5 ps, the budget
for unequal phase loads. The nominal deck read 0.059 ps in the run of the table and 0.077 ps in the
sign-off run of commit 359f8cf. With the dummies removed (tests/faults/dummy_load.patch), the divider's
phase arrives about 1 ps late at its last tap. The same bench on a patched copy, with the divider still
on tap 1 of phase 6, read 0.987 ps for the nominal deck and 3.127 ps worst over the seeds.
