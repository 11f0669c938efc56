# Model runs around the logic

These runs close the real logic around the loop model from power-up with C1 at 0 V (doc/model.md).
Every figure here is the model's. They are separate runs outside CI of
`python3 model/power_up.py build/logic-loops/fit_C/spec/fit/C/params.json --held --ramp` for C = tt, ss
and ff, on the fits of the schematic blocks made by
`signoff sim benches/blocks.toml fit --corner C --out build/logic-loops/fit_C`, the same fits that
tests/cases/logic_loop_*.json are generated from (`make logic-loops`). The ring has its fine legs at 62
and 124 fins, vlo sits at Rl = 76 kΩ, k is 22.0, the gain span is counted over 128 cycles and the band
choice keeps a drift margin of 9 counts. The model's ring runs on the quadratic pieces of the fitted
tables that model/loopcalc.py reads. Each corner takes about three CPU minutes. `make model` makes the
same run at one corner on the fit of `make fit`.

## Lock from power-up

| Loop | N = 12 | N = 16 |
|---|---|---|
| tt | 3.456 µs | 3.204 µs |
| ss | 3.456 µs | 3.148 µs |
| ff | 3.148 µs | 3.204 µs |

Each is the time from the first reference cycle to lock declared, with the ring starting 0.5 % fast at
both N. The worse of the two N (model.lock_us) is 3.456 µs at tt and ss and 3.204 µs at ff.

## Lock held for 100 µs with the band legs settling

After the bias wait the band-leg low-pass (1 MΩ, 30 pF) carries the rest of its error to the ring with
a 30 µs time constant. The model starts the ring 0.5 % off when fast falls, fast at N = 16 and slow at
N = 12, and lets the error decay while the loop is locked.

| Run | Lock | Cycles in lock | Flags | vctrl |
|---|---|---|---|---|
| held, tt, N = 16, +0.5 % (model) | 3.204 µs | 25,000, to 103.2 µs | 0 | 0.3024 to 0.3099 V |
| held, tt, N = 12, −0.5 % (model) | 3.440 µs | 25,000, to 103.4 µs | 0 | 0.3924 to 0.3994 V |
| held, ss, N = 16, +0.5 % (model) | 3.148 µs | 25,000, to 103.1 µs | 0 | 0.3085 to 0.3267 V |
| held, ss, N = 12, −0.5 % (model) | 3.476 µs | 25,000, to 103.5 µs | 0 | 0.3447 to 0.3530 V |
| held, ff, N = 16, +0.5 % (model) | 3.204 µs | 25,000, to 103.2 µs | 0 | 0.3214 to 0.3259 V |
| held, ff, N = 12, −0.5 % (model) | 3.296 µs | 25,000, to 103.3 µs | 0 | 0.3484 to 0.3509 V |

Lock held in all six, and vctrl stayed inside the control window as it moved with the band legs. At
N = 12 the lock times differ from those above, because here the ring starts 0.5 % slow.

## Supply and temperature ramps in lock

sl_bias draws the band legs, the pump's unit current and the vhi replica from one flat reference, so
the calibrated gain should hold as temperature moves. The ring's drift at a fixed band and vctrl is
taken from the make drift run of the installed reference at each corner's lock point for N (doc/drift.md,
schematic: tt band 4 and band 1, ss band 5 and band 2, ff band 3 and band 1, at N = 16 and 12). The
model scales every band by that table's frequency at the ramp's supply and temperature over its
frequency at the fits' own point (tt 0.70 V and 25 °C, ss 0.665 V and 85 °C, ff 0.735 V and −40 °C),
linear between the measured points. The reference's current falls 4.9 % (5.0 % at tt) from −40 to
85 °C and rises 8.2 % from 0.665 to 0.735 V in the same run. The model moves the pump's unit current,
vlo and vhi with it, by 4.9 % and 8.2 % at every corner. These figures are kept together in
model/power_up.py (RING_DRIFT_GHZ and the two reference slopes).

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
| cold to hot, tt, N = 12 (model) | 1, 10 | 1, 9 | 0.3895 to 0.3954 | 0 | 0 | 0 | 7.60 | 7.40 |
| hot to cold, tt, N = 12 (model) | 1, 10 | 1, 10 | 0.3894 to 0.3954 | 0 | 0 | 0 | 7.40 | 7.60 |
| cold to hot, tt, N = 16 (model) | 4, 14 | 4, 14 | 0.3055 to 0.3098 | 0 | 0 | 0 | 9.77 | 9.19 |
| hot to cold, tt, N = 16 (model) | 4, 14 | 4, 14 | 0.3055 to 0.3098 | 0 | 0 | 0 | 9.19 | 9.77 |
| cold to hot, ss, N = 12 (model) | 2, 12 | 2, 12 | 0.3451 to 0.3509 | 0 | 0 | 0 | 8.20 | 7.62 |
| hot to cold, ss, N = 12 (model) | 2, 13 | 2, 13 | 0.3451 to 0.3509 | 0 | 0 | 0 | 8.36 | 9.02 |
| cold to hot, ss, N = 16 (model) | 5, 17 | 5, 17 | 0.3050 to 0.3269 | 0 | 0 | 0 | 9.29 | 7.99 |
| hot to cold, ss, N = 16 (model) | 5, 19 | 5, 19 | 0.3051 to 0.3270 | 0 | 0 | 0 | 9.11 | 10.62 |
| cold to hot, ff, N = 12 (model) | 1, 8 | 1, 8 | 0.3320 to 0.3483 | 0 | 0 | 0 | 9.74 | 10.04 |
| hot to cold, ff, N = 12 (model) | 1, 8 | 1, 8 | 0.3320 to 0.3483 | 0 | 0 | 0 | 10.04 | 9.74 |
| cold to hot, ff, N = 16 (model) | 3, 11 | 3, 12 | 0.3160 to 0.3260 | 0 | 0 | 0 | 9.88 | 9.77 |
| hot to cold, ff, N = 16 (model) | 3, 12 | 3, 12 | 0.3159 to 0.3260 | 0 | 0 | 0 | 10.72 | 10.85 |

The ramps across the supply range as well follow.

| Run | Band, code | Tables' band, code | vctrl (V) | Cycles outside the window | Losses of lock | Searches | Bandwidth at the start (MHz) | Bandwidth at the end (MHz) |
|---|---|---|---|---|---|---|---|---|
| from nominal, tt, N = 12 (model) | 1, 10 | 1, 10 | 0.3774 to 0.4212 | 0 | 0 | 0 | 7.38 | 6.88 |
| from the slow end, tt, N = 12 (model) | 1, 10 | 1, 10 | 0.3773 to 0.4214 | 0 | 0 | 0 | 7.52 | 7.52 |
| from nominal, tt, N = 16 (model) | 4, 14 | 4, 14 | 0.3100 to 0.3117 | 0 | 0 | 0 | 9.31 | 9.97 |
| from the slow end, tt, N = 16 (model) | 4, 15 | 4, 15 | 0.3100 to 0.3117 | 0 | 0 | 0 | 9.36 | 9.36 |
| from nominal, ss, N = 12 (model) | 2, 12 | 2, 12 | 0.3485 to 0.3656 | 0 | 0 | 0 | 7.97 | 8.19 |
| from the slow end, ss, N = 12 (model) | 2, 13 | 2, 13 | 0.3485 to 0.3656 | 0 | 0 | 0 | 8.36 | 8.36 |
| from nominal, ss, N = 16 (model) | 5, 17 | 5, 17 | 0.2871 to 0.3268 | 0 | 0 | 0 | 9.36 | 9.13 |
| from the slow end, ss, N = 16 (model) | 5, 19 | 5, 19 | 0.2871 to 0.3270 | 0 | 0 | 0 | 9.11 | 9.11 |
| from nominal, ff, N = 12 (model) | 1, 8 | 1, 8 | 0.3077 to 0.3480 | 0 | 0 | 0 | 10.28 | 9.74 |
| from the slow end, ff, N = 12 (model) | 1, 9 | 1, 9 | 0.3077 to 0.3481 | 0 | 0 | 0 | 11.93 | 11.93 |
| from nominal, ff, N = 16 (model) | 3, 12 | 3, 12 | 0.3030 to 0.3258 | 0 | 0 | 0 | 10.70 | 10.85 |
| from the slow end, ff, N = 16 (model) | 3, 13 | 3, 14 | 0.3030 to 0.3259 | 0 | 0 | 0 | 7.74 | 7.74 |

Lock held in all 24 runs, with no loss of lock, no new band search and vctrl inside the window in
every cycle. vctrl moved by 0.004 to 0.022 V over temperature and by up to 0.044 V across the supply
range (tt, N = 12, from nominal and from the slow end, 0.377 to 0.421 V), well inside one band. The
bandwidth at the ends lies between 7.40 and 10.85 MHz over temperature and between 6.88 and 11.93 MHz
across the supply range as well, so a part calibrated at either end of the range keeps its loop inside
6 to 14 MHz at the other.

The logic in the model counts a ring on the same tables as bench model's rule, so its band is the
rule's in all 24 runs and its code lies within one of the rule's at every start (the rule works on the
exact frequencies, the logic on whole counts of two 128-cycle windows). The codes differ by one in
three runs, cold to hot at tt with N = 12 and at ff with N = 16, and from the slow end at ff with
N = 16.
