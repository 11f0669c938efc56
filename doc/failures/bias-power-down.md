# Power-down bench stopped at the core's start

The first power_down deck used trap integration with a 2 ns maximum step. At tt it stopped with
"Timestep too small" at 100.24 ns, 0.22 ns after the en edge, naming the node en. The name was
misleading. With en driven straight from its source instead of through 1 kΩ, and with fast held low
until 110 ns, the deck stopped at the same point. The stop came as the constant-gm core started, when
ncore rose from 0.02 to 0.27 V and pcore fell from 0.72 to 0.42 V within 0.3 ns. Trap ran through
that start at a 100 ps or 20 ps maximum step, but 306 µs at 100 ps is about three million steps.

Gear integration ran through the core's start at the 2 ns step at tt and ss. At ff it stopped 27 ns
after en rose, while the vtop replica switched on and vtop rose from near 0 to 0.59 V within about
5 ns. Trap stopped at ff even at a 100 ps step, 0.14 ns after the en edge. Gear ran through at ff at
1 ns and at 0.5 ns, and so did gear with trtol = 1 at 2 ns, though not at 4 ns.

A second fault was found while comparing the methods. When fast falls, the switch-off kicks pbias up
by 46 mV and vhi down by 258 mV (tt), and both recover with a time constant of about 1.1 ns. At a 2 ns
step gear read vhi 1.6 mV off at the 5 ns reading.

## Fix

The deck integrates with gear at a 1 ns maximum step, the step of bias_settle. The fast source also
carries twelve extra corners over the 8 ns after each release. Each corner is a breakpoint, so the step
there stays at a fraction of a nanosecond.

Every run in this note other than the bench itself is a separate run outside CI. Each is the run.sp
that `signoff sim benches/blocks.toml power_down --corner C --out build/powerdown/C` writes, with the
changes named, run with `ngspice -b run.sp` in the same folder. In the table below the transient is cut
at 1.3 µs, the reference is gear at 100 ps, and readings are 5 ns after fast falls (schematic).

| Corner | Run | nband (mV) | pband (mV) | vhi (mV) | nband and pband within 0.5 mV of their values at 1.29 µs, from en rising (ns) |
|---|---|---|---|---|---|
| tt | gear, 100 ps (reference) | 439.522 | 223.924 | 391.364 | 137.8, 144.2 |
| tt | trap, 100 ps | 439.536 | 223.951 | 391.378 | 138.1, 143.5 |
| tt | gear, 2 ns, no corners | 439.523 | 223.924 | 392.985 | 137.3, 143.7 |
| tt | gear, 1 ns, with corners | 439.522 | 223.923 | 391.382 | 137.6, 144.1 |
| ff | gear, 100 ps (reference) | 441.925 | 250.967 | 411.765 | 86.7, 91.5 |
| ff | gear, 1 ns, with corners | 441.925 | 250.967 | 411.774 | 86.5, 91.2 |
