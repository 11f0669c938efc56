# CPU time of the sign-off

The sign-off runs two benches at each of tt, ss and ff, side by side: bench model (the block fits and
the loop calculation) and bench loop (the transistor decks and the model beside them). Almost all of
the time goes into BSIM-CMG evaluations of the whole-loop deck, about 57 CPU s a simulated reference
cycle at tt on this machine, 54 at ss and 76 at ff, where the kit flops need a 3 ps step.

## Critical path of each bench

| Bench | Steps, in order | Runs side by side |
|---|---|---|
| model | 8 ring decks, pump DC and pair, PFD, path and divider decks, two at a time; then the loop calculation | none after the fits |
| loop | sl_bias operating point; open-loop lock search, three decks a round, a round to measure the supply kick on vctrl and one started with it taken out; then the settling run, the step run and the pump, PFD and delay fits; then the model from the identical starts | settling run, step run and fits |

The settling run sets the loop bench's path: 60 reference cycles after a warm-up of about 1.5 cycles.
At tt it is the whole deck, as lock_tt asks. At ss and ff the whole deck costs over 20 CPU minutes, so
the settling run takes the fallback with the event-driven ring and dividers and a top level pruned to
what the loop can see (doc/failures/loop-fallback-cost.md), and the step run's first ten cycles on
transistors give the count and the correction.

## Measured

From the first clean-clone `bash .ci/run` of this change (commit f8444e5, schematic, 8 cores shared by
every run of the sign-off). Its CPU total was not printed, because .ci/run misread the timing file
when the check failed (mended since); the total below is summed from the runs' own logs.

| Run | tt | ss | ff |
|---|---|---|---|
| open-loop round, three decks of 7.5 ns (CPU s each) | 100 | 97 | 138 |
| settling run (CPU s, simulated ns, step) | 3,449, 245.8 ns, 4 ps (whole deck) | 2,404, 246.9 ns, 3 ps (fallback) | 2,657, 246.8 ns, 3 ps (fallback) |
| step run (CPU s, simulated ns, step) | 1,321, 95.0 ns, 4 ps | 1,728, 127.1 ns, 4 ps | 2,401, 126.9 ns, 3 ps |
| loop bench, every ngspice run (CPU s) | 5,068 | 5,334 | 5,568 |
| model bench (CPU s) | 249 | 249 | 266 |

In that run the fallback decks at ss and ff first stopped at a 5 ps step and ran again at 3 ps, which
cost about 860 CPU s at ss and more at ff. They now start at the whole deck's step (4 ps at ss). The
lock search gained its second round since (about 300 CPU s a corner).

The sign-off took 4,165 s of wall time, set by the tt settling run (3,957 s of wall time on its own),
and about 17,100 CPU s (285 CPU minutes) in all. That is well over the 100 CPU minutes aimed at and the
30 minutes of wall time, and it is listed in signoff/pending. On a 2-core machine twice as slow the
check would not end inside CI's 120 minutes. The 60-cycle whole-transistor settling run at tt alone is
58 CPU minutes here, against the 25 allowed for it.

## What was cut

| Change | Effect |
|---|---|
| Dummy and lane-load outputs loaded, so no inverter output swings rail to rail inside a time step | 30 % fewer Newton iterations at tt, 48 % at ff (doc/failures/loop-newton-iterations.md) |
| Open-loop decks of 8.5 ns in place of 16 ns, and the pump-code run at the lock voltage dropped | about half the time of each round |
| Fits in the loop bench limited to the pump at its code, the PFD and the delays, with the band curve taken from the lock search | under 2 CPU minutes beside the decks |
| Fallback settling run at ss and ff, top level pruned to phase 0 | 68 against 100 CPU s for 9 ns at ss |
| Static dividers, no 2 ps step for them at ff | the deck's step at ff is set by the kit flops (3 ps) |

A 5 ps step still stops with "Timestep too small" on the kit flops' edges, with the transistor ring and
with the event-driven one alike.
