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

## Open

- At ff_rc_high band 0 stops at 0.20 V. In 12 and 20 ns scratch runs it runs at 0.38 GHz at 0.22 V (vlo is
  0.222 V there), 0.63 GHz at 0.25 V and 1.10 GHz at 0.35 V. No base leg holds both ends. The base
  leg that keeps band 0 at 0.20 V running at ff_rc_high (96 fins gives 0.82 GHz, 104 fins 1.11 GHz)
  puts band 0 at 0.20 V at ss_rc_low at 2.70 GHz and an estimated 2.9 GHz. At 96 fins the ring sits on
  the edge, since a scratch run with band legs of 20 fins in place of 22 could not be timed. Weaker rail
  keepers or a band-leg current that does not follow R are needed for both.
- vco_tune times three periods after the first rise past 1.5 ns in a 4 ns run. It reads 0 for a ring
  below about 1.2 GHz and may for one below 1.6 GHz, and its summary rows then use that 0. At
  ff_rc_high band 0 below 0.40 V and band 1 at 0.20 V are not read.
- The bench's 4 ps step stops at ff and ff_rc_high.
- Kvco at 4 GHz rose from 1.79 to 2.35 GHz/V at tt, because the fine legs grew and the lock point
  moved into a steeper 50 mV step. vco_latch, the drift bench, the fits and the loop bench have not been
  run on the resized ring.
