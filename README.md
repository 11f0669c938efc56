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
 tap 1 of one phase ──▶ DIV2 ──▶ DIV6/8 ┘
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

## Results

RESULTS

## Use

Set up and run the loop at one corner (tt, ss or ff):

    make loop CORNER=tt

Run the tests and the sign-off, as CI does:

    make check

Both need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. `signoff` is a tool the project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
check that failed is listed in signoff/pending, which `make check` prints after the run.
`make blocks CORNER=tt` runs the block benches one after another.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file, and the top level |
| benches/ | ngspice decks, the loop bench and its measurements |
| benches/behav/ | bench-only behavioural blocks for the settling-run fallback |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | short tests of the measurement code and their inputs |
| doc/ | the design review, CPU time, failure notes |
