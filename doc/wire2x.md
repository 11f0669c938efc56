# Doubled wire loads

The specification's wire loads are 0.15 fF on every local net and 4 fF on every spine segment, both
multiplied by wscale, which is 1 at the sign-off corners. benches/wire2x.toml holds the corners tt2,
ss2 and ff2, which equal tt, ss and ff except for wscale = 2, together with bench model and the block
benches of benches/blocks.toml. It is kept out of CI and out of the sign-off, and no row is judged there.
`make wire2x` runs bench model at the three corners and prints each figure's margin to its row with
benches/wire2x.py.

The model's fit knows its corners by the sign-off names, so the bench command hands it tt, ss or ff
while the header keeps wscale = 2. The margin is the distance to the nearer limit of the row, negative
outside, and the move is the margin at wscale = 2 less the margin at wscale = 1.

## Model figures

Every figure is from the model fitted on the schematic netlists of this commit. The wscale = 1 column is
the model bench's fit runs that the logic bench's loops are generated from (`make logic-loops`,
build/logic-loops/fit_C), and the wscale = 2 column is `signoff sim benches/wire2x.toml model --corner
tt2` (and ss2, ff2) on the same netlists; both are separate runs outside CI, compared with
`python3 benches/wire2x.py --corner C BASE_LOG WIDE_LOG`.

| Corner | Figure | Limit | wscale 1 | wscale 2 | Move | Move (%) |
|---|---|---|---|---|---|---|
| tt | fmin_ghz (GHz) | ≤ 2.9 | 1.74 | 1.738 | −0.0021 | −0.12 |
| tt | fmax_ghz (GHz) | ≥ 4.1 | 5.651 | 5.651 | −0.0007 | −0.01 |
| tt | overlap_pct (%) | ≥ 10 | 43.52 | 43.22 | −0.299 | −0.69 |
| tt | bw12_mhz (MHz) | 6 to 14 | 8.706 | 11.26 | +2.55 | +29.29 |
| tt | bw16_mhz (MHz) | 6 to 14 | 8.358 | 8.284 | −0.0745 | −0.89 |
| tt | pm12_deg (deg) | ≥ 55 | 65.64 | 65.48 | −0.161 | −0.25 |
| tt | pm16_deg (deg) | ≥ 55 | 65.66 | 65.62 | −0.037 | −0.06 |
| tt | lock_us (us) | ≤ 4 | 3.148 | 3.176 | +0.028 | +0.89 |
| ss | fmin_ghz (GHz) | ≤ 2.9 | 1.697 | 1.695 | −0.0025 | −0.15 |
| ss | fmax_ghz (GHz) | ≥ 4.1 | 4.837 | 4.835 | −0.0024 | −0.05 |
| ss | overlap_pct (%) | ≥ 10 | 40.13 | 40.02 | −0.111 | −0.28 |
| ss | bw12_mhz (MHz) | 6 to 14 | 9.11 | 9.114 | +0.0034 | +0.04 |
| ss | bw16_mhz (MHz) | 6 to 14 | 7.063 | 7.039 | −0.0238 | −0.34 |
| ss | pm12_deg (deg) | ≥ 55 | 65.99 | 66 | +0.001 | +0.00 |
| ss | pm16_deg (deg) | ≥ 55 | 64.73 | 64.71 | −0.0234 | −0.04 |
| ss | rj_ps (ps) | ≤ 5 | 1.47 | 1.482 | +0.0117 | +0.80 |
| ss | lock_us (us) | ≤ 4 | 3.148 | 3.356 | +0.208 | +6.61 |
| ff | fmin_ghz (GHz) | ≤ 2.9 | 1.743 | 1.741 | −0.0015 | −0.09 |
| ff | fmax_ghz (GHz) | ≥ 4.1 | 6.605 | 6.607 | +0.0013 | +0.02 |
| ff | overlap_pct (%) | ≥ 10 | 42.16 | 41.85 | −0.309 | −0.73 |
| ff | bw12_mhz (MHz) | 6 to 14 | 7.862 | 7.85 | −0.0117 | −0.15 |
| ff | bw16_mhz (MHz) | 6 to 14 | 12.07 | 12.14 | +0.0699 | +0.58 |
| ff | pm12_deg (deg) | ≥ 55 | 65.38 | 65.37 | −0.0076 | −0.01 |
| ff | pm16_deg (deg) | ≥ 55 | 64.75 | 64.69 | −0.0629 | −0.10 |
| ff | lock_us (us) | ≤ 4 | 3.096 | 3.08 | −0.016 | −0.52 |

Every figure stays inside its row at wscale = 2, and the model calibrates and locks from power-up at
all three, ss2 included, in 3.36 µs or less. A bandwidth row reports the end of its range nearer a
limit, so the tt row at N = 12 jumps from 8.71 to 11.26 MHz although the range itself moves only from
8.71–11.07 to 8.84–11.26 MHz. The ring frequencies move by at most 3 MHz, because 0.15 fF is small
beside the ring's own gate load.

Before the flat reference and the 128-cycle span, bench model at ss2 stopped at the lock from
power-up: the band search ended at band 2 with cal_fail, because vlo to vtop spanned only 0.24 V at ss
(run of commit 80cc78e). vlo is now 0.201 V and vtop 0.505 V at ss, and that stop is gone.

## Not run

The loop bench and the block benches were not run at wscale = 2.
