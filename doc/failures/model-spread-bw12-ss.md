# Bandwidth at N = 12 under the passive spread at ss

## What happened

The loop calculation's passive spread now takes the ring's own tables at R and C of 0.8 and 1.2, the
pump's unit current as 1/R and vlo and vhi held (doc/model.md, Passive spread). Bench model on the
schematic blocks, separate runs outside CI of

```
signoff sim signoff/scilane.toml model --corner ss --out build/spread/model_ss
```

and likewise tt and ff, gave bw12 = 5.72 MHz at ss, under the 6 MHz that bw_n12 asks. tt and ff stay
inside 6 to 14 MHz, and every margin holds.

| Corner | bw12, min to max (MHz) | bw16, min to max (MHz) | pm12, pm16 (deg) |
|---|---|---|---|
| tt | 8.08 to 9.53 | 8.31 to 9.46 | 65.5, 65.6 |
| ss | 5.72 to 10.41 | 7.23 to 10.42 | 62.9, 66.0 |
| ff | 7.86 to 11.12 | 7.25 to 10.00 | 65.4, 65.9 |

## Cause

With R and C at 0.8 of nominal at ss the ring runs 1.5 times the band current of ss, and at N = 12
the search keeps band 1, which counts 94 at vlo (2.957 GHz), so the lock point falls at 0.226 V, on
the flat foot of the curve. There Kvco is 2.05 GHz/V, while the span of 37 counts over vlo to vhi
averages 2.73 GHz/V, so the code comes out a quarter low (16). With C at 1.2 the calibrated code gives
6.09 MHz and the code one step low (15) 5.72 MHz. The old rule kept the corner's own ring for every R
and C case (band 3 at N = 12, with a span scaled by R), so it never reached this lock point.

## Attempts

None on the design yet. The loop calculation rerun on the three runs' params.json with K_GAIN at 27
in place of 25 (a separate run outside CI, model only) gives bw12 6.48 to 11.73 MHz and bw16 7.75 to
11.12 MHz over tt, ss and ff with every margin at 64.1° or more. k is held in K_GAIN and in the
logic's K_RESET together, so it has not been changed. The band choice's margin rule, which moves a
lock point that lies within a count of vlo to the band below, is not in the loop calculation. It does
not act here, because band 1's count lies two below the target.
