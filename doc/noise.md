# Random jitter

The random jitter of the locked loop is estimated from the ring's impulse sensitivity function (ISF)
and from .noise of the schematic blocks. Every source is turned into a spectrum of the output's excess
time, shaped by the calibrated loop, summed, and integrated from 100 kHz to 100 MHz. The model cards
carry no noise parameters, so every .noise figure uses BSIM-CMG's default noise parameters. The figure
is an estimate on the schematic, not a measured jitter.

model/noise.py holds the runs and the arithmetic, and runs them one after another. Bench model calls
it at ss, where the specification places the row, and prints rj_ps with rj12_ps and rj16_ps. rj_ps is
the worst case over both dividers, over R and C at the corner's own and at every pairing of 0.8 and 1.2,
and over two values of the ring's gain (the fitted curve's and the ring's own, see below). The
bandwidth and margin rows are worst over R and C as well, and a part may carry any of these, so the row
reads the worst case rather than the corner's own.

## Ring

### Impulse sensitivity

The ISF comes from one transient of sl_vco at each lock point, 3.0 GHz for N = 12 and 4.0 GHz for
N = 16, with the band and vctrl that the calibration rule and the fitted curve give at the corner's own
R and C. Each phase carries the loads of the ring fit (a spine input stage and a prescaler input stage),
and nband and pband are held by sources at the levels that sl_bias gives with the ring's gates on them.

The stage that drives p0 is found from sl_vco's transistors. Its two drivers share an n tail and a p
tail (t4 and h4), the source nodes where the band legs and the fine leg meet. The tails swing by about
0.3 V every half cycle and store charge, so they get their own kicks. 24 kicks of 2 fC go into p0 over
its cycle and 12 into each tail over half a cycle, because a differential stage's tail sees the same
every half cycle. p4's ISF is p0's moved by half a cycle.

The ISF peaks while the stage switches, which at ff and 3.0 GHz takes about a twentieth of the cycle.
Half of each node's kicks are therefore spread evenly and half within a tenth of a cycle of p0's edges.
A short run of the same deck without kicks gives the ring's own period and phase, and the ISF run
repeats that start exactly up to its first kick. Each node's kicks take turns in sign, so the shifts of
neighbouring places cancel, and every kick lands within about 0.01 of a cycle of its place. Places
planned on the curve's period do not hold, because the ring runs 1 to 2.5 % faster than its curve. In a first
version that moved each kick at ff by 0.07 of a cycle, the kicks bunched into four groups, and the
ISF's gain at N = 12 came out at 1.0 GHz/V against 4.36 GHz/V.

The ring settles from its initial condition within about 2 ns, so the kicks start at 2.5 ns and earlier
edges are left out. A tail kick still moves the edges two and three cycles later, so the kicks are
three cycles apart and the edges of the first two cycles after each are left out. With only a cycle of
edges between kicks, a fitted period would trade against the shifts, so the period comes from eight
cycles without kicks after the last one. Every edge of the eight phases is then fitted as that period
plus one offset per edge stream plus one shift per stretch between kicks, which leaves a residual of 2
to 5 fs at every corner. The step in shift at each kick, over its charge, is the node's ISF in seconds per
coulomb.

After the stretch without kicks vctrl steps up by 10 mV. The ring's own gain comes from the periods
before the step and six cycles after it.

### Noise of the stages

The noise comes from .noise at 32 bias points taken from a settled cycle of the stretch without kicks.
At each point the eight phases, the eight tails and the legs' gates inside sl_vco are held at their
sampled voltages. Controlled sources sum the currents into p0, p4 and the two tails, each times its ISF
at that point, so correlated noise of one transistor into two of the nodes is kept. The mean amplitude
over the cycle carries the low-frequency noise and its spread the white noise folded from the harmonics
(the density at the carrier is used there). .noise gives no sign, so the low-frequency part is an upper
bound. The four stages are equal and a share of the cycle apart, so they add in power.

AC runs at the same points give the same weighted sum per volt on nband, pband and each leg gate that
vctrl moves. Their mean over the cycle, times four, is the whole ring's rate of excess time per volt.

### The vctrl converter

The converter inside sl_vco turns vctrl into vcn and vcp, the gates of the fine legs of all four
stages. Its noise therefore reaches every stage at once and adds in amplitude over the stages. A
separate run holds the ring at a bias point and takes .noise of the sum of vcn and vcp, each times the
ring's rate per volt on it. The band switches' gates are held in the stage runs and their noise is left
out, because they sit at a rail.

| Share of the converter's noise power at 1 MHz, ss, N = 12 | |
|---|---|
| PMOS diode Npvconv | 36 % |
| Tail device Nvta | 25 % |
| Copy mirror Npvcopy and Nnvconv | 15 % |
| vref divider Rref1 and Rref2 | 10 % |
| Degeneration resistor Rvc | 9 % |
| Input pair and the other tail device | 5 % |

These shares come from a separate run outside CI of `ngspice -b` on run converter12's deck of the
result below, with its sweep cut to 1 MHz and every device's noise written.

The same run gives the rate per volt on vctrl, which is the ISF's figure for the ring's gain, and the
part of the nband and pband sensitivities that passes through the converter's tail.

### Gain check

| Ring's gain at the lock point (GHz/V), ss | N = 12 (3.0 GHz) | N = 16 (4.0 GHz) |
|---|---|---|
| From the ISF and the control transfer | 3.011 | 2.870 |
| The ring's own, over the 10 mV step | 2.943 | 2.840 |
| The fitted curve | 3.398 | 3.340 |
| Frequency of the ring at the curve's lock point | 3.0462 GHz, band 2, vctrl 0.3459 V | 4.0532 GHz, band 5, vctrl 0.3239 V |

The earlier estimate kicked and held p0 only and left the tails free. The legs' current and noise then
went into the held outputs near a rail, where the ISF is small, and its gain was 2.508 GHz/V at 4.0 GHz
against 3.277 GHz/V from the curve. Two causes were found, neither of them the kick size or the bias
points. The tails were missing, and the curve's own gain is high. With the tails kicked and held the
ISF's gain is 2.3 % over the ring's own at 3.0 GHz and 1.1 % over it at 4.0 GHz. Where the ISF's gain
falls short of the ring's own, the rate noise of the ring, the converter and the band-leg bias is
raised by the square of the shortfall, and it is never lowered. At ss neither divider needs it.

The fitted curve lies 1.3 to 1.5 % under the ring's frequency at its lock points, and its gain there is
16 to 18 % over the ring's own. The following separate runs outside CI show why. They are `ngspice -b`
on the ISF deck of bench model at ss with its kicks taken out and vctrl held, timing 20 periods after
1 ns, against the table of the same bench run (schematic, netlists of commit f821ceb, whose ring is the
present one).

| vctrl (V), band 5 at ss | 0.153 | 0.228 | 0.303 | 0.378 | 0.453 |
|---|---|---|---|---|---|
| Ring held at vctrl (GHz) | 3.6216 | 3.7615 | 3.9811 | 4.1884 | 4.3636 |
| Fitted table, run ring_b5 (GHz) | 3.6231 | 3.6862 | 3.9190 | 4.1555 | 4.3413 |

Only the table's first point, which starts from the operating point, agrees. The others are timed 0.3 ns
after each 20 ps step of vctrl, before the converter has settled (it takes about five cycles after the
step in the ISF run). The same runs at 0.317 and 0.337 V give 2.84 GHz/V around that run's lock point
(0.327 V) against 3.28 GHz/V from its curve. Because the model's loop uses the curve, rj is taken with
both gains.

Further separate runs outside CI of the same kind, on the same netlists, checked the ISF against DC
currents. 10 µA into t4 lowers the ring by 5.26 MHz, so the mean of t4's ISF is 130 s/C, and ±10 µA into
h4 moves it by +5.66 and −5.83 MHz, a mean of −142 s/C. 10 µA into p0 moves it by 0.06 MHz. The means
of the ISF at N = 16 in the result below, with the ring's loads and lock point a little different, are
131, −144 and 0.1 s/C. In the method's development, kicks
of 1 fC changed the tails' means by 4 % against 2 fC, and 64 bias points gave the same gain as 32
within 0.1 %.

## Switching edges

The reference path, the PFD and retimer, and the spine are estimated from one transient (run edges)
and one .noise run (run edge_noise). The transient holds REFBUF, the replica, the spine with its eight
phases driven at 4.0 GHz through 1 kΩ, FBBUF, the retimer and the PFD, with the sampler, the logic clock
buffers, the divider input and the pump with its bias as loads. The reference pin rises once, and the
retimer's data rises before the spine edge that it samples.

The stages are found from the netlists as the run reads them, so a changed block needs no change here.
Every net of a kit flop's extraction counts as one net, and a stage is the group of transistors joined
by drain and source. For each stretch (pin to ref_r, p0 to t4_p0, t4_p0 to fb_r, ref_r to UP and fb_r
to DN) the chain is traced back from the output, each stage's last input to cross before it being the
one that moved it. This leaves out the reset path of the PFD and other nets that switch in parallel.

At each stage's mid-rail crossing its transistors alone are placed in the noise deck, with every input
and its output held at the transient's levels at that instant. The noise current into the output's
source is then the stage's own, and that source's DC current I is the current that charged the node.
The node gathers the noise current over the window w from the time the output left its rail by 10 % of
the supply to the crossing. The gathered charge over the node's capacitance (I over the slope) is the
noise voltage at the crossing, and over the slope it is the shift, so σ = √(S·w/2) / I for white noise
S. That is a noise bandwidth of 1/(2w) on the current, 21 GHz for the flops' slowest node (w = 23.5 ps)
and 125 GHz for a spine tap (w = 4.0 ps). The exact weight (sin πfw / πf)² is applied to the whole
.noise spectrum up to 10 THz. The edges are samples, once a reference cycle for the paths into the PFD,
so the noise above half the sample rate folds into a white level, and below it the shift's own spectrum
w²·S(f)/I² carries the flicker noise.

| Path (ss, the run below) | Stages | rms shift of an edge | Largest stage |
|---|---|---|---|
| Reference: REFBUF, replica flop and its inverter | 7 | 599 fs | 460 fs, the kit flop's inner node n_m14_g (23.5 ps window, 7.0 V/ns) |
| PFD and retimer: FBBUF, retimer and its inverter, both PFD flops and their UP and DN gates | 21 | 1149 fs | 463 fs, the same node of the retimer's flop |
| Spine: p0 to the last tap | 8 | 95 fs | 50 fs, the first inverter |

The reference path and the PFD and retimer reach the output as the reference does, through the closed
loop. Each lane sees its own trunk's edges at the carrier, unshaped, and all lanes see the loop's answer
to the trunk of p0 that is fed back, through the closed loop at 250 MHz. The two are added in power,
which is exact for the other phases and an upper bound for p0's own.

## Loop

The loop is the calibrated one for each divider, with the band and pump code of the calibration rule
and the PFD's sampling delay (model/loopcalc.py). At the corner's own R and C it uses the ring's tables
of the fit, and at a pairing of 0.8 or 1.2 that pairing's tables, with the pump's unit current as 1/R,
as the bandwidth rows do. The pump's noise is scaled with its current. The ring's, converter's and bias
noise are the rate noise at the corner's own lock point, used at every pairing. Each pairing is taken
with the curve's gain and with the ring's own, the latter as the same share of each pairing's curve. The
output's phase noise is L(f) = (2π f0)² S(f) / 2 for an excess-time spectrum S.

## Result at ss

Run: bench model at ss on this change's netlists, `signoff sim signoff/scilane.toml model --corner ss`, a
separate run outside CI (schematic blocks, model estimate). noise.py run alone on the same fits gives the
same figures to the last digit. Figures in ps rms from 100 kHz to 100 MHz. That run was made while sl_cp held the
wide-swing cascode mirrors that were then taken out again (failure note "Wide-swing pump mirrors and
their cascode bias"). The pump's share is under 0.5 ps, and the sign-off's own bench model gives the
figure on the kept pump.

| Source | N = 12, curve's gain | N = 12, ring's own gain | N = 16, curve's gain | N = 16, ring's own gain |
|---|---|---|---|---|
| Ring devices | 1.466 | 1.558 | 1.131 | 1.209 |
| vctrl converter | 4.672 | 4.964 | 2.999 | 3.205 |
| Band-leg bias | 0.214 | 0.247 | 0.171 | 0.200 |
| Pump and its bias | 0.429 | 0.402 | 0.368 | 0.341 |
| Filter resistor | 0.972 | 0.900 | 0.684 | 0.627 |
| Reference path | 0.171 | 0.160 | 0.179 | 0.166 |
| PFD and retimer | 0.328 | 0.306 | 0.344 | 0.318 |
| Spine | 0.037 | 0.035 | 0.036 | 0.034 |
| Total, root sum of squares | 5.029 | 5.312 | 3.325 | 3.524 |

These are at the corner's own R and C (1.2 at ss), which is also the worst pairing at both dividers. The
loop is band 2, icp 12 (25.1 µA) at N = 12 and band 5, icp 18 (37.7 µA) at N = 16, with gains of 3.398
and 2.943 GHz/V at N = 12 and 3.340 and 2.840 GHz/V at N = 16. The pairings at N = 12 range from 4.622 ps
(R and C x0.8, curve's gain) to 5.312 ps.

rj_ps = 5.3122 ps at N = 12 with the ring's own gain, against the specification's 5 ps, so the row is
not met. With the curve's gain it is 5.029 ps. The vctrl converter gives nearly all of it. Without it,
the total at N = 12 would be 1.9 ps with either gain.

![Phase noise by source, N = 12 at ss, the case that sets rj_ps (model estimate, schematic)](phase_noise.png)

The plot comes from a separate run outside CI of `python3 doc/noise_plot.py RUN/noise.json --label
"bench model at ss, schematic, model estimate"` on the spectra of the run in the table, where RUN is
the bench's folder spec/model/ss under its --out folder. It shows the case that sets rj at N = 12
(`--own` shows the corner's own R and C with the curve's gain).

| CPU of the noise runs at ss, inside bench model | Before | Now |
|---|---|---|
| ISF, with the start run | 52.5 s (4.0 GHz only) | 84.4 s at 3.0 GHz, 65.1 s at 4.0 GHz |
| Ring noise and converter | 5.3 s | 23.4 s (both dividers) |
| Edges, transient and .noise | none (bounds) | 20.8 s |
| Bias, pump and band-leg levels | 0.4 s | 1.7 s |
| In all | 58.2 s | 195.3 s |
| Whole bench | 207 s | 397 s |

"Before" is bench model at ss with the earlier noise.py on the netlists of commit f821ceb, a separate
run outside CI of the same command. The runs go one at a time with one ngspice thread each. Run alone
on the fits of any corner, noise.py took 156 to 195 s of CPU, depending on how busy the machine was.

## Other corners

The specification places the row at ss only, so bench model runs the noise there alone. At tt and ff,
noise.py was run alone on the fits of bench model at that corner, as separate runs outside CI of
`python3 model/noise.py RUN/params.json OUT` with SIGNOFF_HEADER and SIGNOFF_NETLIST set to the run's
header.spice and cells.spice (schematic, model estimate, this change's netlists).

| Corner | rj, N = 12 (ps) | rj, N = 16 (ps) | vctrl converter in the worst case, N = 12 (ps) | Gain at N = 12, ISF, ring's own, curve (GHz/V) | Gain at N = 16 (GHz/V) |
|---|---|---|---|---|---|
| tt | 5.626 (R and C x1.0, ring's own gain) | 3.681 | 5.327 | 3.444, 3.303, 3.793 | 3.669, 3.575, 4.471 |
| ss | 5.312 (R and C x1.2, ring's own gain) | 3.524 | 4.964 | 3.011, 2.943, 3.398 | 2.870, 2.840, 3.340 |
| ff | 5.022 (R x0.8, C x1.2, ring's own gain) | 3.554 | 4.709 | 4.600, 4.380, 5.478 | 4.526, 4.324, 5.468 |

The ISF's gain lies within 5 % of the ring's own at every corner and divider, and the curve's gain
lies 15 to 27 % over it. The converter sets rj at all three corners.

## Limits of the estimate

Every device's flicker noise is BSIM-CMG's default, and real flicker noise of the kit's devices would
add in-band noise that the loop suppresses only partly. Supply and substrate noise are not in the
estimate. The edges are taken at the bias of their crossing for the whole window, and the ring's and
converter's noise at the corner's own lock point for every pairing. Nothing here was run on an
extracted layout.
