# Band-leg low-pass settles too slowly for the bias wait

The low-pass on nband and pband is bypassed while fast is high, but the 30 pF capacitor was charged by
the 20 uA reference branch itself. The first bypass pass gates (two-fin lvt) added tens of kilohms as
well. In the preset bench at tt, with fast released 200 ns after the end of the 1 us supply ramp,
nband was still 63 mV and pband 91 mV away from their diode nodes. After the release the error decays
only with the 30 us time constant of the low-pass.

Widening the pass gates to eight-fin slvt devices was not enough. The branch current alone then
limited the charge, and nband needed 0.74 us and pband 0.95 us to come within 0.5 mV (bias alone from
a 1 us ramp, tt, schematic).

## Fix

While fast is high, sixteen copies of each reference branch are switched onto nraw and praw. Each copy
has its own current source on pbias or nbias and its own diode, so it holds the diode node at the
reference's current density while it supplies 320 uA to charge the capacitor. The diodes are switched
at the gate, which carries no DC current. The current sources are switched in the drain, and the
reference branches carry an always-on device of one sixteenth the size so that both see the same drop.
The copies join the diode nodes rather than the filter nodes, so their leakage with fast low lands on a
low-impedance node and not on the 1 Mohm resistor. The bypass pass gates were widened to 24 fins so
that the charge reaches the capacitors. With fast low the copies draw no current and the low-pass is
unchanged.

The first version kept the eight-fin pass gates and lvt drain switches. At ss the pass gates limited
the charge and the error at release was -5.4 mV on nband and 3.6 mV on pband, and the lvt switches
leaked 70 nA into nraw with fast low. The 24-fin pass gates and rvt switches fixed both.

An OTA follower was not built. A single stage at l=40n was expected to have a gain of a few tens,
which would leave several millivolts of error on a 0.45 V output.

## Results

The benches/bias_settle.sp deck runs sl_bias alone with the ring's band-leg loads, a 100 ns supply
ramp and fast released 200 ns after the ramp. Errors are from the operating point of the same deck
with fast low, schematic.

| Corner | nband error at release (mV) | pband error at release (mV) | nband error at 1.5 us (mV) | pband error at 1.5 us (mV) | Power, fast low (uW) |
|---|---|---|---|---|---|
| tt | 0.06 | -0.17 | 0.06 | -0.16 | 38.1 |
| ss | -0.10 | -0.21 | -0.10 | -0.20 | 34.9 |
| ff | 0.05 | -0.09 | 0.05 | -0.09 | 41.1 |

Both nodes come within 0.5 mV of their final values 73 to 80 ns after the ramp at tt, 136 ns at ss and
33 to 39 ns at ff. While fast is high the bias draws about 490 uW at tt.

With fast low, the off copies leak 2.6 nA into nraw and 1.7 nA out of praw at tt, and 40 nA and 15 nA
at ss. This moves the diode nodes by at most about 0.2 mV and is included in the errors above. The
drop across the always-on drain devices lowers nband by 0.6 mV at tt (1.4 mV at ss) and raises pband
by 0.5 mV at tt (1.4 mV at ss) from their former values. nbias, pbias, vlo and vhi are unchanged
within 0.03 mV (DC operating point, bias alone, all three corners).
