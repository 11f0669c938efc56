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

Every figure is from the model fitted on the schematic netlists. The wscale = 1 column is bench model in
the sign-off run of commit 80cc78e, and the wscale = 2 column is `signoff sim benches/wire2x.toml model
--corner tt2` (and ss2, ff2) on the same netlists.

| Corner | Figure | Limit | wscale 1 | wscale 2 | Margin 1 | Margin 2 | Move |
|---|---|---|---|---|---|---|---|
| tt | fmin_ghz (GHz) | ≤ 2.9 | 2.4048 | 2.4015 | 0.495 | 0.499 | +0.003 |
| tt | fmax_ghz (GHz) | ≥ 4.1 | 5.8248 | 5.8234 | 1.725 | 1.723 | −0.001 |
| tt | overlap_pct (%) | ≥ 10 | 37.87 | 37.51 | 27.87 | 27.51 | −0.36 |
| tt | bw12_mhz (MHz) | 6 to 14 | 8.236 | 8.237 | 2.236 | 2.237 | 0.000 |
| tt | bw16_mhz (MHz) | 6 to 14 | 7.165 | 7.150 | 1.165 | 1.150 | −0.015 |
| tt | pm12_deg (deg) | ≥ 55 | 65.60 | 65.60 | 10.60 | 10.60 | 0.00 |
| tt | pm16_deg (deg) | ≥ 55 | 64.83 | 64.82 | 9.83 | 9.82 | −0.01 |
| tt | lock_us (µs) | ≤ 4 | 2.268 | 2.268 | 1.732 | 1.732 | 0.000 |
| ss | fmin_ghz (GHz) | ≤ 2.9 | 2.7381 | 2.7336 | 0.162 | 0.166 | +0.005 |
| ss | fmax_ghz (GHz) | ≥ 4.1 | 5.6929 | 5.6874 | 1.593 | 1.587 | −0.006 |
| ss | overlap_pct (%) | ≥ 10 | 31.35 | 31.13 | 21.35 | 21.13 | −0.22 |
| ss | bw12_mhz (MHz) | 6 to 14 | 8.446 | 8.359 | 2.446 | 2.359 | −0.087 |
| ss | bw16_mhz (MHz) | 6 to 14 | 9.307 | 11.309 | 3.307 | 2.691 | −0.617 |
| ss | pm12_deg (deg) | ≥ 55 | 65.70 | 65.66 | 10.70 | 10.66 | −0.04 |
| ss | pm16_deg (deg) | ≥ 55 | 66.00 | 65.43 | 11.00 | 10.43 | −0.57 |
| ss | lock_us (µs) | ≤ 4 | 2.572 | no lock | 1.428 | fails | fails |
| ff | fmin_ghz (GHz) | ≤ 2.9 | 1.7765 | 1.7749 | 1.123 | 1.125 | +0.002 |
| ff | fmax_ghz (GHz) | ≥ 4.1 | 5.3611 | 5.3633 | 1.261 | 1.263 | +0.002 |
| ff | overlap_pct (%) | ≥ 10 | 36.01 | 35.57 | 26.01 | 25.57 | −0.44 |
| ff | bw12_mhz (MHz) | 6 to 14 | 13.442 | 13.458 | 0.558 | 0.542 | −0.016 |
| ff | bw16_mhz (MHz) | 6 to 14 | 6.347 | 6.344 | 0.347 | 0.344 | −0.003 |
| ff | pm12_deg (deg) | ≥ 55 | 65.17 | 65.15 | 10.17 | 10.15 | −0.01 |
| ff | pm16_deg (deg) | ≥ 55 | 64.61 | 64.61 | 9.61 | 9.61 | 0.00 |
| ff | lock_us (µs) | ≤ 4 | 2.844 | 2.844 | 1.156 | 1.156 | 0.000 |

The model bench of commit 80cc78e did not print rj_ps yet, so the ss row for random jitter has no
figure at either wscale.

At ss2 bench model stopped at the lock from power-up, so it printed no figures. The logic around the
model did not lock at N = 16 within 20 µs: the band search ended at band 2 with cal_fail raised, while
the fitted loop locks in band 3 at 0.260 V. The other ss2 figures in the table were computed from that
run's fitted parameters with the bench's own loop calculation, without ngspice. The same logic locks
at ss with wscale = 1 in 2.17 µs at N = 16.

The ring frequencies move by at most 6 MHz, because 0.15 fF is small beside the ring's own gate load.
The delays move much more at ss2. The spine rises from 126 to 189 ps, the divider from 82 to 107 ps
and the PFD reset pulse from 54 to 72 ps.

## Not run

The loop bench and the block benches were not run at wscale = 2 in this pass.
