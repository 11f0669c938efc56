# Phase step: pump charge against phase error

The model misses agree_phase at tt and ff (44.7 % and 38.0 % in the sign-off of commit 80cc78e). At tt
the transistor loop falls from the 10 ps start to −5.1 ps at cycle 17 and settles toward −2 ps, while
the model from the same start reaches −1.1 ps and settles near −0.5 ps.

## What was measured

The settled vctrl of that tt run lies 0.48 mV below the lock voltage that the open-loop search gave.
The search fitted the ring's frequency against the R–C1 node it started each deck with, but vctrl
settles up to 0.8 mV away from that node after the supply ramp's kick. Fitted against the mean vctrl
while the ring is timed, the same three decks give 0.35725 V, within 0.05 mV of where the settling run
settled. The loop bench now fits that way. The closed decks start exactly as before, so this moves the
model's curve onto the true vctrl but not its error trajectory.

A scratch deck of sl_bias, sl_pfd and sl_cp at tt (code 35, output held at 0.3573 V, PFD inputs from
100 Ω sources with 15 ps edges, 5 ps step) gave the net charge of one reference cycle at three phase
errors:

| Error (ps, reference first) | −10 | 0 | +10 |
|---|---|---|---|
| Net charge (fC) | −1.011 | −0.123 | +0.942 |

The slope is 0.1065 fC/ps on the UP side and 0.089 fC/ps on the DN side, against 0.091 fC/ps for the
DC currents that the model uses on both. The UP side therefore gives 17 % more charge for a short
extra width than its DC current says.

## What was tried

Offline, the model was rerun on the run's own fitted parameters with the UP table scaled by 1.17,
with the zero-error charge set to the deck's −0.123 fC, and with both. None came closer than the
unchanged model (47.9 % offline against 59.7 to 76.0 %), because each moves the settled error the
wrong way: the deck's zero-error charge puts the lock at +1.2 ps, where the transistor loop settles
at −2 ps. The PFD inputs of the loop come from the retimer and replica flops, not from clean sources,
so the deck does not reproduce the loop's zero-error charge.

## Next step

Fit the net charge against phase error through the replica and retimer flops into sl_pfd and sl_cp,
with the filter as the load, at each corner, and give the model that table in place of the DC
currents for short pulses.
