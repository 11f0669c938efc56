# Loop model

The loop model predicts what the transistor loop does beyond the cycles that can affordably be simulated. It
is a real-number model in SystemVerilog (model/scilane_model.sv), run in Icarus, whose every value is
fitted from short ngspice runs of the blocks at the same corner (model/fit.py). The linear loop
figures, bandwidth and phase margin, come from the same fitted values in Python (model/loopcalc.py).

## What the model contains

| Block | Model | Fitted from |
|---|---|---|
| PFD | two events that set UP and DN, cleared together after the reset delay; the input skew delays one side | pfd deck: reset pulse and UP minus DN width at zero offset |
| Pump | UP and DN currents as tables against vctrl, scaled by icp over the fitted code; an equal pulse pair delivers the fitted net charge at its vctrl | pump_dc (currents from 0.15 to 0.55 V) and pump_pair (net charge of equal 60 ps pairs, the dump node included) |
| Filter | R in series with C1, C2 in parallel, advanced in closed form from event to event, with constant pump current over each interval | R, C1, C2 times the corner's rscale and cscale |
| Ring | phase is the integral of the band's tuning curve f(vctrl) between events, on the quadratic through the three table points around vctrl (loopcalc.Ring's pieces) | ring_b0 to ring_b7 (model bench), or the three open-loop runs around the lock voltage (loop bench) |
| Feedback path | divider by N, then the spine, FBBUF and retimer delays | path deck |
| Reference path | REFBUF and replica delays | path deck |

The model starts as the loop bench's decks do: the filter preset at the lock voltage, the PFD released
0.4 of a reference period before the first compared feedback edge, and the reference placed to give
the start error. The PFD error is the feedback edge's time minus the reference edge's time at the PFD,
positive when the reference comes first. For the frequency step the reference period becomes
Tref / (1 + step) after the given cycle.

Icarus has no unpacked array parameters and no output arguments on functions, so the fitted tables
enter the model as macros in a generated include (scilane_params.svh in the run folder).

## Calibration and the loop figures

The band and pump code follow the calibration rule. The search's band is the highest whose frequency at
vlo lies at least one count (31.25 MHz in a 64-cycle count of the ring divided by 8) below the target.
Where that leaves the lock point within the drift margin of 9 counts above vlo, the band below is taken
when it reaches the target plus the margin at vtop (doc/drift.md). The span
is counted apart, over 128 cycles at each end, so one of its counts is 15.625 MHz. It is the count at
vhi less the count at vlo, each the floor of f × 64 ns, and icp = round(2 × N × k / span). k therefore
keeps its meaning for a span in 64-cycle counts, and the logic forms the same quotient in its integer
divider with a single rounding, half up. vhi − vlo is one pump unit through a replica of the filter
resistor, so the span follows Kvco × Iunit × R and the code cancels all three. For example, band 3 of
the linear test loop runs at 3.60 GHz at vlo and 3.92 GHz at a vhi 0.16 V higher, which counts 230 and
250, and at N = 16 with k = 22.2 the code is round(710.4 / 20) = 36.

The nominal loop gives k = 37.86. The ring's slope varies about 2:1 over the control window, so the
counted span, which is an average over vlo to vhi, overstates the gain at the lock point in some cases
(ff, N = 16, lock near the window's bottom) and understates it in others (ss). With k = 37.86 the
calibrated bandwidth ran from 7.4 MHz (ff, N = 16) to 15.0 MHz (ss, N = 16) over the corners, both N
and R and C at 0.8 and 1.2. k = 33.3 centres that spread at 6.5 to 12.7 MHz (bench model at tt, ss and
ff, schematic blocks, R and C over 0.8 and 1.2 of nominal whatever the corner's own scale).

Those figures were taken with vhi on a 120 kΩ replica. The three-level sl_bias puts vhi on 80 kΩ, which
shrinks the counted span by a third, so k was scaled to 22.2 (and the logic's GAIN_K reset to 355
sixteenths). The sign-off run of commit 80cc78e then gave 6.35 to 13.44 MHz over the corners, both N and
the R and C cases: met, but at ff within 0.4 MHz of both ends. k has not been fitted again for the new
span, nor for the 128-cycle count. Its value is held only in K_GAIN (model/loopcalc.py) and in the
logic's K_RESET (rtl/sl_registers.sv, in sixteenths).

Bandwidth is the closed-loop −3 dB frequency of the phase transfer with the PFD's sampling delay
exp(−s·Tref/2), and the margin is taken at the open-loop crossover.

Each count can land one either side of its mean, depending on where the gate falls against the ring,
and the code is rounded. So besides the calibrated code, each R and C case also takes the codes of the
span one 128-cycle count short and one count long, round(2 × N × k / (span ∓ 1)), and the calibrated
code one step either way. bw12, bw16, their min and max and both margins are the worst over all of
these and the four R and C cases, and bench model's log lists every one. The quantum matters most
where the span is short. On the linear test loop at N = 16 (tests/test_loopcalc.py, with its ring's
tables at the pairings below) the span is 26 counts and the code 27 in every R and C case, and its
neighbours 28, 26, 26 and 28 widen the bandwidth from 7.67 to 7.87 MHz to 7.37 to 8.15 MHz. At ss the
64-cycle spans were only 6 to 10 counts, and bw12 fell to 5.74 MHz with R and C × 1.2 and the span one
count long (bench model at ss, schematic blocks with the flat reference in sl_bias, before the passive
spread below). The span is counted over 128 cycles for that reason.

## Passive spread

The part must work with R and C anywhere from 0.8 to 1.2 of nominal at every process corner, so bench
model takes the four cases of R and C at 0.8 and 1.2 whatever the corner's own scale. On the flat reference
the band legs and the pump both carry a current of about vdd/R, while vlo and vhi are that current
through resistors that follow R, so they stay put (vhi − vlo is 0.2119 V at ss and 0.2127 V at ss with
R and C at 0.8 in the cp_currents runs of doc/crossings.md, schematic). The loop calculation models
each case that way:

| Quantity at R × r | Taken as |
|---|---|
| Ring | the band tables at R and C × r, from its own ring runs at that pairing |
| vlo, vhi | the corner's own bias run, held |
| Pump unit current | the corner's pump_dc currents × rscale / r |
| Filter | R, C1 and C2 at the case's own shares |

Band, lock voltage, Kvco and span are therefore found again for each R, and the calibrated code moves
with the ring's gain only. The product of the pump current and R no longer moves with the spread, so
neither does the bandwidth through it. In the linear test loop, for example, R × 0.8 with C × 1.2 and
R × 1.2 with C × 0.8 give the same 7.67 MHz at N = 16 (tests/test_loopcalc.py).

The ring's frequency follows R only, through the reference. Its capacitors only set how fast the
bias settles, so one table at R and C × r serves both C cases. The model bench makes the tables in
the same way as the corner's own ring runs (same points, decks and steps), with `.param rscale=r
cscale=r` after the corner's header. A pairing that equals the corner's own R and C reuses the
corner's runs, so ss runs the tables at 0.8 (ring_rc08_b0 to ring_rc08_b7), ff those at 1.2
(ring_rc12_b0 to ring_rc12_b7), and tt both.

A point where a pairing's ring gives fewer than two whole periods in its window is not timed, and
the band is then marked stopped in that table, with the points where it could not be timed. That
covers a ring that stops and one too slow for the window (under about 1.3 GHz at the later
points). With R and C at 1.2 band 0 is marked stopped at ff at its three lower points, band 1 there at
0.198 V, and band 0 at tt at 0.212 V (fits of the ring with fine legs of 62 and 124 fins). In the logic a stopped ring counts nothing, so the band search
keeps a stopped band's bit like any band below the target. The model runs the search bit by bit in the same way and fails the
calibration if it ends in a stopped band. A stopped band below the chosen one is never used and the
bench goes on. The corner's own tables may hold no stopped band, because the range rows read them.

Bench model with this rule gave the figures below on the schematic blocks (separate runs outside CI
of `signoff sim signoff/scilane.toml model --corner tt --out build/spread/model_tt`, and likewise ss
and ff, model). bw12 at ss falls under its 6 MHz, at N = 12 with R at 0.8 and C at 1.2 and the code
one step low, where the lock point sits on the flat foot of band 1 (doc/failures/model-spread-bw12-ss.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| bw12, worst (min to max) (MHz) | 8.08 (8.08 to 9.53) | 5.72 (5.72 to 10.41) | 7.86 (7.86 to 11.12) |
| bw16, worst (min to max) (MHz) | 8.31 (8.31 to 9.46) | 7.23 (7.23 to 10.42) | 7.25 (7.25 to 10.00) |
| pm12, pm16 (deg) | 65.5, 65.6 | 62.9, 66.0 | 65.4, 65.9 |
| Highest code, N = 12 and N = 16 | 21, 29 | 23, 32 | 22, 30 |
| Ring runs added at the pairings | 16 runs, 281 CPU s | 8 runs, 145 CPU s | 8 runs, 103 CPU s |
| Whole bench with the rule and before it (CPU s) | 491 and 226 | 553 and 268 | 406 and 230 |

The figures before the rule come from the same command on the code before it (out folders
build/spread/before_tt and so on). The whole bench's CPU also moved with the machine's load, since the
corner's own eight ring runs cost 128 to 163 s in these runs against 126 to 147 s before.

k was then moved from 25.0 to 27.0, in K_GAIN (model/loopcalc.py) and in the logic's K_RESET (432
sixteenths). On the same three fits that gives 6.48 to 11.73 MHz at N = 12 and 7.75 to 11.12 MHz at
N = 16 with margins of at least 64.1°, a calculation on the fitted parameters of those runs, not a
new bench run.

## Wider fine legs and the drift margin

The fine legs then grew from 41 and 82 fins to 62 and 124 (doc/drift.md), which raised Kvco about 1.65
times and widened the range of lock voltages in a band, where the ring's slope runs from about 1.9 GHz/V
near vlo to about 5.5 GHz/V mid-window. At k = 27.0 and the old band choice (margin of one count) the
fits of that ring gave 5.70 to 15.92 MHz at ff, past both ends of the row: at N = 16 with R and C at 1.2
the search ended in band 7 at 0.262 V, on the flat foot of its curve, and at N = 12 with R at 1.2 band 4
locked at 0.332 V near the steepest part. The band choice's margin of 9 counts keeps every lock point
at least 11 counts above vlo, off the foot, and k = 22.0 (K_RESET 352 sixteenths) centres what is left.

| Figure (model, fit runs of the schematic blocks) | tt | ss | ff |
|---|---|---|---|
| bw12 min to max (MHz) | 6.75 to 11.23 | 7.41 to 9.53 | 8.35 to 12.27 |
| bw16 min to max (MHz) | 6.99 to 8.64 | 7.39 to 9.69 | 8.57 to 12.01 |
| pm12, pm16 (deg) | 64.4, 64.7 | 65.0, 65.0 | 64.6, 66.1 |
| lock_us | 3.456 | 3.456 | 3.204 |
| rj_ps | | 5.31 (noise estimate of this change, doc/noise.md) | |

These come from `signoff sim benches/blocks.toml fit --corner C --out build/logic-loops/fit_C` at each
corner, separate runs outside CI, the same fits that tests/cases/logic_loop_C.json are generated from.
The codes are lower now (7 to 14 at N = 12 and 10 to 20 at N = 16, quanta included), so one code step
is up to 14 % of the current, and the quanta set the ends of each row. The sign-off's own figures are in the README.

## Around the logic

The same model closes around the real logic (rtl/, top sl_logic) from power-up, with C1 at 0 V
(tb/scilane_top.sv). Time zero is the reference's first cycle, with the supply up and the power-on reset
held for four cycles. The logic drives the preset, the preset level, hold, divrst, fast, the band and the
pump code, and the model returns the prescaled ring and the sampler's bit.

| Part | Model | Value |
|---|---|---|
| Preset buffer | while pre is high, R is bypassed and the buffer drives C1 and C2 toward vlo, vhi or vtop (sel): at full drive while the gap exceeds drive / gm, then as a first-order settling | 150 µA drive and 3 mS, stated |
| Preset levels | vlo and vhi from the bias fit; vtop from the bias fit once it reports it, else the upper edge of the pump's window | fitted |
| hold | both PFD flops held reset, so the pump is off and only the filter's leakage flows | |
| divrst | divider held with its output low; the first ring edge after the release starts a high half | |
| Prescaler | ring divided by 8 from a chosen start state | |
| Sampler | level of the last tap (phase 0 through the spine and FBBUF) on the reference after REFBUF, with an offset that moves the sampling instant | 0 ps, or ±10 ps in the bench |
| Band legs | the ring frequency carries a relative error while fast is high, which decays once fast falls | 0.5 % and 30 µs (1 MΩ, 30 pF), stated |
| Drift | a frequency factor on every band, for supply and temperature ramps | 1, or the drift table in model/power_up.py |

The band-leg and drift factors are held constant over each segment, which is never longer than a ring
cycle. Every rise of pre after the first release starts a new band search, and the model prints their
number at the end of a run (result searches). Around the logic only the ring's rising edges are solved,
and each falling edge is placed half the last cycle later, which only the sampler reads. The loop
bench's runs build the model without the buffer and solve every half cycle, so the filter holds its
start state until the release and those runs are unchanged to the last bit.

model/power_up.py runs the model around the logic at N = 12 and N = 16 and returns the worse time to
lock declared (model.lock_us). tb/logic_bench.py is the logic's self-checking bench on the same top
(doc/logic_bench.md), and doc/model_runs.md keeps the longer runs.

## Comparison with the transistors

The loop bench runs the model from the deck's own state wherever it compares: the settling run's
state at the release, and the whole-transistor run's state 0.4 of a reference period before the first
feedback edge after each of its steps, where the pump is idle (vctrl, the R–C1 node and the PFD error
of that cycle). agree_phase is the largest difference of the per-cycle PFD error as a share of the
transistors' peak over the ten cycles after the whole run's 10 ps reference phase step. agree_freq
compares the change of vctrl over the ten cycles after its 1 % reference frequency step, half a
reference period after each reference edge, where the pump's pulses are over and a few ps of edge
timing move it least. The model from the settling run's own start also decides how long that run is:
it ends 20 judged cycles after the model comes within 0.5 ps of its settled error for good.

## Use

    make fit CORNER=ss      # block fits and the model bench's figures
    make model CORNER=ss    # the same, then the loop bench's comparison with the transistors

## Agreement so far

The frequency step agrees well: 0.8 % at ss and 4.8 % at ff in the first clean-clone sign-off of
commit f8444e5 (20.5 % at tt, in a run whose release was spoiled by the supply ramp's kick on vctrl,
doc/failures/loop-open-loop-kick.md). The phase step does not. The transistors settle to a larger
static error than the model and correct faster, and the rows stay listed in signoff/pending.

| Attempt | tt | ss | ff | Run |
|---|---|---|---|---|
| Pump currents, pair charge of ideal 60 ps pulses and PFD skew in the model | 98.8 % | 56.7 % | 41.1 % | first clean-clone sign-off of commit f8444e5 |
| The filter's leakage against vctrl added (pump_dc deck) | not rerun | 31.8 % | 39.8 % | the model rerun on that sign-off's waveforms |
| Pair charge fitted with sl_pfd driving the pump, no leakage | not rerun | 47.4 % | not rerun | the same, at ss only; not kept, 250 CPU s a fit |

The second attempt is the one built. At ff, where the filter leaks under 15 nA, the model's error after
ten cycles is +0.8 ps where the transistors reach −3.1 ps.
