# Floating dump node of the pump

## What happened

The pump steers each unused branch into the dump node, which floated on 0.5 pF. With both branches
parked there, the node settles where the UP and DN stack currents balance, not at the output. At every
switch-over a stack's drain node then jumps from the dump voltage to the output voltage, and that
charge is taken from the filter. The cp_charge bench (schematic, equal 60 ps pulse pairs every 4 ns at
the loop's pump code) measured:

| Corner, code | Dump node after a 100 ns hold, at 0.20 / 0.35 / 0.50 V (mV from the output) | Net charge a pair (fC) | As time at the PFD (ps) |
|---|---|---|---|
| tt, 24 | +137 / −12 / −161 | +1.21 / −0.09 / −1.49 | +20.1 / −1.5 / −24.9 |
| ss, 37 | +181 / +32 / −118 | +1.58 / +0.30 / −1.10 | +17.1 / +3.3 / −11.9 |
| ff, 16 | +108 / −41 / −190 | +0.96 / −0.41 / −2.25 | +23.9 / −10.3 / −56.4 |

The sensitivity is about 9 fF, the drain capacitance of both stacks. Interpolated to the first loop's
lock voltages (0.287 V at ss, 0.369 V at ff) the pump alone gives about 9 ps at ss and 16 ps at ff, the
larger part of the static phase error that loop measured.

## Fix

A follower inside sl_cp now holds the dump node at the output: a pmos-input single-stage amplifier
with its inverting input on the dump node, 40 µA from pbias, and the dump capacitor as its dominant
pole. With an ideal follower in its place the same bench gives +0.56, +0.17 and −0.43 fC at ss, so the
remainder is the stacks' current mismatch and the switches' own charge. The transistor follower holds
the dump node within 13 mV of the output from 0.20 to 0.45 V at ss and within 21 mV at 0.50 V:

| Corner, code | Dump node after a 100 ns hold, at 0.20 / 0.35 / 0.50 V (mV from the output) | Net charge a pair (fC) | As time at the PFD (ps) |
|---|---|---|---|
| tt, 24 | +3.4 / −4.4 / −12.6 | +0.23 / −0.02 / −0.26 | +3.8 / −0.4 / −4.3 |
| ss, 37 | +9.5 / −4.2 / −21.1 | +0.63 / +0.15 / −0.57 | +6.8 / +1.6 / −6.2 |
| ff, 16 | +1.7 / −3.9 / −10.2 | +0.12 / −0.08 / −0.25 | +3.0 / −2.0 / −6.2 |

The first pair after the hold now leaves the same charge as the pairs before it, within 0.01 fC. Measured
in the loop filter 4 ns after that pair, it steps vctrl by +0.27, +0.06 and −0.25 mV at ss, against
+0.71, +0.13 and −0.49 mV before.

A first version used two followers in parallel, one with an nmos pair and one with a pmos pair, to
cover the whole window. It held the node within 9 mV everywhere, but the transient of the pump decks
with it and sl_bias (enable through 1 kΩ) stalled in ngspice with KLU, while the default solver ran
it normally. Either follower alone runs normally, so only the pmos one was kept.
