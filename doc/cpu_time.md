# CPU time of the transistor loop

The whole-loop deck holds 799 BSIM-CMG instances, 2,656 resistors and 3,268 capacitors. Most of the
passives are the extracted parasitics of the five kit flops (two in the PFD, the replica, the retimer
and the sampler). Lane loads are raw-device inverters inside sl_spine, and the phase-equal dummies in
sl_pll are single input stages.

The table gives the closed run of the loop bench in one `signoff run signoff/scilane.toml` from a clean
clone (schematic, one thread an ngspice run, KLU). Each run simulates a 12 ns warm-up and then 60
reference cycles, 253.8 ns in all.

| Corner | Max step | Time points | CPU (s) | CPU per simulated reference cycle (s) |
|---|---|---|---|---|
| tt | 4 ps | 64,582 | 2,123 | 33.5 |
| ss | 4 ps | 64,252 | 1,448 | 22.8 |
| ff | 2 ps | 127,671 | 2,991 | 47.1 |

The three corners ran side by side on eight cores with other simulations, so tt, which shared its
cores the longest, came out about 45 % slower than ss for the same number of points. The deck is
limited by the step, not by the truncation error, at about four Newton iterations a point, so CPU time
follows the number of time points. Before the closed run each corner runs four open-loop decks to find
the lock voltage (three of them in parallel), about 6 CPU minutes at tt. The whole sign-off took 58
minutes of wall time, set by ff.

The settling run takes over 30 minutes at every corner, so by the rule of the specification the ss and
ff lock rows may use the settling-run fallback (fitted behavioural oscillator and dividers, plus ten
transistor cycles started in lock). The fallback is not built yet, so for now the loop bench runs the
whole transistor deck at ss and ff too. The bench's time limit is 110 minutes, set from these figures.

The 2 ps step at ff is needed because the dynamic dividers stall trap integration there at 3 ps and
above (doc/failures/div-cold-corner-convergence.md). tt and ss run at 4 ps.
