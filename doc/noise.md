# Random jitter

The random jitter of the locked loop is estimated from the ring's impulse sensitivity function (ISF)
and from .noise of the schematic blocks at the slow corner. Every source is turned into a spectrum of
the output's excess time, shaped by the calibrated loop, summed, and integrated from 100 kHz to
100 MHz. The model cards carry no noise parameters, so every .noise figure uses BSIM-CMG's default
noise parameters. The figure is an estimate on the schematic, not a measured jitter.

model/noise.py holds the runs and the arithmetic. Bench model calls it at ss, where the specification
places the row, and prints rj_ps (the worse of N = 12 and 16) with rj12_ps and rj16_ps.

## Ring

The ISF comes from one transient of sl_vco with sl_bias at the 4.0 GHz lock point of the fitted band
curve (band and vctrl from params.json). Each phase carries the loads of the ring fit (a spine input
stage and a prescaler input stage), so the ring runs close to the curve's frequency at its lock voltage
(4.050 GHz in the run below). 32 charge kicks of 2 fC, 4 ps long, go into p0, four cycles apart and each
a little later in its cycle. Every edge of the eight phases is fitted as a common period plus one offset
per edge stream plus one shift per stretch between kicks, with the edges of the first 1.5 cycles after a
kick left out. The step in shift at each kick, divided by the charge, is the ISF of p0 in seconds per
coulomb. In two earlier runs of 24 kicks at ss, on the ring before its fine legs were widened, the
largest shift of a 3 fC kick was 2.30 ps against 1.51 ps for 2 fC, within 2 % of the charge ratio, so
2 fC is small-signal.

The noise comes from .noise at twelve bias points taken from the last, settled cycle of the same run.
At each point the eight phases are held at their sampled voltages and the band-leg gates at their
levels, and the noise current into p0's source is the output. The ISF and the noise amplitude are
resampled on 96 points of the cycle. The mean of their product carries the low-frequency noise and its
varying part the white noise folded from the harmonics (the density at the carrier is used there).

The four stages are pseudo-differential and equal, so every phase is p0 moved by a share of the cycle.
The eight nodes therefore add in power, eight times the p0 figure, and the correlation between the two
outputs of one stage through their shared tail is neglected. The ISF and the noise were taken at 4.0
GHz only, and the resulting fractional frequency noise is used for 3.0 GHz as well, where the ring runs
in a lower band.

At each bias point an AC run also gives the current into p0 per volt on vctrl, nband and pband. The
ISF-weighted mean of that current, over eight nodes, is the ring's frequency per volt. For vctrl it
checks the method against the band's fitted curve (table below).

## Other sources

| Source | How | Shaping to the output |
|---|---|---|
| Band-leg bias | .noise of sl_bias at nband and pband (through its own low-pass), times the frequency per volt from the ring's AC runs. The two are added in amplitude, which bounds their unknown correlation | as the ring, 1 − H |
| Pump and its bias | .noise of sl_cp with sl_bias, UP and DN both on, at the fitted code and the lock voltage, then scaled by the calibrated code and by the share of the reference cycle both are on (the fitted reset pulse) | pump current through the filter and ring, with the loop |
| Filter resistor | 4kTR at the corner's R and temperature, divided onto vctrl by C1 and C2 | through the ring, with the loop |
| Reference path (REFBUF, replica) | bound, not run: 8 switching stages | N·H, white at 250 MHz |
| PFD and retimer (FBBUF, retimer, both PFD flops) | bound, not run: 18 switching stages | N·H, white at 250 MHz |
| Spine | bound, not run: 8 stages on the way to a lane tap | none, white at the carrier |

The bound of a switching stage is four times the kT/C noise of a 0.5 fF node over the slowest slope the
specification allows at a spine tap (60 % of the supply in 25 ps). That is 0.39 ps rms a stage at ss.
The margin of four and the slowest allowed slope both lean toward a larger figure, so the three bounds
stand in for runs that were not made.

The loop is the calibrated one at the corner's own R and C, with the band and pump code that the
calibration rule chooses and the PFD's sampling delay (model/loopcalc.py). The output's phase noise is
L(f) = (2π f0)² S(f) / 2 for an excess-time spectrum S, and the rms jitter is the root of the integral
of S over the band.

## Result at ss

Run: bench model at ss in the clean-clone sign-off run of commit 99267c4, schematic blocks. That
commit's ring has fine legs of 62 and 124 fins, k is 22.0 and the band choice keeps a drift margin of 9
counts. The loop is the calibrated one at the corner's own R and C (both scaled by 1.2 at ss).
Contributions in ps rms, 100 kHz to 100 MHz.

| Source | N = 12 (3.0 GHz) | N = 16 (4.0 GHz) | Kind |
|---|---|---|---|
| Ring devices | 1.069 | 1.039 | ISF and .noise |
| Band-leg bias | 0.161 | 0.150 | .noise and the ring's AC runs |
| Pump and its bias | 0.410 | 0.351 | .noise |
| Filter resistor | 0.933 | 0.663 | 4kTR |
| Reference path | 0.325 | 0.336 | bound |
| PFD and retimer | 0.487 | 0.504 | bound |
| Spine | 0.288 | 0.249 | bound |
| Total, root sum of squares | 1.622 | 1.447 | |

rj_ps = 1.6225 (N = 12), against the specification's 5 ps. The loop behind it is band 2, icp 13
(26.9 µA) at N = 12 and band 5, icp 19 (39.3 µA) at N = 16.

| Check in the same run | Value |
|---|---|
| Ring at the ISF run's lock point | 4.0503 GHz, band 5, vctrl 0.3269 V |
| Shift per 2 fC kick | −1.600 to +1.580 ps, fit residual 46.8 fs |
| Ring gain from the ISF and the vctrl transfer | 2.508 GHz/V (3.277 GHz/V from the band's curve) |
| Frequency per volt of nband, of pband | +17.6 GHz/V, −9.30 GHz/V |
| Share of the reference cycle with the pump on | 1.36 % |
| CPU of the noise runs | isf 63.6 s, ring_noise 5.4 s, bias_noise 0.2 s, pump_noise 0.2 s |

The ISF's gain falls 23 % short of the band's fitted curve, so the ring's share of the estimate may be
low by a similar share. Raised by 3.277/2.508, the ring's 1.069 ps at N = 12 becomes 1.40 ps and the
total 1.85 ps, still well inside 5 ps.

![Phase noise by source, clean-clone sign-off run of commit 99267c4, bench model at ss, model estimate](phase_noise.png)

The plot is made by `python3 doc/noise_plot.py RUN/noise.json --label "NAME"` from the run folder's
saved spectra (noise.json, written by bench model at ss), and NAME, the run's name, goes into its
title. The plot above shows N = 12 and comes from a separate run outside CI of
`python3 doc/noise_plot.py build/signoff/scilane/spec/model/ss/noise.json --label "clean-clone sign-off
run of commit 99267c4, bench model at ss, model estimate"` in that clean clone, on the spectra of the
run in the table (model estimate from the schematic blocks).

## Limits of the estimate

In an earlier run, on the ring before its fine legs were widened, the ring's free-running phase noise
fell at 20 dB a decade from 10 kHz to 100 MHz, so BSIM-CMG's default flicker noise added no visible 1/f³
region. The ISF's mean was small there, and the low-frequency part carried 0.5 % of the ring's rate
noise at 100 kHz. The sign-off run of commit 99267c4 does not print either figure. Real flicker noise of
the kit's devices would add in-band ring noise that the loop suppresses only partly, so the ring figure
is low by whatever that flicker adds. Supply and substrate noise are not in the estimate.
