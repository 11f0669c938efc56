# Model runs around the logic

These runs close the real logic around the loop model from power-up with C1 at 0 V (doc/model.md).
Every figure here is the model's. They are separate runs outside CI of
`python3 model/power_up.py PARAMS --held --ramp` on the fit runs of the schematic blocks at tt, ss and
ff that tests/cases/logic_loop_*.json are generated from (`make logic-loops`, which writes
build/logic-loops/fit_C/spec/fit/C/params.json), with vlo at Rl = 76 kΩ, k at 25.0 and the gain span
counted over 128 cycles. The model's ring runs on the quadratic pieces of the fitted tables that
model/loopcalc.py reads. Each corner takes about three CPU minutes. `make model` runs them.

## Lock from power-up

| Loop | N = 12 | N = 16 |
|---|---|---|
| tt | 3.148 µs | 3.092 µs |
| ss | 3.148 µs | 3.052 µs |
| ff | 3.096 µs | 3.084 µs |

Each is the time from the first reference cycle to lock declared. The 128-cycle span adds about 0.9 µs
to the 2.2 to 2.8 µs of the 64-cycle span (runs on commit 80cc78e).

## Lock held for 100 µs with the band legs settling

After the bias wait the band-leg low-pass (1 MΩ, 30 pF) carries the rest of its error to the ring with
a 30 µs time constant. The model starts the ring 0.5 % off when fast falls, fast at N = 16 and slow at
N = 12, and lets the error decay while the loop is locked.

| Run | Lock | Cycles in lock | Flags | vctrl |
|---|---|---|---|---|
| held, tt, N = 16, +0.5 % (model) | 3.092 µs | 25,000, to 103.1 µs | 0 | 0.3279 to 0.3482 V |
| held, tt, N = 12, −0.5 % (model) | 3.148 µs | 25,000, to 103.1 µs | 0 | 0.3065 to 0.3113 V |
| held, ss, N = 16, +0.5 % (model) | 3.052 µs | 25,000, to 103.1 µs | 0 | 0.3831 to 0.3940 V |
| held, ss, N = 12, −0.5 % (model) | 3.148 µs | 25,000, to 103.1 µs | 0 | 0.2521 to 0.2577 V |
| held, ff, N = 16, +0.5 % (model) | 3.084 µs | 25,000, to 103.1 µs | 0 | 0.3523 to 0.3631 V |
| held, ff, N = 12, −0.5 % (model) | 3.096 µs | 25,000, to 103.1 µs | 0 | 0.4055 to 0.4105 V |

Lock held in all six, and vctrl stayed inside the control window as it moved with the band legs.

## Supply and temperature ramps in lock

sl_bias draws the band legs, the pump's unit current and the vhi replica from one flat reference, so
the calibrated gain should hold as temperature moves. The ring's drift at a fixed band and vctrl is
taken from the make drift run of the installed reference at each corner's lock point for N (doc/drift.md,
schematic: tt band 4 and band 2, ss band 5 and band 3, ff band 3 and band 1, at N = 16 and 12). The
model scales every band by that table's frequency at the ramp's supply and temperature over its
frequency at the fits' own point (tt 0.70 V and 25 °C, ss 0.665 V and 85 °C, ff 0.735 V and −40 °C),
linear between the measured points. The reference's current falls 4.9 % from −40 to 85 °C and rises
8.2 % from 0.665 to 0.735 V in the same run, and the pump's unit current, vlo and vhi follow it. These
figures are kept together in model/power_up.py (RING_DRIFT_GHZ and the two reference slopes).

Each run calibrates and locks at its first point, then ramps linearly over 2,500 reference cycles
(10 µs) to the second point and over 2,500 more to the third. "Cold to hot" stays at the fits' own
supply and goes from −40 °C through 22.5 °C to 85 °C, which is 6.25 °C/µs of model time, and "hot to
cold" runs the reverse. "From nominal" locks at 0.70 V and 25 °C, ramps to the slow end (0.665 V,
85 °C) and on to the fast end (0.735 V, −40 °C), and "from the slow end" goes to the fast end and back,
at up to 12.5 °C/µs and 7 mV/µs. A real part warms by a few degrees a second at most, so these ramps
are about a million times faster than anything the part will see, which makes them a much harder test
of tracking.

The logic calibrates with vlo, vhi and the pump's currents at the start's reference current, and the
pump stays at that current through the ramp, because tb/scilane_top.sv has no pump input. The
bandwidth at each end is worked out in model/power_up.py from the band and code that the logic chose,
with the pump at that end's reference current and the ring's gain at that end's lock voltage on the
fitted tuning tables (model/loopcalc.py, the corner's own R and C).

The runs are those named at the top, on the same fits.

The temperature ramps are the case that matters for a part that calibrates once and then runs.

| Run | Band, code | Tables' band, code | vctrl (V) | Cycles outside the window | Losses of lock | Searches | Bandwidth at the start (MHz) | Bandwidth at the end (MHz) |
|---|---|---|---|---|---|---|---|---|
| cold to hot, tt, N = 12 (model) | 2, 17 | 2, 17 | 0.2966 to 0.3083 | 0 | 0 | 0 | 9.55 | 8.66 |
| hot to cold, tt, N = 12 (model) | 2, 18 | 2, 18 | 0.2965 to 0.3083 | 0 | 0 | 0 | 9.24 | 10.21 |
| cold to hot, tt, N = 16 (model) | 4, 23 | 4, 24 | 0.3333 to 0.3479 | 0 | 0 | 0 | 8.93 | 8.07 |
| hot to cold, tt, N = 16 (model) | 4, 25 | 4, 24 | 0.3334 to 0.3479 | 0 | 0 | 0 | 8.86 | 9.83 |
| cold to hot, ss, N = 12 (model) | 3, 21 | 3, 21 | 0.2520 to 0.2592 | 0 | 0 | 0 | 9.83 | 9.33 |
| hot to cold, ss, N = 12 (model) | 3, 22 | 3, 22 | 0.2519 to 0.2592 | 0 | 0 | 0 | 9.87 | 10.40 |
| cold to hot, ss, N = 16 (model) | 5, 29 | 5, 29 | 0.3383 to 0.3942 | 0 | 0 | 0 | 9.04 | 7.01 |
| hot to cold, ss, N = 16 (model) | 5, 31 | 5, 31 | 0.3385 to 0.3944 | 0 | 0 | 0 | 7.56 | 9.80 |
| cold to hot, ff, N = 12 (model) | 1, 14 | 1, 14 | 0.3817 to 0.4053 | 0 | 0 | 0 | 8.66 | 8.91 |
| hot to cold, ff, N = 12 (model) | 1, 14 | 1, 14 | 0.3816 to 0.4052 | 0 | 0 | 0 | 8.91 | 8.66 |
| cold to hot, ff, N = 16 (model) | 3, 20 | 3, 20 | 0.3535 to 0.3641 | 0 | 0 | 0 | 9.50 | 9.27 |
| hot to cold, ff, N = 16 (model) | 3, 21 | 3, 21 | 0.3535 to 0.3641 | 0 | 0 | 0 | 9.76 | 10.00 |

The ramps across the supply range as well follow.

| Run | Band, code | Tables' band, code | vctrl (V) | Cycles outside the window | Losses of lock | Searches | Bandwidth at the start (MHz) | Bandwidth at the end (MHz) |
|---|---|---|---|---|---|---|---|---|
| from nominal, tt, N = 12 (model) | 2, 17 | 2, 17 | 0.2892 to 0.3308 | 0 | 0 | 0 | 9.33 | 9.28 |
| from the slow end, tt, N = 12 (model) | 2, 19 | 2, 18 | 0.2891 to 0.3309 | 0 | 0 | 0 | 9.52 | 9.52 |
| from nominal, tt, N = 16 (model) | 4, 24 | 4, 24 | 0.3404 to 0.3589 | 0 | 0 | 0 | 8.68 | 9.59 |
| from the slow end, tt, N = 16 (model) | 4, 27 | 4, 26 | 0.3403 to 0.3589 | 0 | 0 | 0 | 8.92 | 8.92 |
| from nominal, ss, N = 12 (model) | 3, 21 | 3, 21 | 0.2501 to 0.2528 | 0 | 0 | 0 | 10.12 | 10.88 |
| from the slow end, ss, N = 12 (model) | 3, 22 | 3, 22 | 0.2519 to 0.2528 | 0 | 0 | 0 | 9.87 | 9.87 |
| from nominal, ss, N = 16 (model) | 5, 29 | 5, 29 | 0.3013 to 0.3941 | 0 | 0 | 0 | 8.99 | 10.62 |
| from the slow end, ss, N = 16 (model) | 5, 31 | 5, 31 | 0.3011 to 0.3944 | 0 | 0 | 0 | 7.56 | 7.56 |
| from nominal, ff, N = 12 (model) | 1, 14 | 1, 14 | 0.3414 to 0.4048 | 0 | 0 | 0 | 9.22 | 8.66 |
| from the slow end, ff, N = 12 (model) | 1, 15 | 1, 15 | 0.3413 to 0.4050 | 0 | 0 | 0 | 10.10 | 10.10 |
| from nominal, ff, N = 16 (model) | 3, 22 | 3, 21 | 0.3365 to 0.3632 | 0 | 0 | 0 | 10.28 | 10.51 |
| from the slow end, ff, N = 16 (model) | 3, 23 | 3, 23 | 0.3365 to 0.3632 | 0 | 0 | 0 | 10.38 | 10.38 |

Lock held in all 24 runs, with no loss of lock, no new band search and vctrl inside the window in
every cycle. vctrl moved by 0.007 to 0.056 V over temperature and by up to 0.093 V across the supply
range (ss, N = 16, from nominal and from the slow end, 0.301 to 0.394 V), well inside one band. The
bandwidth at the ends lies between 7.01 and 10.40 MHz over temperature and between 7.56 and 10.88 MHz
across the supply range as well, so a part calibrated at either end of the range keeps its loop inside
6 to 14 MHz at the other.

The logic in the model now counts a ring on the same tables as bench model's rule, so its code lies
within one of the rule's at every start (the rule works on the exact frequencies, the logic on whole
counts of two 128-cycle windows). Before, the model's ring ran on one quadratic a band over the whole
window, which missed the tables near vlo by up to 106 MHz, so its codes ran up to 43 % above the
rule's, and two supply ramps at ff, N = 16, left the window at 14.46 and 15.00 MHz (runs on commit
871cad6, with the drift of the trial reference).
