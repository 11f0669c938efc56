# Phase errors at ff alternating by about 0.6 ps

In the loop bench's step run at ff the errors at the PFD moved in uneven steps, roughly alternating by
0.6 ps from one reference cycle to the next (4.51, 4.14, 1.78, 1.39, −1.00 ps in the sign-off run of
commit 359f8cf), where the model moves smoothly. The divider's phases and the deck's 3 ps step were
the two suspects.

The same step deck of the loop bench at ff was run again with the step capped at 2 ps and stopped at
26 ns (a separate run outside CI of the bench's own step.sp with `.tran 1p 2.6e-08 0 2p`, schematic).
The ring's period then scatters by 0.10 ps rms from cycle to cycle against 0.50 ps at 3 ps, and the
errors fall evenly (17.87, 16.48, 14.42, 12.61, 10.81 ps). At 3 ps the same deck's first error is 7.4
ps lower, because the ring's accumulated phase before the release carries the step's error. So the
alternation is the 3 ps step, not the dividers. At ss a real alternation of ±0.42 ps shows in the
ring's period from cycle to cycle, which is the divide-by-2 loading its clock tap differently in each
state, but it cancels over the 16 ring cycles of a reference cycle.

The ff decks stay at 3 ps, because a 2 ps step costs about 1.5 times the CPU and the sign-off is over
its budget already. Within the 3 ps decks the lock voltage, the curve and the closed runs are measured
the same way, so the agreement rows compare like with like, but the ring's start frequency timed over
the 11 cycles before the release is good to only about 0.3 MHz there. It is listed (ff_step_noise).

## After the fine legs were widened

With fine legs of 62 and 124 fins, Kvco at the ff lock point is 4.58 GHz/V (loop bench log), and
the loop bench at ff at 3 ps missed agree_phase: run whole's ten cycles after the 10 ps phase step
went 8.60, 7.33, 6.61, 4.85, 4.43, 4.27, 3.85, 2.10, 1.73, 1.58, 1.47 ps, in jumps of up to 1.8 ps,
while the model from the deck's state at the step falls smoothly from 8.60 to 2.73 ps, so the two
differed by 20.7 % of the peak against 20 % (`signoff sim signoff/scilane.toml loop --corner ff`, a
separate run outside CI, schematic). The same run's ten locked cycles started 7.45 ps from the model's
settled error and spanned 5.75 ps. The settling run on the event-driven deck at 3 ps met its rows
(lock 0.26 ps). The whole deck at ff therefore runs at 2 ps now, and the event-driven deck keeps 3 ps
(MAX_STEP and EVENT_STEP in benches/loop.py).

On the same netlists at 2 ps the ten cycles after the step went 10.31, 9.38, 7.96, 6.66, 5.48, 4.80,
3.94, 3.32, 2.79, 2.15, 1.69 ps against the model's 10.31 to 2.30 ps, so agree_phase was 6.0 %, the
correction 70.3 % and the static phase error 1.86 ps, and the loop bench at ff took 2,953 CPU s of
ngspice against 2,238 s at 3 ps (a separate run outside CI of the same command, schematic).
