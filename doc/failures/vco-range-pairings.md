# Ring range at the passive pairings

## What happened

sl_bias now feeds the band legs from a flat reference of about vdd/R, so the ring's current at a fixed
band and vctrl follows 1/R. vco_tune was run on the ring as it was (base legs of 116 fins, band legs of
20, 40 and 80, fine legs of 34 and 68) at tt, ss and ff and at the two crossings that pair a process
with the other end of the passive range:

```
signoff sim benches/blocks.toml vco_tune --corner tt --out build/range/tune_tt
signoff sim benches/crossings.toml vco_tune --corner ss_rc_low --out build/range/tune_ss_rc_low
```

and likewise ss, ff and ff_rc_high (schematic). The frequencies are in GHz.

| Point | Band 0 at 0.20 V | Band 7 at 0.50 V | Least overlap (%) | Least fine range (band steps) |
|---|---|---|---|---|
| tt | 2.452 | 5.740 | 23.5 | 1.30 |
| ss | 2.307 | 4.981 | 25.2 | 1.33 |
| ss_rc_low | 3.189 | 6.268 | 32.0 | 1.45 |
| ff | 2.583 | 6.631 | 20.3 | 1.25 |
| ff_rc_high | 1.436 | 4.611 | 18.4 | 1.23 |

At ss_rc_low band 0 ran at 3.19 GHz at 0.20 V, above the 2.9 GHz that range_low allows. ss_rc_low is
ss with R at 0.8 in place of 1.2, so its band legs carry 1.5 times the current of ss. At ff_rc_high
bands 6 and 7 overlapped by 18.4 % and band 6 covered 1.23 band steps, under the 20 % and 1.25 steps
asked, and ff sat on both limits.

The ff and ff_rc_high decks stopped with "Timestep too small" at xbias.enb in 41 and 15 of their 57
transients, 39 of the 56 stops between 0.27 and 0.32 ns, just after the ring starts, and the rest up to
2.2 ns. Their rows above come from scratch copies of the same decks with the step capped at 3 ps, at
0.20 and 0.50 V only, and band 0 at ff_rc_high from a copy with KLU at 4 ps, because at 3 ps the bench
could not time it (see Open). Overlap and fine range there are taken from the 0.20 and 0.50 V points,
as the bench takes them.

## Cause

The spread between the two crossings is larger than the reference's. At the same band and vctrl the
ring ran 2.2 times as fast at ss_rc_low as at ff_rc_high in band 0 and 1.4 times as fast in band 7,
while their band-leg currents differ by about 1.4 times. We take this to be the rail keepers. They are
not starved, so they hold back a lightly starved stage most where the devices are fast, cold and at the
high supply (VCO common-mode latch). This was not isolated in a run.

The stops at ff come with the bench's eight-fin spine loads. In a scratch deck at ff (band 2, 0.35 V)
the run went through with two-fin loads, with KLU, or with a 3 ps step. KLU alone stopped in 14 of 18
points of a larger scratch set. The 3 ps decks of the first and the resized ring ran through at ff and
ff_rc_high, but scratch decks of two other sizes (base legs of 94 and 96 fins) lost their operating
point at ff_rc_high even at 3 ps. The ring fit decks met the same stop with these loads (Ring fit decks
stopped at ff with the eight-fin spine inputs).

## Fix

The legs were resized in all four stages, and the drivers, keepers and converter are unchanged.

| Leg | Before (fins) | Now (fins) | Why |
|---|---|---|---|
| Base | 116 | 88 | band 0 at 0.20 V under 2.9 GHz at ss_rc_low |
| Band LSB, bit 1, bit 2 (and their switches) | 20, 40, 80 | 22, 44, 88 | band 7 at 0.50 V over 4.1 GHz at ff_rc_high, with 4 GHz near mid-window at tt |
| Fine, pull-down and pull-up | 34 and 68 | 41 and 82 | at least 1.25 band steps at ff and ff_rc_high, where the fine range is least |

Scratch runs of the same decks with other sizes set the choice. With base 88, LSB 22 and fine legs of
37, band 3 at ff_rc_high covered only 1.24 band steps. With base 78, LSB 24 and fine legs of 41, and with
base 82, LSB 23 and fine legs of 43, band 0 at 0.20 V ran at ff below 1.6 GHz, which the bench cannot
always time (see Open).

vco_tune now meets every range row at the five points (Block benches, Crossings of the specification's
ranges), where at ff_rc_high band 0 meets range_low by stopping at 0.20 V (see Open). At ff and ff_rc_high the figures come from the bench's deck with a 3 ps step, a separate run
outside CI:

```
signoff sim benches/blocks.toml vco_tune --corner ff --out build/range/tune_ff
cd build/range/tune_ff/spec/vco_tune/ff
sed 's/tran 1p 4n 0 4p/tran 1p 4n 0 3p/' run.sp > run_3ps.sp
SPICE_USERINIT_DIR=../../../spice ngspice -b run_3ps.sp > run_3ps.log
```

and likewise for ff_rc_high from benches/crossings.toml. The 4 ps decks of the resized ring still stop,
in 35 transients at ff and 10 at ff_rc_high.

## Band 0 stopped at ff with R and C high

With the resized legs band 0 stopped at 0.20 V at ff_rc_high and ran at only 0.38 GHz at 0.22 V (12
and 20 ns scratch runs), while it ran at 2.49 GHz at ss_rc_low. Three attempts were made, and none is
in the ring now.

1. Base leg. A base leg that keeps band 0 at 0.20 V running at ff_rc_high (96 fins gave 0.82 GHz,
   104 fins 1.11 GHz) puts band 0 at 0.20 V at ss_rc_low at 2.70 GHz and an estimated 2.9 GHz, the
   range_low limit. At 96 fins a scratch run with band legs of 20 fins could not be timed.
2. Smaller rail keepers in every band (scratch decks outside CI, not kept, schematic). At ff_rc_high
   band 0 at 0.20 V stopped with 28 fins and ran at 1.26 GHz with 20. But at ss_rc_low, band 7 at 0.50
   V, started by .ic from the common-mode latch, 20 and 14 fins stayed latched through a 3 ns run, where
   28 fins left the latch in 0.24 ns. The keepers must be strong against the drivers' current in the
   top bands and weak against it in the bottom ones.
3. Rail keepers that follow the band. Each pair had 20 fins of rail keeper in every band and 12 more
   through a 24-fin switch that band bit 2 closes, so bands 0 to 3 had 20 fins and bands 4 to 7 had
   32. In the open switch's node the operating point at ss and −40 °C failed (NaN node voltages after
   gmin and source stepping), because only off devices held it; a 1 MΩ resistor to each rail held it.
   vco_tune then timed every one of its 56 points at tt, ss, ff, ss_rc_low and ff_rc_high, with band 0
   at 0.20 V at 1.97, 1.87, 2.07, 2.58 and 1.23 GHz, band 7 at 0.50 V at 5.51, 4.79, 6.36, 6.02 and
   4.41 GHz, overlap at least 26.4 % and fine range at least 1.35 band steps, and vco_latch kept 32 of
   32 cases in order at all five (separate runs outside CI, schematic). But the 32 fins slowed bands 4
   to 7 by about 1.3 %, so at ss band 6's bottom at vlo fell to 3.92 GHz and the calibration rule took
   band 6 at N = 16, with the lock point at 0.226 V, 26 mV above the control window's lower edge. There
   the loop bench at ss (`signoff sim signoff/scilane.toml loop --corner ss`, a separate run outside CI)
   gave agree_phase_pct 22.4 against its 20 % row (the transistor ring in the step run started 0.64 MHz
   from the open-loop curve) and a static phase error of 7.1 ps against 1.7 ps in band 5. The ring's
   drift at that lock point across the supply range was 4.85 %, and the model's ramps from the slow end
   lost lock. The switched keepers were therefore taken out again, and band 0's stop stays open.

A version that keeps band 0 running without moving the top bands at ss, such as 20 fins plus 8
switched, was not run.

## Benches

vco_tune read 0 GHz for a ring below about 1.2 GHz and took that 0 into its range figures, so a
stopped band 0 read as a pass on fmin, and both ring benches stopped at ff at their 4 ps step. Both
now step at 3 ps. vco_tune times a ring that its 4 ns run cannot time again over 16 ns, down to about
0.25 GHz, holds -1 for a point it still cannot time, and then leaves its range figures out and prints
how many points were missed. vco_latch repeats a run that does not oscillate in order at a 2 ps step.

## Open

- At ff_rc_high band 0 stops at 0.20 V (listed as ring_band0_stop).
- The benches' summaries (vco_tune's range figures and vtop rows, vco_latch's counts) are ngspice
  control code without short tests of their own.
