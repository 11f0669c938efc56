# CPU time of the sign-off

The sign-off runs bench model and bench loop at each of tt, ss and ff side by side, with the spacing
bench, the logic bench and the flow beside them, and the four planted faults after them. Almost all of
the time goes into BSIM-CMG evaluations of the loop decks. Which runs the loop bench makes is fixed by
corner and never chosen from a measured time, so one commit gives the same runs and figures on every
machine.

## Critical path of each bench

| Bench | Steps, in order | Runs side by side |
|---|---|---|
| model | 8 ring decks at the corner's own R and C and 8 or 16 at the other passive pairings (tt both), pump DC and pair, PFD, path and divider decks, two at a time; the noise runs at ss; the loop calculation; the model around the logic from power-up | two decks at a time |
| loop | sl_bias operating point; the open-loop lock search (three decks a round, each after its two kick decks) beside the fit of the locked band and the bias for the calibration rule's pump code; the kick decks of the closed runs; the fits for the model at that code beside the event-driven deck's kicks, its open run and the settling run's start (settle_event_start); the model from the intended start; then run whole beside the model from the settling run's own start and run settle_event for the cycles it asks; then the model from each run's own state | three decks in the search; two runs at the end |

The whole-transistor run is the loop bench's longest run at every corner and sets its path. At ff the
whole deck runs at 2 ps since the ring's fine legs were widened (doc/failures/loop-ff-step-noise.md),
so its whole run costs about twice the settling run's 53 cycles on the event-driven deck at 3 ps.

## The loop bench's runs

These are separate runs outside CI of `signoff sim signoff/scilane.toml loop --corner tt` (and ss and
ff) on the schematic, made one corner after another with other runs sharing the machine (load
average 2 to 16), with k at 25.0. CPU is ngspice's own, from each run's log.

| Run | tt | ss | ff |
|---|---|---|---|
| open-loop round, three decks of 11.5 ns (CPU s each) | 130 to 132 | 161 to 162 | 224 to 229, 3 ps |
| event-driven open run, 11.5 ns (CPU s) | 51 | 78 | 97 |
| settle_event_start, 13.6 ns (CPU s) | 80 | 93 | 117 |
| settle_event (CPU s, cycles, simulated ns) | 922, 36, 152.8 | 1,020, 39, 164.9 | 1,738, 58, 240.8 |
| whole, 31 cycles (CPU s, simulated ns) | 1,731, 129.4 | 1,654, 129.5 | 2,033, 129.3 |
| every ngspice run of the bench (CPU s) | 3,218 | 3,392 | 4,751 |

The event-driven deck now costs 15 to 24 CPU s a reference cycle against 33 to 36 s in the sign-off of
commit d3259a3, because the sampler is its input load and the prescaler and its ring phase are left
out, so nothing but the loop is evaluated. The settling run at tt no longer takes the whole deck,
which cost 3,224 CPU s and 3,247 s of wall time in the sign-off of commit 71bda10. The model from each
settling run's own start ended it after 36 and 39 cycles at tt and ss, and after 58 at ff, where the
error creeps.

## Attempts on the budget

| Attempt | Effect |
|---|---|
| Run plan fixed by corner: the settling run on the event-driven ring at every corner, pruned to what the loop sees, ended 20 judged cycles after the model settles; the whole-transistor run of 31 cycles from the lock point | loop bench 3,218, 3,392 and 4,751 CPU s of ngspice at tt, ss and ff against 5,058, 4,249 and 5,362 s in the sign-off of commit 71bda10 (this table, separate runs) |
| The flow without its metrics and IR-drop reports, the other settings kept for their reasons | 54 CPU s a flow run, measured side by side on the same steps (doc/flow.md); detailed routing is two thirds of the flow and no setting made it cheaper |
| A 5 ps cap at tt and ss | the settling runs held and cost 11 and 17 % less, but their settled error moved by 1.0 and 0.5 ps, so 4 ps stays (doc/failures/loop-five-ps-event-deck.md) |
| Bench model's passive spread (not a cut) | 16 ring decks more at tt and 8 at ss and ff, 281, 145 and 103 CPU s, and again in the pump fault's run at every corner |

## The clean-clone sign-off

The clean-clone `bash .ci/run` of commit 90aa48a (empty HOME), whose netlists and benches are those of
commit 80a4a6f, ended SIGNOFF OPEN with the same figures to the README's digits (the jitter row listed)
and took 4,194 s of wall time and 20,054 CPU s (334 CPU minutes), over the 45 minutes and 200 CPU
minutes. The specification stage took 3,418 s and the faults 697 s. The loop bench's ngspice took 3,330,
3,116 and 5,358 CPU s at tt, ss and ff, 1.75, 1.77 and 1.88 times the cost of the same decks in the run of
commit c8d0b62, so this run's machine is about 1.8 times slower than that of the runs of c8d0b62 and
80a4a6f, and on it the sign-off misses the budget (cpu_budget).

The clean-clone `bash .ci/run` of commit 80a4a6f (TSPC divide-by-2, fan-out-4 spine, sense-amplifier
sampler, the jitter estimate from runs, both loop decks at 2 ps at ff) ended SIGNOFF OPEN (the jitter
row listed) and took 2,398 s of wall time and 11,213 CPU s. The loop bench's ngspice took 1,901, 1,760
and 2,853 CPU s at tt, ss and ff in the run of commit c8d0b62 before it, on the same decks.

The clean-clone `bash .ci/run` of commit 81c211a (schematic, empty HOME, k at 22.0, fine legs of 62
and 124 fins) ended SIGNOFF PASS and took 2,594 s of wall time and 11,293 CPU s (188 CPU minutes). The
one before it, of commit 99267c4, took 2,309 s and 9,466 CPU s on the same decks except the spacing
bench's search, and ended SIGNOFF FAIL on that bench. Both lie within the 45 minutes of wall time and
200 CPU minutes, but not within the 30 and 100 aimed at, and the second used 43 of the 45 minutes, so
cpu_budget stays listed. The same decks cost 20 to 25 % more CPU in the second run than in the first
(run whole at tt 960 against 795 s), with no other work on the machine in either, so the margin is
within this machine's own spread. This machine also runs the loop decks about twice as fast as the one
on which the earlier sign-offs below were made (open_event at tt 31 to 43 s against 51 s), so on that
machine the same commit would be over the budget.

| Run (CPU s of ngspice, commit 81c211a) | tt | ss | ff |
|---|---|---|---|
| open-loop round, each of three decks of 11.5 ns | 97 to 99 | 90 to 94 | 163 to 169, 2 ps |
| settle_event (cycles) | 500 (38) | 507 (39) | 825 (53), 3 ps |
| whole, 31 cycles | 960 | 887 | 1,622, 2 ps |
| every run of the loop bench | 1,874 | 1,789 | 3,111 |
| bench model, whole bench | 320 | 322 | 315 |

The spacing bench took 615 CPU s of ngspice. The benches took 2,180 s of wall time, the four faults
374 s after them, and the tests before them about a minute. The loop bench at ff sets the wall time:
its lock search and fits take about 10 minutes while every bench starts together, and then its whole
run takes 1,623 s of wall time.

The clean-clone sign-off of commit e74d9dd, on the ring with fine legs of 41 and 82 fins and on the
earlier machine, took 3,654 s and 17,960 CPU s, and that of commit 71bda10 took 4,595 s and 21,357 CPU
s.

## Profile of the whole deck

A 16 ns stretch of the tt settling deck was run with `acct` in a scratch run outside CI, the bench's
own deck cut to 16 ns (not kept, this machine, schematic). It has 855 BSIM-CMG instances, 2,659
resistors and 3,309 capacitors, and 4,800 equations. The five kit flops (two in sl_pfd, the retimer, the replica and, at that time, the sampler) account for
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

## Cost of the fan-out-4 spine

The fan-out-4 segments of sl_spine (doc/spacing.md) switch their taps in 3 to 7 ps, about the loop
deck's step. To see what that costs, the ring and spine were timed open loop with the equal-inverter
spine of commit f821ceb and with the taper. The deck is sl_pll cut as the spacing bench cuts it (bias,
ring, spine, dividers, prescaler, FBBUF and every dummy) with no offsets, in the band and at the vctrl
of the loop bench's first guess. It runs 20 ns from the supply ramp under trap integration, capped at
the loop deck's step, and at ff also at 3 ps. The decks were written by a scratch script outside the
tree, and each pair was a separate run outside CI of `ngspice -b` on one thread, the two side by side.
The ring ran at 4.03 to 4.07 GHz in every deck.

| Corner and step | Time points | Iterations, equal inverters / taper | CPU s, equal inverters / taper | CPU ratio |
|---|---|---|---|---|
| tt, 4 ps | 5,019 | 22,984 / 21,970 | 66.1 / 60.9 | 0.92 |
| ss, 4 ps | 5,019 | 21,478 / 20,631 | 61.4 / 56.3 | 0.92 |
| ff, 2 ps | 10,018 | 40,436 / 40,432 | 105.0 / 104.1 | 0.99 |
| ff, 3 ps | 6,686 / 6,692 | 30,351 / 29,408 | 79.4 / 82.2 | 1.04 |

The 3 ps row is the event-driven deck's step at ff. There the taper rejected two time points, and no
other run rejected any. The taper takes no more Newton iterations than the equal inverters at any
corner, and its CPU lies from 8 % below theirs to 4 % above.

The loop bench was then run on the taper with the TSPC divide-by-2, as separate runs outside CI of
`signoff sim signoff/scilane.toml loop --corner C` (schematic). At ff the event-driven settling run
stopped at 3 ps ("Timestep too small" in run settle_event_start) and ran through at 2 ps, so the
event-driven deck at ff now runs at 2 ps from the start, as the whole deck does.

| Corner | Run settle_event (CPU s, step) | Run whole (CPU s, step) | Bench, ngspice in all (CPU s) | Before, clean-clone sign-off of commit 81c211a (CPU s) |
|---|---|---|---|---|
| tt | 481 (4 ps) | 677 (4 ps) | 1,632 | 1,874 |
| ss | 411 (4 ps) | 644 (4 ps) | 1,500 | 1,789 |
| ff | 923 (2 ps, after the stop at 3 ps) | 1,225 (2 ps) | 2,633 | 3,111 |

The ff figure includes the stopped 3 ps start run (a few seconds). The runs went side by side with
two further ngspice processes of other benches on the machine.
