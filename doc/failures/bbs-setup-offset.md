# Sampler off its zero by the flop's setup time

## What happened

sl_bbs was a bare kit flop (DFFASRHQNx1_ASAP7_75t_R) with REFBUF on its clock and FBBUF on its data
pin. The bbs bench found that it read a data lead shorter than the flop's setup time as a lag, up
to 11.6 ps at tt, 19.5 ps at ss and 7.7 ps at ff (schematic). At lock the two edges meet within a
few picoseconds, so the bit read a lag there instead of changing sign at zero error.

## First fix, a clock delay

Two inverters delayed the flop's clock inside sl_bbs by about the setup time. The first had four rvt
fins each side, so ck was loaded as the kit flop's clock pin loaded it. The second set the delay of the
timed rising edge with a single pull-up fin. In separate runs outside CI of the sampler deck (`signoff
sim benches/blocks.toml bbs --corner tt`, and ss) with each trial fin in sl_bbs, whose trial netlists
are not kept, swept up from a lag, the bit turned to a lead at about −3 ps with one rvt fin, at −1 to 0
ps with one lvt fin, and at +2 ps (tt) and +5 ps (ss) with two rvt fins. With one lvt fin the centre
between the up and down thresholds sat at about −2.4 ps (tt) and −2.1 ps (ss), so one slvt fin was
used. The sampler went from 35 to 39 BSIM-CMG devices.

Centring it showed that the kit flop leans towards the bit it already holds when the two
edges nearly meet. At tt the bit turned to a lead at +0.8 ps when the error was swept up from a lag,
and back to a lag at −2.2 ps when it was swept down from a lead. The old bench alternated leads and
lags, so it only saw each threshold from one side. The bbs bench was changed to sweep the error up and
down in 0.5 ps steps and print both thresholds, their centre and the band between them. The band was
2.0 to 5.7 ps over the corners (tt 3.0, ss 5.7, ff 2.0 ps) and belonged to the kit flop.

## Sense amplifier in place of the flop

sl_bbs is now a sense amplifier clocked by ck with a set-reset latch behind it, 28 BSIM-CMG devices
and no kit cell. Its input pair compares d with ck itself rather than with a mid-rail level. The two
pins are driven by copies of the same buffer, so when the edges meet the two gates carry the same
waveform and the latch balances, with no aperture delay to centre at each corner. While ck is low the
outputs are precharged and the pair's drains are shorted together, so nothing of the last decision
is left when the next edge comes. Two equal inverters take the outputs to a latch of two nor gates,
which holds the bit while ck is low. The sense amplifier's outputs see only those two inverters,
whatever the latch holds.

| Pin | Gate load |
|---|---|
| ck | 8 nmos_lvt fins (tail 4, input 4) and 3 pmos_rvt fins (precharge 2, short 1) |
| d | 8 nmos_lvt fins (input 4, dummies 4) and 3 pmos_rvt fins (dummies), of which 2 nmos and 1 pmos form a small inverter |

The kit flop's sampler loaded ck with 4 + 4 rvt fins and d with the flop's data pin. In the bbs bench,
with both sources at the same time (sample 9), REFBUF's edge now reaches the sampler's pins 0.14 to
0.27 ps before FBBUF's over the corners, against 0.43 ps with the kit flop at tt.

Four things came out of scratch decks outside CI, which run the bbs bench's circuit with the sweep in
0.05 to 0.2 ps steps at a 2 ps time step unless stated (schematic). They were run in
build/keep/sampler/scratch as `python3 sys_off.py cand_v5.sp cand_v8.sp cand_v9.sp`, `python3 run.py
cand_v7.sp C 2p v7`, `python3 mc.py cand_ex.sp tt 1p 0`, `python3 sigma.py ss cand_sa1.sp cand_v2.sp
cand_v3.sp`, `python3 sigma.py ss cand_v4.sp cand_v4b.sp`, `python3 mc2.py cand_release.sp C 1 2 3 4 5
6 7 8 9 10` and `python3 lean.py cand_release.sp C STEP`.

- With only gate-only dummies on d, the bit turned at −0.28 ps (tt), −0.44 ps (ss) and −0.11 ps (ff).
  ck also drives the tail and the precharge gates, whose drains fall as the latch fires and kick the
  pin back. With those gates driven from an ideal copy of ck, so that nothing kicked the pin, the bit
  turned at −0.05 ps at tt (1 ps step). Part of d's dummy load is therefore an inverter that gives d
  the same kick. An inverter of all seven fins overshot to +0.57 (tt), +0.97 (ss) and +0.48 ps (ff) on
  the bench's own 0.5 ps grid, and an inverter of the four nmos fins and one pmos fin to +0.36 to
  +0.53 ps. The present split of two nmos fins and one pmos fin turns at +0.05 (tt), +0.13 (ss) and
  +0.08 ps (ff).
- Pulling the pair's drains to vdd while ck is low, in place of shorting them together, raised the
  sigma of the turn point at ss from about 0.5 to about 0.8 ps, as estimated from the shift that
  10 mV on single devices gave. The pair must then first pull its drains down from vdd, so the latch
  regenerates later and the pair's offset acts for longer. With two rvt fins in the pair and the tail
  the estimate was about 1.3 ps.
- With 10 mV/sqrt(nfin) drawn on every device for seeds 1 to 10 (delvtrand), the turn point spread
  with a sigma of 0.41 ps at tt, 0.58 ps at ss and 0.27 ps at ff, and a mean of +0.09, +0.11 and
  +0.10 ps. The input pair of four fins each has 7.1 mV sigma between its two devices, and the latch's
  nmos pair as much. Ten seeds give the sigma to about a quarter.
- Swept in 0.05 ps steps from −0.6 to +0.6 ps, up from a held lag and down from a held lead, the bit
  turned between the same two samples in both directions at tt and ss (4 ps step) and ff (2 ps step),
  at +0.04, +0.10 and +0.08 ps, so any lean toward the bit held is below that grid.

The bbs bench now runs its whole sweep at 4 ps and again at 2 ps (trap), the largest steps of the
whole-loop deck, and also counts samples read on the wrong side of a turn. In separate runs outside
CI of `signoff sim benches/blocks.toml bbs --corner C --out build/keep/sampler/bbs_C` (tt, ss, ff)
and `signoff sim benches/crossings.toml bbs --corner C --out build/keep/sampler/bbs_C` (ss_cold,
ff_hot_low, ss_rc_low, ff_rc_high, ss_cold_rc_high), schematic, the bit turned between the same two
samples in both sweeps at every corner and both steps, within 0.08 ps of zero error, with no sample
unresolved or misread.

| Corner | Turn at 4 ps, up / down (ps) | Turn at 2 ps, up / down (ps) | Clock to q at 4 ps, rising / falling (ps) |
|---|---|---|---|
| tt | −0.04 / −0.04 | +0.06 / +0.06 | 36.8 / 51.5 |
| ss | −0.025 / −0.025 | +0.005 / +0.005 | 49.5 / 71.0 |
| ff | +0.08 / +0.08 | +0.07 / +0.07 | 26.7 / 37.5 |
| ss_cold | −0.025 / −0.025 | −0.01 / −0.01 | 44.8 / 63.0 |
| ff_hot_low | +0.03 / +0.03 | +0.06 / +0.06 | 35.3 / 49.6 |
| ss_rc_low | −0.025 / −0.025 | +0.005 / +0.005 | 49.5 / 71.0 |
| ff_rc_high | +0.08 / +0.08 | +0.07 / +0.07 | 26.7 / 37.5 |
| ss_cold_rc_high | −0.025 / −0.025 | −0.01 / −0.01 | 44.8 / 63.0 |

sl_bbs holds no resistor or capacitor but wire loads, so the rc crossings repeat their process and
temperature.
