# CPU time of the transistor loop

The whole-loop deck at tt holds 799 BSIM-CMG instances, 2,656 resistors and 3,268 capacitors. Most of
the passives are the extracted parasitics of the five kit flops (two in the PFD, the replica, the
retimer and the sampler). Lane loads are raw-device inverters inside sl_spine, and the phase-equal
dummies in sl_pll are single input stages.

| Corner | Max step | Simulated | Time points | CPU | Per reference cycle |
|---|---|---|---|---|---|
| tt | 4 ps | 253.8 ns (warm-up, then 60 reference cycles) | 64,594 | about 29 min | about 28 s |
| ss | 4 ps | 254.0 ns | not logged | about 29 min | about 28 s |
| ff | 2 ps | 253.8 ns | not logged | about 60 min (estimate, see below) | about 57 s |

These come from the loop bench of this session at each corner (run 'closed', schematic, one thread an
ngspice run, KLU). The CPU times were read off the process while it ran, so they are good to a minute.
The ff figure is an estimate from the part of the run that had finished when this was written. CPU time
grows with the number of time points, which the maximum step sets: the deck is limited by the step,
not by the truncation error, at about four Newton iterations a point.

Each corner also runs four short open-loop decks before the closed run (about 6 CPU minutes at tt, in
parallel), so a corner takes about 35 minutes of wall time at tt and ss, and about 75 at ff.

The settling run takes over 30 minutes at every corner, so by the rule of the specification the ss and
ff lock rows may use the settling-run fallback (fitted behavioural oscillator and dividers, plus ten
transistor cycles started in lock). The fallback is not built yet, so for now the loop bench runs the
whole transistor deck at ss and ff too, and CI carries the ff run as its longest job. The bench's time
limit is set to 110 minutes from these figures.

The 2 ps step at ff is needed because the TSPC dividers stall trap integration there at 3 ps and above
(doc/failures/div-cold-corner-convergence.md); tt and ss run at 4 ps.
