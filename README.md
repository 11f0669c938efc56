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
 tap 1 of p5 ──▶ DIV2 ──▶ DIV6/8 ┘
 ring pickoff ──▶ PRESC ÷8 ──▶ logic        FBBUF ──▶ sampler D ──▶ logic
```

REFBUF and FBBUF are the same cell with the same load, and the replica and the retimer are the same
flop, so at lock the far end of phase 0 equals the reference pin in time. The divider's own delay drops
out because the retimer samples its output again on the spine's edge.

| Block | File | What it does |
|---|---|---|
| sl_bias | analog/sl_bias.sp | flat reference of about vdd/R for the band legs, the pump and the window replicas, derived from the specification's self-biased constant-gm core (with start-up leg), which now biases only the reference's amplifier; band-leg low-pass, vlo, vhi and vtop |
| sl_refbuf | analog/sl_refbuf.sp | reference buffer, also FBBUF |
| sl_retime | analog/sl_retime.sp | full-rate flop, as the retimer and as the replica |
| sl_pfd | analog/sl_pfd.sp | two kit resettable flops and an AND reset through a delay |
| sl_cp | analog/sl_cp.sp | charge pump with self-cascode stacks, 2.5 µA a code step (the named wide-swing cascode mirrors are listed as open) |
| sl_lpf | analog/sl_lpf.sp | R = 4 kΩ, C1 = 40 pF, C2 = 1 pF and the preset buffer |
| sl_vco | analog/sl_vco.sp | four pseudo-differential current-starved stages, eight bands |
| sl_spine | analog/sl_spine.sp | eight trunks of four fan-out-4 segments (an eight-fin input inverter and a 32-fin driver), a lane tap after each, with lane loads |
| sl_div2 | analog/sl_div2.sp | TSPC divide-by-2 with a reset that drives every storage node |
| sl_div68 | analog/sl_div68.sp | self-starting divide-by-6/8 counter |
| sl_presc | analog/sl_presc.sp | divide-by-8 on a ring pickoff for the monitor |
| sl_bbs | analog/sl_bbs.sp | bang-bang sampler of FBBUF against REFBUF |
| sl_pll | analog/sl_pll.sp | top level with the phase-equal dummy input stages |

The band legs and the pump left the constant-gm current because on it the ring drifted by 39.8 to
43.8 % from −40 to 85 °C at a fixed band and vctrl (`make drift` on the constant-gm sl_bias of commit
80cc78e, a separate run outside CI, schematic, doc/drift.md), and this departure from the named
reference is listed as bias_topology.

## Ports of sl_pll

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.70 V ±5 % |
| ref | in | 250 MHz reference pin |
| en, fast | in | bias enable, and the bias wait that charges the band-leg filter |
| band2..band0 | in | ring band, binary |
| nsel | in | 1 for N = 16, 0 for N = 12 |
| icp5..icp0 | in | pump current, 2.5 µA a step |
| pre, sel1, sel0 | in | preset of vctrl and the R–C1 node to vlo (00), vhi (01) or vtop (10) |
| hold | in | holds the PFD in reset, pump off |
| divrst | in | holds the feedback divider in reset |
| t1_p0..t4_p7 | out | eight phases at each of the four lane taps |
| presc_q | out | ring divided by 8, for the monitor's count |
| bbs_q | out | sampler bit: sign of the last tap's error against the reference |
| ref_logic | out | buffered reference for the logic |

## Calibration and monitor logic

The logic (rtl/, top module sl_logic) runs on two clocks: the reference from ref_logic and the ring
divided by 8 from presc_q, timed for 1.0 ns. The ring-side count is Gray-coded and passes two flops
into the reference domain, where successive samples are differenced.

From reset it holds the preset on, the PFD held and the divider in reset, and waits 64 reference
cycles with fast high while the band-leg filter charges. The band search then presets vctrl to vlo and
tries each band bit from the top, settling 8 cycles and counting 64; a bit is kept only if the count
lies at least one below the target (N/8 × 64). When no bit is kept, band 0 is counted and cal_fail is
raised unless it lies a count below the target. Reach is counted at vtop, and a target that the chosen
band cannot reach with a count to spare raises cal_fail. The band choice moves to the band below when
the lock point lies within the margin of vlo and that band reaches the target at vtop with the same
margin. The band in use is then counted over 128 cycles at vlo and again at vhi, and icp = 2 × N × k /
(count at vhi − count at vlo), so the pump code and every count belong to that band. The longer count
halves the span's quantum, and the factor of 2 keeps k the gain of a span in 64-cycle counts. The loop
is released from the preset nearest the lock point.

The monitor adds each reference cycle's ring count minus N/8 to a phase accumulator. Lock is declared
after 64 consecutive cycles with |acc| ≤ 1; while acquiring, acc is cleared and the count restarts
whenever |acc| exceeds 1, and acc is cleared again at lock. |acc| ≥ 2.5 counts flags loss of lock,
which returns the sequence to the search, as does a change of N or 4,096 cycles without lock. The flag
sits at 2.5 rather than 3 counts because a 1 % error at N = 12 takes 267 cycles to reach 3
(doc/failures/logic-monitor-detect-n12.md). The sampler's bit passes two flops to status and is not
used to declare lock.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_logic | in | 1 | reference clock for the logic, 250 MHz |
| presc_q | in | 1 | ring divided by 8, up to 1 GHz |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously in each clock domain |
| bbs_q | in | 1 | sampler bit |
| reg_address, reg_write_data, reg_write | in | 4, 16, 1 | register write port, sampled on ref_logic |
| reg_read_data | out | 16 | read data for reg_address |
| en, fast | out | 1, 1 | bias enable, and high during the 64-cycle bias wait |
| band | out | 3 | to band2..band0 |
| nsel | out | 1 | 1 for N = 16 |
| icp | out | 6 | to icp5..icp0 |
| pre, sel | out | 1, 2 | preset on, and its level (00 vlo, 01 vhi, 10 vtop) |
| hold, divrst | out | 1, 1 | PFD held with the pump off, divider in reset |
| locked, lol, cal_fail | out | 1 each | status |

| Address | Register | Access | Fields | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | [0] enable, [1] nsel, [2] recalibrate (write 1, reads 0) | enable 1, nsel 1 |
| 0x1 | ICP | rw | [5:0] code on the pins (read) or override code (write), [15] override on | override off |
| 0x2 | BAND | rw | [2:0] band on the pins (read) or override band (write), [15] override on; a write starts a recalibration | override off |
| 0x3 | GAIN_K | rw | [9:0] k in sixteenths of a count of a 64-cycle span, doubled against the 128-cycle span | 352 (22.0) |
| 0x4 | MARGIN | rw | [3:0] band-choice drift margin in counts of 31.25 MHz, 0 turns the choice off | 9 |
| 0x5 | STATUS | r, w1c | [0] locked, [1] lol (write 1 to clear), [2] cal_fail, [3] sampler bit, [11:8] sequencer state | 0 |
| 0x6, 0x7 | COUNT_VLO, COUNT_VHI | r | [9:0] the chosen band's counts at vlo and at vhi over 128 cycles each, for BIST | 0 |
| 0x8 | COUNT_VTOP | r | [8:0] the chosen band's count at vtop over 64 cycles, for BIST | 0 |
| 0x9 | BIST_CONTROL | rw | [0] start the self-test (write 1, reads 1 while running), [6:4] band that 0xA and 0xB return | 0 |
| 0xA, 0xB | BIST_COUNT_VLO, BIST_COUNT_VTOP | r | [8:0] the selected band's count at vlo and at vtop | 0 |
| 0xC | BIST_STATUS | r | [0] done, [1] lock held through the sampler's window, [2] loss of lock flagged, [3] sampler sign, [15:8] cycles from the band move to the flag | 0 |
| 0xD | BIST_SAMPLER | r | [6:0] ones of the sampler's bit in 64 cycles | 0 |
| 0xE | BIST_SPAN | r | [9:0] count at vhi less count at vlo, each over 128 cycles, [14:12] band, at the self-test's lock | 0 |

The self-test (doc/bist.md) counts every band at vlo and at vtop, calibrates and locks, reads the
sampler's sign in lock, and then moves the band four steps and waits for the monitor's flag. Its state
reads 14 in STATUS[11:8] during the sweep, and `make bist` runs it around the model.

The reset test (tb/reset_test.sh, Icarus) releases reset with both clocks running and counts the
outputs that still carry an unknown bit; it reads 0. Verilator's lint with -Wall is clean with one
waiver (unused write-data bits), and Yosys synthesises sl_logic without errors (tb/lint.sh).

## Results

Every figure below comes from one `bash .ci/run` on a clean clone of commit 80a4a6f with an empty
HOME, on the schematic netlists with estimated wire loads. That run ended SIGNOFF OPEN: 30 of 31
specification items and all four planted faults passed, and the random-jitter row is missed and
listed in signoff/pending. It took 2,398 s of wall time and 11,213 CPU s.
The model figures come from bench
model, which fits the blocks at the corner, computes the calibrated loop and runs the model around the
logic from power-up (doc/model.md). The loop figures come from bench loop (benches/loop.py), and each
names its run:

- settle_event: the settling run, at every corner, from a 10 ps phase error with the ring, the
  divide-by-2 and the divide-by-6/8 replaced by event-driven stand-ins fitted at the corner, the
  sampler by its input load and the prescaler left out, every other block on transistors. It runs up
  to 60 reference cycles and ends 20 judged cycles after the model, run from this deck's own start,
  comes within 0.5 ps of its settled error for good; that count is decided from the model, never from
  a time, and the log prints it (settle_cycles).
- whole: the whole loop on transistors at every corner, started at the lock point: ten locked cycles,
  then a 10 ps reference phase step and ten cycles, then a 1 % reference frequency step and ten
  cycles.
- the model from each deck's own state, for the agreement rows: at the settling run's release, and
  0.4 of a reference period before the first feedback edge after each step of run whole; before the
  decks, the model from the intended start must settle within 2 ps over the judged cycles, or the
  bench stops.

The runs are the same at every corner on any machine: nothing in the bench is chosen from a measured
time or the machine's speed. `make loop` runs the settling run on the whole deck for all 60 cycles in
place of settle_event (run settle), beside run whole, and its results are kept in doc/loop_runs.md.

Every deck ramps its supply from 0 V in 200 ps, because the whole deck has no operating point that
ngspice finds. The ramp kicks vctrl by −2 to −19 mV and the band-leg bias by about 1 mV, so two short
decks at each deck's own voltage measure the kicks and the deck starts with them taken out of its
initial conditions (doc/failures/loop-start-operating-point.md). The flat reference's gate vgp starts
at sl_bias's operating point, because its amplifier needs about 100 ns to slew it from a cold start
(doc/failures/ring-drift-reference.md). The band is the one the logic's search and band choice pick at the corner,
and the pump code the one the calibration rule gives on that band's curve (icp = 2 × N × k / span,
with the span counted over 128 cycles and k = 22.0). The model's fits come from the same corner's blocks at that
code: the pump's DC currents and pair charge, the PFD, the path delays, and the net charge through
sl_pfd and sl_cp against the input offset at the lock voltage, with the reference pulse as wide as
ref_r's. The model then starts from each deck's vctrl and R–C1 node at the release, and the log prints
each deck's start frequency error from the ring's edges beside the model's from its curve, and the
drift of the settled error over the judged cycles.

| Loop figure (bench loop) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lock, peak-to-peak at the PFD over the last 20 cycles (ps) | ≤ 5 | 0.89 | 0.41 | 0.41 | settle_event |
| Cycles of the settling run, the last 20 judged | | 38 | 40 | 55 | settle_event, length from the model |
| Count error (cycles) | 0 | 0 | 0 | 0 | whole, after the phase step |
| Correction within 10 cycles (%) | ≥ 20 | 91.9 | 90.2 | 41.6 | whole, after the phase step |
| Static phase error, pin to last tap (ps) | ≤ 20 | 1.81 | 1.99 | 5.05 | whole, locked cycles |
| Model agreement, phase step (%) | ≤ 20 | 9.1 | 4.2 | 3.2 | model against whole |
| Model agreement, frequency step (%) | ≤ 20 | 0.8 | 1.6 | 1.5 | model against whole |
| Loop and spine power (mW) | ≤ 12 (stretch 9) | 2.48 | 2.04 | 3.11 | whole, locked cycles |
| Reference spur at the last tap (dBc) | stretch ≤ −35 | −69.9 | −73.1 | −43.4 | whole, locked cycles |
| Closed ring against its open-loop curve at the mean vctrl (MHz) | | −0.033 | +0.016 | +0.033 | whole, locked cycles |
| Error at the PFD over the locked cycles, mean and peak-to-peak (ps) | | +0.75, 0.47 | +1.44, 0.40 | −6.49, 15.09 | whole |
| Settled error at the PFD, transistors and model (ps) | | −0.46, −0.95 | +0.50, +0.10 | +0.13, +0.12 | settle_event, model from the same start |
| Start frequency error, ring's edges and model's curve (MHz) | | +1.03, +0.07 | +0.11, +0.06 | +0.47, +0.03 | whole |
| Lock voltage (mV), band, pump code | | 284.0, 4, 14 | 301.8, 5, 18 | 303.7, 3, 12 | open-loop search, calibration rule |

The loop locks at every corner with 0.89 ps or less peak-to-peak over the judged cycles, and the
model agrees with the transistors on both steps at every corner. The closed ring on transistors runs
within 0.04 MHz of its open-loop curve at every corner. The settling run on the event-driven ring ends
after 38 to 55 cycles, as the model from its own start decides, and its settled error lies 0.49, 0.40
and 0.01 ps from the model's. The whole run's first error lies 1.5, 1.6 and 15.4 ps from the model's
settled error that it aims at, so at ff its ten "locked" cycles are the loop still recovering from its
start (−15.2 to −0.1 ps, as the model from the same start), and the 5.05 ps static phase error there
is not the settled loop's (listed as start_frequency_timing). At ff both decks run at a 2 ps step
(doc/failures/loop-ff-step-noise.md, doc/cpu_time.md). The bench's runs at tt, ss and ff as separate
runs outside CI on the same netlists gave the same figures to the last digit.

| Model figure (bench model) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest band at the window's lower edge (GHz) | ≤ 2.9 | 1.75 | 1.72 | 1.75 |
| Highest band at the window's upper edge (GHz) | ≥ 4.1 | 6.03 | 5.14 | 7.08 |
| Least overlap of adjacent bands (%) | ≥ 10 | 62.8 | 60.6 | 61.9 |
| Bandwidth at N = 12, worst of R and C at 0.8 and 1.2 and the count and code quanta (MHz) | 6 to 14 | 6.82 (6.82 to 10.82) | 7.59 (7.59 to 9.76) | 12.20 (8.33 to 12.20) |
| Bandwidth at N = 16 (MHz) | 6 to 14 | 7.41 (7.41 to 9.61) | 7.46 (7.46 to 9.31) | 12.22 (8.74 to 12.22) |
| Phase margin at N = 12 (°) | ≥ 55 | 64.5 | 65.2 | 64.6 |
| Phase margin at N = 16 (°) | ≥ 55 | 65.4 | 65.1 | 66.1 |
| Lock from power-up, worse of N = 12 and 16 (µs) | ≤ 4 | 3.41 | 3.45 | 3.20 |
| Random jitter, 100 kHz to 100 MHz, worst of N, R and C and the ring's gain, estimate (ps rms) | ≤ 5 | | 5.16 (missed, listed) | |

The bandwidth rows take the ring's curve at each passive pairing from ring runs at R and C of 0.8 and
1.2 in the same bench, the pump's unit current as 1/R and vhi − vlo held (doc/model.md). The bias wait
is 64 reference cycles, so the band legs settle inside it at ss and −40 °C (doc/blocks.md).

The random jitter is an estimate from the ring's impulse sensitivity function at 3.0 and 4.0 GHz and
.noise of each source at its bias points, the edge paths included, shaped by the calibrated loop at R
and C of 0.8, 1.0 and 1.2, with BSIM-CMG's default noise parameters because the kit's cards carry none
(doc/noise.md). The figure above is bench model at ss (schematic, model estimate). It misses the specification's 5 ps, and the row is listed in signoff/pending. The vctrl
converter inside sl_vco gives nearly all of it (4.96 of 5.31 ps in a separate run outside CI), because its outputs drive the fine legs of all four stages
at once, and without it the total is 1.9 ps. An earlier estimate of 1.62 ps left the converter out.

| Mismatch, logic and flow figure | Limit | Value | Bench |
|---|---|---|---|
| Phase spacing at the last tap, worst of eight over 16 seeds at ss (ps) | ≤ 3 | 1.78 | spacing (schematic) |
| Seeds | ≥ 16 | 16 | spacing |
| Failed checks | 0 | 0 | logic, model |
| Cases | ≥ 6 | 98 | logic |
| Cycles from a 1 % frequency error to the flag, worst of both signs and N | ≤ 256 | 240 | logic |
| Flags while locked | 0 | 0 | logic |
| Locked cycles watched | ≥ 10,000 | 16,656 | logic |
| Outputs unknown after reset | 0 | 0 | logic (Icarus reset test) |
| Setup slack, slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.537 | flow, routed layout of the logic |
| Hold slack (ns) | ≥ 0 | 0.017 | flow, routed layout of the logic |
| Router violations | 0 | 0 | flow, routed layout of the logic |

The logic bench closes rtl/ around the model with tt, ss and ff loops generated by tb/logic_loops.py
from fit runs of the schematic blocks (doc/logic_bench.md), the self-test runs around the same loops in `make test` (126 items, 0 failures,
doc/bist.md), and the flow is the kit's stock OpenROAD flow timed at the slow and fast corners
together (doc/flow.md, doc/logic_routed.png). The four planted faults (tests/faults) are each caught
by the sign-off's faults check: the pump's mirror ratio by the bandwidth at N = 16, the missing tap
dummies by `make spacing-nominal`, the band search on the wrong side by the logic bench's failed checks, and the
flow timing one corner by the setup slack, which the flow's report leaves unmeasured when a corner was not timed.

The static phase error budget by source is in doc/spe_budget.md, the block benches at every corner in
doc/blocks.md, the crossings of the specification's ranges in doc/crossings.md, the ring's drift over
temperature and supply in doc/drift.md, the model at doubled wire loads in doc/wire2x.md, the whole
60-cycle transistor loop (make loop, tt on the netlists of commit 6b9bf8e, ss and ff on older ones) in doc/loop_runs.md, and the CPU time of each bench
in doc/cpu_time.md. doc/datasheet.md gathers the figures of this run for a user. Every unmet row and
every part not built yet is listed in signoff/pending with its reason.

![Tuning curves at every corner, vco_tune outside CI on the netlists of commit 99267c4, schematic](doc/tuning.png) ![Loop settling at tt, loop bench run settle_event, clean-clone sign-off of commit 99267c4, schematic](doc/lock_tt.png) ![Phase noise by source at ss, N = 12, model estimate, bench model at ss in a separate run outside CI on the netlists of commit c8d0b62 with the pump's wide-swing mirrors that were then taken out (doc/noise.md)](doc/phase_noise.png)

## Use

Set up and run the whole 60-cycle transistor loop at one corner (tt, ss or ff):

    make loop CORNER=tt

Run the tests and the sign-off, as CI does:

    make check

Both need ngspice 45 with OSDI, Icarus Verilog 13, Verilator, Yosys, OpenROAD with the stock flow
under `$FLOW_HOME`, the ASAP7 kit under `$PDK_ROOT`, Python 3 (make installs NumPy and pytest with pip)
and `signoff`, the project's sign-off command. `signoff` is a tool
the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every check that failed is listed in signoff/pending, which
`make check` prints after the run. .ci/run prints the wall time and the total CPU of the check.

`make fit CORNER=ss` runs the block fits and prints the model's figures, and `make model CORNER=ss` then
runs the model around the logic from power-up (lock held for 100 µs, and a supply and temperature
ramp in lock) and the loop bench's comparison with the transistors. `make logic` runs the logic bench
around the model, the lint and synthesis check, and the logic's OpenROAD flow; `make drift` runs the
ring over temperature and supply at each process (doc/drift.md), `make crossings` each block's shortest
bench at the crossings of the specification's ranges (doc/crossings.md), and `make wire2x` the model
bench at doubled wire loads against a sign-off run's (doc/wire2x.md). `make spacing` runs the mismatch spacing bench at ss
(doc/spacing.md) and `make spacing-nominal` its deck with no mismatch against the 0.3 ps budget for
unequal phase loads. `make bist` runs the logic's self-test around the model (doc/bist.md), which
`make test` also runs, and `make datasheet` builds doc/datasheet.md from a sign-off run. `make blocks
CORNER=tt` runs the block benches one after another, and `make plots` draws the tuning and settling
plots from those runs and the sign-off's loop run (it needs matplotlib). `make loop CORNER=tt` took
2,577 CPU s of ngspice and 28 minutes of wall time on this machine in a separate run outside CI of
commit 6b9bf8e, most of it the 60-cycle deck (doc/loop_runs.md); at ff the whole deck runs at a 2 ps
step and costs about twice as much.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file, and the top level |
| benches/ | ngspice decks, the loop bench and its measurements |
| benches/behav/ | event-driven stand-ins of the ring and dividers for the settling run |
| model/ | the real-number model (SystemVerilog), the fits, the loop calculation, the comparison and the power-up runs |
| rtl/ | the calibration and monitor logic (SystemVerilog) |
| tb/ | the logic bench and the self-test bench around the model, the reset test and the lint script |
| flow/ | the logic's stock OpenROAD flow for asap7: configuration, constraints, run script and report reader |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | short tests of the measurement, fit, model, noise and comparison code, their inputs, and the planted faults (tests/faults) |
| doc/ | the design review, the model, the static phase error budget, CPU time, failure notes |
