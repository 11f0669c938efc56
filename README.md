# Scilane

Scilane is an eight-phase receive-clock PLL for a four-lane 8 Gb/s serial receiver, designed at
transistor level on the ASAP7 predictive 7 nm FinFET kit (0.70 V ±5 %, −40 to 85 °C). It multiplies a
250 MHz reference to 4.0 GHz (N = 16) or 3.0 GHz (N = 12) and drives eight phases, 45° apart, to four
lane taps. It is a zero-delay loop: the feedback is taken at the far end of the clock spine, so the last
lane tap lines up with the reference pin whatever the spine, divider and corner delays.

## Block diagram

```
 ref pin ──▶ REFBUF ──┬──▶ REPLICA flop ─────────────────▶ ref_r ──┐
                      └──▶ sampler clock                            PFD ──▶ CP ──▶ LPF ──▶ vctrl ──▶ VCO ──▶ p0..p7
                                                        fb_r ──────┘                                          │
 tap 4 of p0 ──▶ FBBUF ──▶ RETIMER flop ──▶ fb_r                                                              ▼
                              ▲ D                                              SPINE: 8 trunks × 4 taps ──▶ lanes
 tap 1 of p6 ──▶ DIV2 ──▶ DIV6/8 ┘
 ring pickoff ──▶ PRESC ÷8 ──▶ logic        FBBUF ──▶ sampler D ──▶ logic
```

REFBUF and FBBUF are the same cell with the same load, and the replica and the retimer are the same
flop, so at lock the far end of phase 0 equals the reference pin in time. The divider's own delay drops
out because the retimer samples its output again on the spine's edge.

| Block | File | What it does |
|---|---|---|
| sl_bias | analog/sl_bias.sp | constant-gm reference with start-up leg, band-leg low-pass, vlo and vhi |
| sl_refbuf | analog/sl_refbuf.sp | reference buffer, also FBBUF |
| sl_retime | analog/sl_retime.sp | full-rate flop, as the retimer and as the replica |
| sl_pfd | analog/sl_pfd.sp | two kit resettable flops and an AND reset through a delay |
| sl_cp | analog/sl_cp.sp | cascode charge pump, 2.5 µA a code step |
| sl_lpf | analog/sl_lpf.sp | R = 4 kΩ, C1 = 40 pF, C2 = 1 pF and the preset buffer |
| sl_vco | analog/sl_vco.sp | four pseudo-differential current-starved stages, eight bands |
| sl_spine | analog/sl_spine.sp | eight tapered trunks, four taps each, with lane loads |
| sl_div2 | analog/sl_div2.sp | TSPC divide-by-2 |
| sl_div68 | analog/sl_div68.sp | self-starting divide-by-6/8 counter |
| sl_presc | analog/sl_presc.sp | divide-by-8 on a ring pickoff for the monitor |
| sl_bbs | analog/sl_bbs.sp | bang-bang sampler of FBBUF against REFBUF |
| sl_pll | analog/sl_pll.sp | top level with the phase-equal dummy input stages |

## Ports of sl_pll

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.70 V ±5 % |
| ref | in | 250 MHz reference pin |
| en, fast | in | bias enable, and the bias wait that charges the band-leg filter |
| band2..band0 | in | ring band, binary |
| nsel | in | 1 for N = 16, 0 for N = 12 |
| icp5..icp0 | in | pump current, 2.5 µA a step |
| pre, hi | in | preset of vctrl to vlo (hi low) or vhi (hi high) |
| hold | in | holds the PFD in reset, pump off |
| divrst | in | holds the feedback divider in reset |
| t1_p0..t4_p7 | out | eight phases at each of the four lane taps |
| presc_q | out | ring divided by 8, for the monitor's count |
| bbs_q | out | sampler bit: sign of the last tap's error against the reference |
| ref_logic | out | buffered reference for the logic |

## Results

The figures below come from the loop bench (benches/loop.py) in `signoff run signoff/scilane.toml`,
run 'closed' at each corner, on the schematic netlists with estimated wire loads. The whole loop runs on
transistors at 4.0 GHz (N = 16) for 60 reference cycles after the phase detector is released, and the
last 20 cycles are judged. The band is preset, and the pump code is set from the gain measured open-loop,
as calibration will do. Nothing here comes from the model or from a layout.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lock, peak-to-peak at the PFD (ps) | ≤ 5 | 2.05 | 0.82 | 1.77 |
| Count error (cycles) | 0 | 0 | 0 | 0 |
| Correction within 10 cycles (%) | ≥ 20 | 110 | 91 | 14.4, listed as open |
| Static phase error, pin to last tap (ps) | ≤ 20 | 5.5 | 15.7 | 12.2 |
| Loop and spine power (mW) | ≤ 12 (stretch 9) | 2.04 | 1.69 | 2.56 |
| Reference spur at the last tap (dBc) | stretch ≤ −35 | −63.0 | −69.4 | −64.8 |
| Start, from the settled error (ps) | within 20 | 9.1 | 16.6 | −6.6 |
| Lock voltage (mV), band | 200 to 500 | 350, band 3 | 287, band 3 | 369, band 4 |
| Pump code from the measured gain | | 24 | 37 | 16 |

The same loop with the fitted behavioural ring in place of sl_vco (bench `loop_fitted` of
benches/blocks.toml at tt, 2 ps step, bench-only model fitted to the open-loop runs) gives 2.10 ps
peak-to-peak, a count error of 0, 112 % correction and 5.4 ps static phase error, close to the
transistor ring's 2.05 ps, 0, 110 % and 5.5 ps. This is the oscillator half of the settling-run fallback.

Power and the spur are held to their limits at tt only. At ff the error is still moving over the judged
cycles and the correction row is missed (signoff/pending says why). The range, overlap, bandwidth, margin, jitter,
lock-time, spacing, logic and flow rows are not built yet and are listed in signoff/pending, with the
block-level figures we have for them. doc/blocks.md has the block benches at tt, doc/cpu_time.md the
CPU time of the loop deck, and doc/design_review.rst the review of the plan and what covers each finding.

![Tuning curves at tt](doc/tuning_tt.png) ![Loop settling at tt](doc/lock_tt.png)

## Use

Set up and run the loop at one corner (tt, ss or ff):

    make loop CORNER=tt

Run the tests and the sign-off, as CI does:

    make check

Both need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3 (make installs NumPy and
pytest with pip) and `signoff`, the project's sign-off command. `signoff` is a tool the project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
check that failed is listed in signoff/pending, which `make check` prints after the run.
`make blocks CORNER=tt` runs the block benches one after another, and `make plots` draws the tuning and
settling plots from those runs (it needs matplotlib). A loop corner takes about 35 minutes of CPU at tt
and ss and about an hour at ff, where the deck needs a 2 ps step.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file, and the top level |
| benches/ | ngspice decks, the loop bench and its measurements |
| benches/behav/ | bench-only behavioural blocks for the settling-run fallback |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | short tests of the measurement code and their inputs |
| doc/ | the design review, CPU time, failure notes |
