# Phase spacing under mismatch

Each of the eight ring phases reaches the lanes through its own spine trunk of four segments. Every
segment is a fan-out-4 taper, an eight-fin input inverter (Na) driving a 32-fin driver (Nb) that
carries the segment's 4 fF wire, its lane load and the next segment's input. The spacing at the last
tap (t4_p0 to t4_p7) is set by the ring's stages, the trunks and the loads on each phase. The loads
are made equal in sl_pll. The divide-by-2 clock input sits on the first tap of
phase 5, and each other first tap carries a gate-only dummy of the same fins. The prescaler input
sits on p2, with an inverter dummy on each other ring phase, and the FBBUF input sits on t4_p0, with
a gate dummy on each other last tap. The specification allows 3 ps of spacing error, worst of the
eight spacings over every seed of a fixed-seed mismatch run at ss.

With threshold offsets of 10 mV/sqrt(nfin) on every device, the worst spacing error over 16 seeds is
1.78 ps at ss, and the deck with no offsets reads 0.21 ps (schematic, the run of Results at ss). The
spine's input inverters set most of it, and they carry eight fins for that reason. With two-fin
inputs the bench gave 4.02 ps, and with eight-fin inputs on equal eight-fin drivers 2.06 ps.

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

Every device in the deck (592 of them) gets a threshold offset through the BSIM-CMG instance
parameter delvtrand, drawn from a normal distribution of sigma 10 mV/sqrt(nfin). The draw is seeded
by the seed's name and the device's path (cell and device name), so a device keeps its offset when
others are added or removed. A small deck at ss confirmed that delvtrand is accepted on an N line,
and that +10 mV of delvtrand gives the drain current of +10 mV of gate drive in both nmos_rvt and
pmos_rvt. A positive offset therefore lowers |Vth|. The seeds are named seed01 to seed16, and one
more run (nominal) has every offset at zero.

The offsets in sl_bias move every stage's current alike, so at the nominal band and vctrl the ring
runs anywhere from 3.58 to 4.27 GHz over the 16 seeds (run of the table below). In the product the
band calibration and the loop take this out, so each seed is brought to 4.0 GHz before it is judged.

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
0.07 ps. The judged runs of the table lie from 3.966 to 4.080 GHz.

The spacing is judged at the last taps over the last five ring cycles before 2.4 ns, which start
near 0.8 ns. Each phase's rising edges are the interpolated crossings of vdd/2, and its mean edge
time within one period places it. The phases are ordered by that time, each spacing is the
difference of consecutive phases (wrapping once around the period), and each error is
|spacing − T/8|. In the waveforms of a `make spacing` run the spacings of the nominal run and of
seed01 had settled within 0.05 ps by 0.7 ns. seed03's deck from that run, rerun outside CI at a 1 ps
step in a scratch copy that is not kept, moved its worst error by under 0.01 ps from the 3 ps step.
The taper's tap edges are faster (6 to 7 ps at ss), so the worst deck of the table
(spacing_seed09_again) and its nominal deck were run again outside CI with ngspice at a 1 ps step in
copies of the decks. Their worst errors moved from 1.783 to 1.770 ps and from 0.211 to 0.217 ps. The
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

The table is from a separate run outside CI of the bench on the fan-out-4 spine (schematic), made with
`signoff sim CONFIG spacing_two --corner ss -j 2`, where CONFIG includes signoff/scilane.toml and adds
bench spacing_two with the command `python3 benches/spacing.py --jobs 2`. This is the bench of
`make spacing` with two runs side by side in place of four. It made 56 transient runs in 523 CPU s
of ngspice. The fit put 4.0 GHz at 347.5 mV in band 5, and the nominal deck (no offsets) ran at
3.9994 GHz at 308.9 mV after one retry, with a worst error of 0.211 ps.

The last column is the same bench, run the same way on a copy of commit f821ceb, whose segments are two
equal eight-fin inverters. That run made 62 transient runs in 474 CPU s, and its nominal deck read
0.245 ps.

| Seed | GHz at nominal vctrl | Band | vctrl (V) | GHz judged | Worst (ps) | Worst, equal inverters (ps) |
|---|---|---|---|---|---|---|
| seed01 | 3.6935 | 6 | 0.3465 | 4.0736 | 0.791 | 0.940 |
| seed02 | 3.7924 | 6 | 0.2640 | 3.9734 | 0.612 | 0.862 |
| seed03 | 4.0228 | 5 | 0.3025 | 3.9926 | 1.739 | 2.059 |
| seed04 | 4.2728 | 4 | 0.3805 | 4.0799 | 0.864 | 1.258 |
| seed05 | 4.0823 | 5 | 0.2836 | 3.9868 | 0.660 | 0.873 |
| seed06 | 4.1365 | 5 | 0.2664 | 3.9834 | 0.872 | 1.959 |
| seed07 | 3.9550 | 5 | 0.3313 | 4.0045 | 1.117 | 1.917 |
| seed08 | 3.7898 | 6 | 0.3052 | 4.0794 | 1.013 | 1.662 |
| seed09 | 4.0117 | 5 | 0.3119 | 3.9869 | 1.783 | 1.520 |
| seed10 | 4.0816 | 5 | 0.2881 | 3.9663 | 1.238 | 0.906 |
| seed11 | 3.9509 | 5 | 0.3278 | 4.0057 | 1.121 | 0.938 |
| seed12 | 3.5764 | 6 | 0.3595 | 4.0104 | 0.988 | 1.240 |
| seed13 | 4.1314 | 5 | 0.2712 | 3.9805 | 0.960 | 1.049 |
| seed14 | 3.7236 | 6 | 0.2925 | 3.9842 | 0.962 | 0.803 |
| seed15 | 3.8891 | 5 | 0.3582 | 4.0150 | 1.198 | 1.568 |
| seed16 | 3.9685 | 5 | 0.3223 | 4.0057 | 1.307 | 1.236 |

The worst is seed09 at 1.783 ps, against seed03 at 2.059 ps on equal inverters. The mean of the
seeds' worst errors fell from 1.30 to 1.08 ps, and 11 of the 16 seeds improved.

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
fins their sigma is 3.5 mV, and they add about 0.3 fF to each ring phase and tap. Na then drove an
equal eight-fin Nb for a while, which made the spine faster (tap 4 at 67.3 ps from the ring at tt
against 93.6 ps), so the divider moved to tap 1 of phase 5 to keep the specification's 60 ps on both
sides of the retimer's window (failure note "Retimer window on tap 1 of p6").

## The fan-out-4 segment

Na keeps its eight fins and drives an Nb of 32 fins, four times its own. Nb's input is 3.5 fF against
Na's 0.87 fF, so Na works at a fan-out of 4. Nb carries the 4 fF wire, the next segment's input, the
lane load (0.43 fF) and its own drain (about 0.7 fF), a fan-out under 2, so the tap edges are fast.
The input capacitances are the charge of a full input swing into each inverter in a scratch deck at
tt. Nb's offset sigma falls from 3.5 to 1.8 mV with the wider driver. Scratch copies of the spine_taps
deck at tt with the driver at 16 and 24 fins put tap 4 at 54.8 and 53.8 ps, within 2 ps of the 32-fin
segment, at 0.65 and 0.73 mW. We keep 32 fins for the named fan-out of 4 and the smaller Nb offset.

The figures below are from separate runs outside CI of `signoff sim benches/blocks.toml spine_taps
--corner C` (schematic), and the equal-inverter figures from the same runs on the spine of commit
f821ceb. The bench times phase 0 from its ring input, and every phase has the same trunk and loads.
The slew is 20 to 80 % of the slower edge, and the limit is 25 ps at every tap.

| Figure | tt | ss | ff |
|---|---|---|---|
| Input to tap 1 / 2 / 3 / 4 (ps) | 17.8 / 30.7 / 43.3 / 55.7 | 21.2 / 38.4 / 55.3 / 71.8 | 15.0 / 24.9 / 34.5 / 43.8 |
| Slew at tap 1 / 2 / 3 / 4 (ps) | 5.1 / 4.6 / 4.6 / 4.4 | 7.1 / 6.5 / 6.5 / 6.1 | 3.8 / 3.3 / 3.3 / 3.1 |
| Power, all eight phases (mW) | 0.80 | 0.70 | 0.92 |
| Equal inverters, input to tap 1 / 4 (ps) | 18.5 / 67.3 | 24.1 / 93.5 | 14.2 / 48.5 |
| Equal inverters, slew at tap 1 / 4 (ps) | 14.5 / 11.1 | 20.8 / 16.3 | 10.0 / 7.5 |
| Equal inverters, power (mW) | 0.57 | 0.52 | 0.64 |

Tap 1 to tap 4 now takes 37.9 ps at tt against 48.8 ps, so the retimer's clock from tap 4 of phase 0
comes earlier against the divider's edge from tap 1 of phase 5. The divider edge still lies 80.9, 77.2
and 84.2 ps before the retimer's next clock edge at N = 16 at tt, ss and ff (112.3, 107.7 and 115.8 ps
at N = 12), and 162.5, 165.0 and 161.1 ps after the previous one. On equal inverters it was 90.4, 93.6
and 88.4 ps before and 153.7, 148.7 and 156.6 ps after. These are separate runs outside CI of
`signoff sim benches/blocks.toml retime_window --corner C` (schematic) on each spine.

The ring sees the same eight-fin inputs, but in the open-loop decks of doc/cpu_time.md it ran 0.17 %
faster with the taper at every corner.

## Missing tap dummies

The phase-equal dummies on the first taps of phases 0 to 4, 6 and 7 balance the divide-by-2 clock input
on tap 1 of phase 5. `make spacing-nominal` runs the nominal deck alone and fails above 0.3 ps, the budget
for unequal phase loads. The nominal deck read 0.211 ps in the run of the table, 0.204 ps in the
clean-clone CI run of commit c8d0b62, and 0.245 ps on equal inverters. With the dummies removed
(tests/faults/dummy_load.patch) the nominal deck read 0.414 ps on the fan-out-4 spine (the sign-off's
fault run in that CI run). The budget was 0.5 ps while the segments were equal inverters, on which the
same patch, with the divider still on tap 1 of phase 6, made the divider's phase arrive about 1 ps late
at its last tap (0.987 ps for the nominal deck and 3.127 ps worst over the seeds). The 32-fin driver
behind each tap hides the missing load better, so the budget went down to 0.3 ps with the taper.
