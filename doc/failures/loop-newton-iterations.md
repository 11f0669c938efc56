# Loop deck: Newton iterations on floating outputs

The whole-loop deck at tt took about six Newton iterations a time point at a 4 ps step, where a ring of
five inverters alone takes three. The cause was the inverters whose outputs had nothing but their
0.15 fF wire load: the phase-equal dummies in sl_pll and the 32 lane loads in sl_spine. Such an output
crosses the whole supply inside one time step on each edge of its input, and Newton starts those
points far from the answer. In the ring of five, a floating inverter on each stage raised the count
from 3.0 to 3.6 iterations a point, and 1.7 fF on each of their outputs brought it back to 3.2. Looser
tolerances, xmu and gear integration left the count where it was.

The divider and FBBUF dummies on the spine taps are now gates only, with each drain on its own rail.
Against the inverter they replace, they move a tap edge by at most 0.07 ps, and they are no further
from the real clock inputs of sl_div2 than the inverter was. The prescaler dummies on the ring phases
stay inverters, because the gate-only form raised the ring frequency by 0.12 %. Each lane load now
drives its next stage, taken as four times its own 0.43 fF input (1.7 fF).

| Deck, 16 ns from the supply ramp | Iterations before | Iterations after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| tt, 4 ps step | 24,833 | 17,410 | 295 | 228 |
| ss, 4 ps step | 18,105 | 16,768 | 199 | 191 |
| ff, 3 ps step | 43,929 | 22,832 | 487 | 268 |

The runs shared a busy machine, so their CPU times scatter by about 10 %. Over the same 16 ns the ring
frequency moved by less than 0.004 % and vctrl by at most 0.10 mV at each corner. The feedback edge
at the PFD arrives 0.6 to 1.4 ps earlier, because the loaded lane outputs take less Miller charge
from the taps (spine_taps puts tap 4 at 93.6 ps instead of 94.2 ps at tt). The loop takes that delay
out with the rest of the spine (loop deck, schematic).

A 5 ps step still stops with "Timestep too small" under trap integration. The one stop examined came
on an edge of the retimer flop. With the new loads the tt deck ran 16 ns at 5 ps, within 0.08 % of the
ring frequency of a 2 ps run, but a 48 ns run of it stopped at 17.1 ns. At ss the same 48 ns ran
through at 5 ps. The deck therefore keeps its 4 ps step (3 ps at ff, where 4 ps stops at 7.5 ns). Gear
runs through at 5 ps but puts the ring 0.25 % below a 2 ps run.
