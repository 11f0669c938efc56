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

## What fixed it

The review of the sign-off run of commit 359f8cf found that most of the misses came from the decks'
start, not from the loop. The decks started with a residual supply-ramp kick on vctrl and on the
band-leg bias (doc/failures/loop-start-operating-point.md), so the ring ran 0.5 to 1.4 MHz off its lock
frequency at the release, and the model started from the intended state, with no frequency error.
The decks now start with every kick taken out, and the model starts from each deck's vctrl and R–C1
node at the release.

The charge run through sl_pfd and sl_cp, now part of the loop bench's fits at the loop's code and
lock voltage (run charge in fit.log), first gave a settled error 1.4 ps away from the transistors at ss
and 1.2 ps at tt. Two things in that run differed from the loop. Its pumps shared one sl_bias, and
pumps pulsing a few ps apart disturb each other's nbias and pbias (0.16 fC at no offset at tt, scratch
runs outside CI of the charge deck with offsets of −2, 0 and +2 ps). And its reference input stayed
high for half a period, where ref_r in the loop is a pulse of 85 ps (ff) to 166 ps (ss), ended by the
replica resetting itself. The falling edge of that pulse at the PFD moves the net charge by 0.04 to
0.09 fC at tt. With a bias for each pump and the reference pulse as wide as ref_r in the open-loop
deck, the offset of no net charge moved from −0.1 to +0.9 ps at tt and from −2.8 to −3.6 ps at ss.

The charge at no offset also moves with the simulator's step: at tt the offset of no net charge is
+0.35, +0.46 and +0.88 ps at a 2, 4 and 5 ps cap, and at ff the 5 ps run gave −2.7 ps where 2 and 3 ps
give −2.0 ps. The charge run therefore takes the loop decks' own step (4 ps at tt and ss, 3 ps at ff),
so that the model carries the same pump as the decks it is compared with.

The model takes that offset through the PFD's skew, and the slopes of the charge between ±15 ps as
the charge of a short UP or DN pulse (1.02 and 1.12 of the DC current at tt, 0.93 and 1.05 at ff).
Rerun offline on the decks of loop bench runs outside CI on this change's netlists
(`signoff sim signoff/scilane.toml loop --corner C`, schematic, the charge run at the decks' step),
agree_phase is 9.3 % (tt), 6.6 % (ss) and 15.6 % (ff) and agree_freq 1.8, 1.0 and 3.8 %. The settled
errors at the PFD over the judged cycles are −3.86 against −3.48 ps (model and transistors, ss,
event-driven settling run) and −2.31 against −2.25 ps (ff, the same), but −0.17 against +0.81 ps at
tt, where only the whole-transistor settling run is judged. The pump and PFD see the same inputs in both
kinds of deck, so the ring, spine or dividers on transistors are the suspects for the remaining 1 ps at
tt; it is listed (model_settled_tt). The sign-off's figures are in the README.
