# Model runs around the logic

These runs close the real logic around the loop model from power-up with C1 at 0 V (doc/model.md),
on the loops typed in from the model bench's fits (tests/cases/logic_loop_tt.json and the others,
schematic blocks). Every figure here is the model's, from separate runs outside CI of
`python3 model/power_up.py PARAMS --held --ramp` on commit 80cc78e, which take about a CPU minute for
each held run and 15 CPU seconds for each ramp. `make model` runs the same.

## Lock from power-up

| Loop | N = 12 | N = 16 |
|---|---|---|
| tt | 2.268 µs | 2.200 µs |
| ss | 2.572 µs | 2.844 µs |
| ff | 2.172 µs | 2.172 µs |

Each is the time from the first reference cycle to lock declared, with the band legs 0.5 % off when fast
falls (run power-up, model). Bench model of the sign-off run of commit 359f8cf, on its own fits, gave
2.27, 2.57 and 2.27 µs at tt, ss and ff, worse of both N.

## Lock held for 100 µs with the band legs settling

After the bias wait the band-leg low-pass (1 MΩ, 30 pF) carries the rest of its error to the ring with
a 30 µs time constant. The model starts the ring 0.5 % off when fast falls, fast at N = 16 and slow at
N = 12, and lets the error decay while the loop is locked.

| Run | Lock | Cycles in lock | Flags | vctrl |
|---|---|---|---|---|
| held, tt, N = 16, +0.5 % (model) | 2.200 µs | 25,000, to 102.2 µs | 0 | 0.3388 to 0.3747 V |
| held, tt, N = 12, −0.5 % (model) | 2.268 µs | 25,000, to 102.3 µs | 0 | 0.2562 to 0.2650 V |

Lock held in both, and vctrl stayed inside the pump's window (0.118 to 0.586 V at tt) as it moved with
the band legs.

## Supply and temperature ramp in lock

The ring's drift was not measured when these ran (doc/drift.md has it now), so it is stated at a fixed
band, vctrl and leg current: +1 % of frequency for +1 % of supply, and 2 % over −40 to 85 °C, faster
when cold. The slow end (−5 %, 85 °C) then runs the ring at 0.9409 of its frequency at 0.70 V and 25 °C,
and the fast end (+5 %, −40 °C) at 1.0609. Each run locks, then ramps linearly over 2,500 reference
cycles (10 µs) to the next point and over 2,500 more to the last. "From nominal" locks at 0.70 V and 25
°C and ramps to the slow end and on to the fast end. "From the slow end" locks there and ramps to the
fast end and back.

| Run | Band | vctrl | Cycles outside the window | Losses of lock |
|---|---|---|---|---|
| ramp from nominal, tt, N = 12 (model) | 1 | 0.1407 to 0.3763 V | 0 | 0 |
| ramp from the slow end, tt, N = 12 (model) | 1 | 0.1401 to 0.3770 V | 0 | 0 |
| ramp from nominal, tt, N = 16 (model) | 3 | 0.2215 to 0.5332 V | 0 | 0 |
| ramp from the slow end, tt, N = 16 (model) | 4 | −0.0870 to 0.2788 V | 2,854 | 0 |
| ramp from nominal, ss, N = 12 (model) | 0 | 0.2249 to 0.4349 V | 0 | 0 |
| ramp from the slow end, ss, N = 12 (model) | 0 | 0.2245 to 0.4356 V | 0 | 0 |
| ramp from nominal, ss, N = 16 (model) | 3 | 0.1171 to 0.4081 V | 512 | 0 |
| ramp from the slow end, ss, N = 16 (model) | 3 | 0.1166 to 0.4090 V | 1,059 | 0 |
| ramp from nominal, ff, N = 12 (model) | 2 | 0.2533 to 0.4905 V | 0 | 0 |
| ramp from the slow end, ff, N = 12 (model) | 2 | 0.2526 to 0.4910 V | 0 | 0 |
| ramp from nominal, ff, N = 16 (model) | 4 | 0.3415 to 0.6275 V | 457 | 0 |
| ramp from the slow end, ff, N = 16 (model) | 5 | −0.1255 to 0.3944 V | 1,460 | 0 |

The monitor kept lock in every run, but at N = 16 vctrl left the pump's window at every loop
(0.118 to 0.586 V at tt, 0.167 to 0.518 V at ss, 0.087 to 0.611 V at ff). Note that the model has no
rail at vctrl and holds the pump's currents flat beyond the fitted range, so lock outside the window
is not evidence that the part keeps it: locked at the slow end, the fast end asked for −0.087 V at tt
and −0.126 V at ff. The stated drift of 12.8 % end to end moved vctrl by 0.31 V at tt, N = 16, more
than the room that one band leaves around the lock point. So the band-leg current must track supply
and temperature, or the band overlap must grow, as the design review's case T3 says.
