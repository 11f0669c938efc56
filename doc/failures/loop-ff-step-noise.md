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
