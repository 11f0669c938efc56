# CPU time of the sign-off

The sign-off runs two benches at each of tt, ss and ff, side by side: bench model (the block fits and
the loop calculation) and bench loop (the transistor decks and the model beside them). Almost all of
the time goes into BSIM-CMG evaluations of the whole-loop deck. In the sign-off run of commit d3259a3
the whole deck cost 55 to 63 CPU s a simulated reference cycle at tt, 59 at ss and 77 at ff, where the
kit flops need a 3 ps step, and the fallback settling deck 33 at ss and 36 at ff (42 to 45, 42 and 58,
and 25 and 29 in the run of commit 359f8cf). Each figure is a run's CPU time in the table below divided
by its simulated time in 4 ns reference cycles, warm-up included (at tt, 3,425 s over 247.7 ns is 55.3 s
a cycle for the settling run and 1,528 s over 96.9 ns is 63.1 s for the step run).

## Critical path of each bench

As run in the sign-off of commit d3259a3:

| Bench | Steps, in order | Runs side by side |
|---|---|---|
| model | 8 ring decks, pump DC and pair, PFD, path and divider decks, two at a time; then the loop calculation | none after the fits |
| loop | sl_bias operating point; the open-loop lock search, three decks a round, each after its two kick decks, beside the fit of the locked band and the bias for the calibration rule's pump code; the kick decks of the closed runs; the pump, PFD, charge and delay fits at that code and the model from the intended start; then the settling run and the step run side by side; then the model from each deck's state at the release | the three decks of a round with the band fit; settling run and step run |

The settling run sets the loop bench's path: 60 reference cycles after a warm-up of about 1.5 cycles.
At tt it is the whole deck, as lock_tt asks. At ss and ff the whole deck costs over 30 CPU minutes, so
the settling run takes the fallback with the event-driven ring and dividers and a top level pruned to
what the loop can see (doc/failures/loop-fallback-cost.md), and the step run's first ten cycles on
transistors give the count and the correction.

Every deck keeps the 200 ps supply ramp, because the whole deck has no operating point that ngspice
finds, and starts with the ramp's kicks taken out of its initial conditions. Two short decks of 0.4 ns
at each deck's own voltage measure the kicks, 6 to 16 CPU s each, so the lock search's round costs
about 60 CPU s more and the closed decks about 20. Waiting the kick out instead would cost the tt deck
5 to 13 reference cycles, because the kick relaxes through R·C1·C2/(C1+C2) = 3.9 ns and takes about
21 ns to fall to 0.05 mV, and the band-leg bias relaxes over tens of microseconds.

## Measured

The clean-clone `bash .ci/run` of commit 71bda10 (schematic, the same blocks and decks as commit
c84bb34, whose loop figures it repeats to the last digit) took 4,595 s of wall time and 21,357 CPU s
(356 CPU minutes), faults included (718 s of wall time for the four), and ended SIGNOFF PASS. The loop
bench took 5,058, 4,249 and 5,362 CPU s of ngspice at tt, ss and ff. Its tt settling run on the whole
deck took 3,224 CPU s for 247.8 ns (52.0 s a reference cycle) and 3,247 s of wall time, with the step
runs at 1,334, 1,716 and 2,290 CPU s and the fallback settling runs at ss and ff at 1,990 and 2,298 CPU
s. Bench model took 237, 375 and 351 CPU s and the spacing bench 717 CPU s. The same decks took 16 to
28 % more CPU time than in the run of commit c84bb34, with nothing else running on the machine; the
cause was not found. This is 3.6 times the 100 CPU minutes aimed at.

The clean-clone `bash .ci/run` of commit c84bb34 (schematic, the band legs and pump on the flat
reference, the resized ring) took 4,104 s of wall time and 18,103 CPU s (302 CPU minutes), faults
included (691 s of wall time for the four). The loop bench took 4,253, 3,421 and 4,467 CPU s of
ngspice at tt, ss and ff. Its tt settling run on the whole deck took 2,701 CPU s for 247.8 ns (43.6 s
a reference cycle) and 2,829 s of wall time, and still sets the sign-off's wall time, with the step runs
at 1,138, 1,379 and 1,966 CPU s and the fallback settling runs at ss and ff at 1,558 and 1,869 CPU s.
Bench model took 204, 310 and 269 CPU s and the spacing bench 556 CPU s. The decks got cheaper than in
the run of commit d3259a3 below because the pump codes fell (24, 31 and 20) with the flat reference's
higher Kvco. This is still three times the 100 CPU minutes aimed at.

From the clean-clone `bash .ci/run` of commit d3259a3 (schematic, 8 cores shared by every run of the
sign-off), read from the runs' own logs. The figures of commit 359f8cf follow each in parentheses.

| Run | tt | ss | ff |
|---|---|---|---|
| kick decks, two of 0.4 ns for each deck's voltage (CPU s each) | 6 to 10 | 6 to 10 | 9 to 16 |
| open-loop round, three decks of 11.5 ns (CPU s each) | 164 to 167 (145 to 148) | 156 to 160 (137 to 139) | 220 to 225, 3 ps (186 to 189) |
| fits for the model: pump, PFD, charge through both, delays (s of wall time) | 208 | 214 | 230 |
| settling run (CPU s, simulated ns, step) | 3,425, 247.7 ns, 4 ps, whole deck (2,587) | 2,056, 248.9 ns, 4 ps, fallback (1,551) | 2,256, 248.8 ns, 3 ps, fallback (1,815) |
| step run (CPU s, simulated ns, step) | 1,528, 96.9 ns, 4 ps (1,091) | 1,914, 129.0 ns, 4 ps (1,369) | 2,465, 128.9 ns, 3 ps (1,866) |
| loop bench, every ngspice run (CPU s) | 5,507 (4,124) | 4,607 (3,414) | 5,615 (4,360) |
| model bench, fits, noise at ss and power-up runs (CPU s) | 259 (208) | 432 (331) | 329 (280) |

The spacing bench took 886 CPU s of ngspice at ss, and the flow about 13 to 20 CPU minutes in separate
runs outside CI of `bash flow/run.sh` (doc/flow.md). The sign-off took 4,915 s of wall time, set by
the tt loop bench (lock search and fits for about 11 minutes, then the 3,543 s of wall time of its
settling deck), and 22,262 CPU s (371 CPU minutes) in all, faults included (596 s of wall time for the
four). Every deck costs 20 to 40 % more than in the run of commit 359f8cf. Part of that is the shared
cores (the open-loop decks ran at a third of their CPU rate while every bench started together), and
part the decks themselves: the pump now runs at the calibration rule's code (27, 30 and 51 in place of
36, 34 and 31), and a separate run of the tt settling deck outside CI with fewer benches beside it took
3,250 CPU s. That is far over the 100 CPU minutes aimed at and the 30 minutes of wall time, and it is
listed in signoff/pending. On a 2-core machine twice as slow the check would not end inside CI's 120
minutes.

## What was cut

| Change | Effect |
|---|---|
| Dummy and lane-load outputs loaded, so no inverter output swings rail to rail inside a time step | 30 % fewer Newton iterations at tt, 48 % at ff (doc/failures/loop-newton-iterations.md) |
| Open-loop decks of 8.5 ns in place of 16 ns, and the pump-code run at the lock voltage dropped | about half the time of each round |
| The supply kick read from one 0.6 ns deck in place of a whole round of three open-loop decks | 491 CPU s for the lock search at tt, kick deck 9 s, against about 960 s for two rounds |
| Fits in the loop bench limited to the pump at its code, the PFD and the delays, with the band curve taken from the lock search | under 2 CPU minutes beside the decks |
| Fallback settling run at ss and ff, top level pruned to phase 0 | 68 against 100 CPU s for 9 ns at ss |
| Static dividers, no 2 ps step for them at ff | the deck's step at ff is set by the kit flops (3 ps) |
| 5 ps step at ss (50 steps a 4 GHz cycle), tried and taken back | the ss step run took 1,292 CPU s for 129 ns against 1,857 s at 4 ps, but the fallback deck at 5 ps wrote a repeated time point that the waveform reader refuses (clean-clone run of commit 3e7121f), so ss is back at 4 ps |
| One site of cell padding in the flow's placement | pin access 29 to 40 CPU s a pass against 70 to 105, the whole flow 13 against 15 to 17 CPU minutes (doc/flow.md) |

A 5 ps step stopped the whole deck with "Timestep too small" at tt as well, after 47 ns of the
settling run and in the step run, so tt keeps 4 ps. These were separate runs outside CI of
`signoff sim signoff/scilane.toml loop --corner tt` with tt's first step in MAX_STEP of
benches/loop.py set to 5 ps. At ff both 4 ps and 5 ps stop just after the PFD's hold is released. A
stopped run is repeated at the next finer step, so a stop costs the time already spent.

Stops of an older form of the bench at 0.2 ns named the reference pin and a band pin, bench nodes of
100 Ω or 1 kΩ and 0.5 fF. With the reference pin's capacitor raised to 20 fF the ss fallback deck
still stopped at an 8 ps step, so the source networks do not look like the cause. Those were scratch
runs outside CI whose decks are not kept.

## Profile of the whole deck

A 16 ns stretch of the tt settling deck was run with `acct` in a scratch run outside CI, the bench's
own deck cut to 16 ns (not kept, this machine, schematic). It has 855 BSIM-CMG instances, 2,659
resistors and 3,309 capacitors, and 4,800 equations. The five kit flops (two in sl_pfd, the retimer, the replica and the sampler) account for
165 of the instances and, through their extracted parasitics, for about 2,635 of the equations.

| Run | CPU s | Time points | Newton iterations a point |
|---|---|---|---|
| 4 ps step, default tolerances | 213 | 4,067 | 4.2 |
| reltol 2e-3 | 203 | 4,067 | 4.2 |
| abstol 1e-10, vntol 1e-5 | 215 | 4,067 | 4.2 |
| Gear integration | 226 | 4,067 | 4.3 |
| 5 ps step | 182 | 3,267 | 4.5 |

Device loading takes 83 % of the time, factoring 10 % and solving 2 %. The iteration count does not
move with the tolerances, so it is set by the circuit rather than by the convergence test. A 5 ps step
runs at tt and saves 15 %, but the same deck at ff stops with "Timestep too small" within 4 ns at both
4 ps and 5 ps (and with Gear at 5 ps), so ff stays at 3 ps.

The per-cycle cost is therefore about 12 us per device evaluation, times 855 devices, times 4.2
iterations, times 1,000 points a reference cycle, which is 43 s of device loading and 53 s a cycle
with the rest of the profile's run. The 60 whole-transistor cycles that lock_tt asks for come to about
53 CPU minutes at that rate. The settling run of the sign-off run of commit 359f8cf took 2,587 CPU s
(43 minutes) for its 247.7 ns. The plan's 25 minutes assumed 23 to 34 CPU s a cycle, measured on a
faster machine of this kind with a smaller deck; here the deck would have to lose more than half of
its device evaluations.

A lean own flop was drawn to test the largest single cut found: a static 24-device D flop with
asynchronous set and reset and no extracted network, in place of the five kit flops (scratch decks
only, 16 ns of the loop deck at each corner, schematic). It takes the deck from 855 to 810 devices and
from 4,800 to 2,050 equations, but device loading then rises to 92 % of the time, so the saving is
about 20 %.

| Corner, step | Kit flop (CPU s a cycle) | Own flop (CPU s a cycle) |
|---|---|---|
| tt, 4 ps | 52.3 | 41.2 |
| tt, 5 ps | 39.1 | 31.4 |
| ss, 4 ps | 51.2 | 40.3 |
| ss, 5 ps | 41.1 | 33.0 |
| ff, 3 ps | 71.4 | 56.3 |
| ff, 4 ps | stops at 3.78 ns | 43.8 |

The ff deck with the own flop runs at 4 ps, but there its retimed feedback edge moves 12 to 14 ps
against the same deck at 3 ps, so 4 ps is too coarse for the PFD's timing at ff. The own flop is also
13 to 21 ps faster from clock to output and much faster from reset, which shortens the replica's
output pulse; it was not put into the loop. None of the cuts measured so far, alone or together,
brings the 60-cycle tt deck near 25 CPU minutes on this machine, and the budget stays open in
signoff/pending with these figures.
