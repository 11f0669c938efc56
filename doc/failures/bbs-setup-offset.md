# Sampler off its zero by the flop's setup time

## What happened

sl_bbs was a bare kit flop (DFFASRHQNx1_ASAP7_75t_R) with REFBUF on its clock and FBBUF on its data
pin. The bbs bench found that it read a data lead shorter than the flop's setup time as a lag, up
to 11.6 ps at tt, 19.5 ps at ss and 7.7 ps at ff (schematic). At lock the two edges meet within a
few picoseconds, so the bit read a lag there instead of changing sign at zero error.

## Fix

Two inverters now delay the flop's clock inside sl_bbs by about the setup time. The first has four rvt
fins each side, so ck is loaded as the kit flop's clock pin loaded it. The second sets the delay of the
timed rising edge with a single pull-up fin. In separate runs outside CI of the sampler deck (`signoff
sim benches/blocks.toml bbs --corner tt`, and ss) with each trial fin in sl_bbs, whose trial netlists
are not kept, swept up from a lag, the bit turned to a lead at about −3 ps with one rvt fin, at −1 to 0
ps with one lvt fin, and at +2 ps (tt) and +5 ps (ss) with two rvt fins. With one lvt fin the centre
between the up and down thresholds sat at about −2.4 ps (tt) and −2.1 ps (ss), so one slvt fin is used.
The sampler went from 35 to 39 BSIM-CMG devices.

Centring it showed that the kit flop leans towards the bit it already holds when the two
edges nearly meet. At tt the bit turned to a lead at +0.8 ps when the error was swept up from a lag,
and back to a lag at −2.2 ps when it was swept down from a lead. The old bench alternated leads and
lags, so it only saw each threshold from one side. The bbs bench now sweeps the error up and down in
0.5 ps steps and prints both thresholds, their centre and the band between them. The band is 2 to
6 ps over the corners and belongs to the kit flop. A sampler without it would need a sense-amplifier
latch in place of the flop.
