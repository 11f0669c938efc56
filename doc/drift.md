# Ring drift over temperature and supply

A locked part has to follow temperature and supply changes without a new search, since the lanes are
live. The loop follows a drift by moving vctrl, so the band choice leaves a margin m between the lock
point and each edge of the window. Moving down one band trades margin below the lock point for margin
above it, so a margin m on both sides needs an overlap of 2m between adjacent bands. The ring's drift
at a fixed band and vctrl must therefore fit inside m, or the overlap must be widened to twice the
drift plus one count.

sl_bias feeds the band legs from a flat reference of about vdd/R with a diode's slope. On it the ring
still moves by up to 8 % at a fixed band and vctrl, and no single reference slope serves the light and
heavy bands alike (Fine-leg vref, below). We therefore widened the overlap. The fine legs in sl_vco are
62 and 124 fins a stage (41 and 82 before), which gives each band about 2.2 band steps of fine range,
and the logic's band choice keeps a margin of 9 counts (281 MHz) on both sides of the lock point where
the overlap allows it. Twice the worst drift and a count now fits the least overlap at every lock point.

## Band choice with the drift margin

The search ends in the highest band whose count at vlo lies at least one count under the target, so the
lock point can sit just above vlo. When it lies within the margin of vlo, the logic counts the band
below at vtop and takes it if that count reaches the target plus the margin (rtl/sl_sequencer.sv, states
REACH and BELOW_TOP). The margin register resets to 9 counts, one count being 31.25 MHz of ring
frequency in the 64-cycle count. model/loopcalc.py makes the same choice, so the model's lock points,
bandwidth rows and these drift cases follow the logic.

On the model bench's fits of the present ring (`make logic-loops`, separate fit runs outside CI,
schematic), the choice gives the lock points below. Each lies at least 11 counts above vlo and 13
under vtop, at least 344 MHz either way.

| Corner | N | Band | Lock point (V) | Counts above vlo | Counts under vtop | vlo / vtop (V) |
|---|---|---|---|---|---|---|
| tt | 16 | 4 | 0.310 | 11 | 23 | 0.210 / 0.545 |
| tt | 12 | 1 | 0.395 | 24 | 13 | 0.210 / 0.545 |
| ss | 16 | 5 | 0.327 | 12 | 14 | 0.201 / 0.505 |
| ss | 12 | 2 | 0.348 | 15 | 13 | 0.201 / 0.505 |
| ff | 16 | 3 | 0.326 | 13 | 28 | 0.221 / 0.569 |
| ff | 12 | 1 | 0.348 | 18 | 26 | 0.221 / 0.569 |

## Drift at the lock points

These figures come from runs of the drift bench outside CI on the installed flat reference and ring,
one case a process (`python3 benches/ring_drift.py --case CASE --out build/drift_new/CASE` for each of
the six cases, the same runs that `make drift` makes in one folder, schematic, 124 ngspice runs).
Frequencies are in GHz.

| Case | °C | 0.665 V | 0.700 V | 0.735 V |
|---|---|---|---|---|
| tt_b4 | −40 | 4.1204 | 4.1202 | 4.0924 |
| tt_b4 | 25 | 4.0898 | 4.0999 | 4.0844 |
| tt_b4 | 85 | 4.1001 | 4.1159 | 4.1101 |
| tt_b1 | −40 | 3.1176 | 3.0490 | 2.9575 |
| tt_b1 | 25 | 3.1051 | 3.0477 | 2.9701 |
| tt_b1 | 85 | 3.1192 | 3.0705 | 3.0062 |
| ss_b5 | −40 | 4.1545 | 4.2005 | 4.2162 |
| ss_b5 | 25 | 4.0899 | 4.1460 | 4.1737 |
| ss_b5 | 85 | 4.0776 | 4.1370 | 4.1718 |
| ss_b2 | −40 | 3.0789 | 3.0559 | 3.0107 |
| ss_b2 | 25 | 3.0582 | 3.0446 | 3.0106 |
| ss_b2 | 85 | 3.0672 | 3.0595 | 3.0343 |
| ff_b3 | −40 | 4.2364 | 4.1854 | 4.1075 |
| ff_b3 | 25 | 4.2210 | 4.1827 | 4.1199 |
| ff_b3 | 85 | 4.2420 | 4.2133 | 4.1646 |
| ff_b1 | −40 | 3.3094 | 3.2078 | 3.0824 |
| ff_b1 | 25 | 3.3165 | 3.2282 | 3.1201 |
| ff_b1 | 85 | 3.3465 | 3.2702 | 3.1798 |

| Case | vctrl (V) | Temperature (MHz) | Supply (MHz) | Worst (MHz) | Worst (%) | Worst (counts) | Twice the worst and a count (MHz) | Least overlap of the corner (MHz) | Reference current, −40 to 85 °C / 0.665 to 0.735 V (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_b4 | 0.310 | −4 | −5 | 36 | 0.88 | 1.2 | 103 | 596 | −5.0 / +8.2 |
| tt_b1 | 0.395 | +21 | −135 | 162 | 5.30 | 5.2 | 355 | 596 | −5.0 / +8.2 |
| ss_b5 | 0.327 | −64 | +84 | 139 | 3.34 | 4.4 | 309 | 443 | −4.9 / +8.2 |
| ss_b2 | 0.348 | +4 | −48 | 68 | 2.24 | 2.2 | 168 | 443 | −4.9 / +8.2 |
| ff_b3 | 0.326 | +28 | −101 | 134 | 3.21 | 4.3 | 300 | 695 | −4.9 / +8.2 |
| ff_b1 | 0.348 | +62 | −196 | 264 | 8.18 | 8.5 | 559 | 695 | −4.9 / +8.2 |

The least overlap is the smallest of f(band, vtop) − f(band + 1, vlo) over adjacent bands on the same
fits' tables, between bands 6 and 7 at every corner. Twice the worst drift and a count fits inside it at
all six cases, with ff_b1 closest (559 against 695 MHz). The worst drift, 8.5 counts at ff_b1, also lies
within the margin of 9 counts. As before, the supply sets most of the drift in the light bands: at a
fixed band current (the bench's runs named CASE_..._flat) the ring falls by 474 MHz at ff_b1 from 0.665
to 0.735 V, and the reference's rise of 8.2 % takes back about 280 MHz of it.

The model's ramps in lock (doc/model_runs.md) take their drift from these tables, at each corner's own
lock point for N (model/power_up.py).

## Fine-leg vref (tried)

The fine legs' converter in sl_vco compares vctrl with vdd/2 from a divider. A vref from a diode on a
pband copy, which moves 5.6 mV over the supply range against the divider's 35 mV, took 61 MHz off ff
band 1's supply drift on the ring of that time but raised ss band 5's, and its fall of 33 mV from −40 to
85 °C raised every case's temperature drift, so the worst case got no better and ss band 3 failed. vref
and the reference's slope move the light and heavy bands the same way, while their supply drifts have
opposite signs, so no setting of the two serves both. The failure note "Fine-leg vref over supply, and
the band overlap instead" has the runs.

On the ring with 41 and 82 fins, whose fine range was about 1.4 band steps, the worst drift at the lock
points of that time was 191 MHz at ss band 5 and 208 MHz at ff band 1, against a least overlap of 177
and 272 MHz, so twice the drift and a count did not fit at those two (doc/failures/ring-vref-supply.md).

## Constant-gm reference

The ring was measured at a fixed band and vctrl from −40 to 85 °C and over 0.665 to 0.735 V at each
process. The drift is about 43 % of the ring frequency, almost all of it from temperature, and far
beyond any overlap the bands can have. Its cause is the band-leg reference of sl_bias as it then was,
whose current rises by 44 % from −40 to 85 °C. A reference that is flat over temperature and rises
with the supply would leave about one count of drift, by arithmetic on the measured sensitivity.

## Bench

`make drift` runs benches/ring_drift.py, which writes its decks, logs and figures to build/drift.
Each run is sl_vco with sl_bias supplying nband and pband (en high, fast low) at a steady supply, so the
transient's operating point starts the 30 pF band-leg filters where they sit. The ring is kicked out
of its balanced point by .ic, runs for 3.5 ns at a 2 ps step, and is timed on the rising edges of all
eight phases from 1.5 to 3.5 ns. Each phase drives the first spine segment, whose second inverter
drives the segment's 4 fF wire, and a prescaler input stage, as in the top level. vctrl comes from a
source standing for the filter's R–C1 node, through R = 4 kΩ with C2 = 1 pF on vctrl.

| Case | Models | Band | vctrl (V) | Reason |
|---|---|---|---|---|
| tt_b4 | TT | 4 | 0.310 | lock point at N = 16 (calibration rule with its margin on the model bench's fits) |
| tt_b1 | TT | 1 | 0.395 | lock point at N = 12 |
| ss_b5 | SS | 5 | 0.327 | lock point at N = 16 |
| ss_b2 | SS | 2 | 0.348 | lock point at N = 12 |
| ff_b3 | FF | 3 | 0.326 | lock point at N = 16 |
| ff_b1 | FF | 1 | 0.348 | lock point at N = 12 |

Every case runs at −40, 25 and 85 °C and at 0.665, 0.700 and 0.735 V. Each process keeps its corner's
R and C scale (1.0 at tt, 1.2 at ss, 0.8 at ff). The kit has no resistor model, so every resistor is
ideal and has no temperature coefficient. At each case's 25 °C and 0.70 V point, one run raises nband
by 5 mV, and a second feeds both reference diodes from ideal currents raised by 2 % (see below).

At tt, 25 °C and 0.70 V, a 1 ps step moved the frequency by 0.15 MHz from the 2 ps step, in a separate
run outside CI on the constant-gm reference, when the cases were tt_b3, ss_b3, ff_b3 and ff_b5
(`python3 benches/ring_drift.py --case CASE --step 1p` makes such a run). The two halves of every timing window agree within 0.1 MHz. At ff and −40 °C the operating
point converges from some ring starts and not from others, so the bench tries up to three starts in turn
(doc/failures/drift-bench-operating-point.md).

## Frequency at fixed band and vctrl on the constant-gm reference

This section and the ones after it are from the constant-gm reference and its cases (tt_b3 at 0.361 V,
ss_b3 at 0.243 V, ff_b3 and ff_b5 at 0.264 V, the lock points of the ring of that time). All figures
are from one `make drift` run on the schematic netlists of that time (sl_bias with the vtop replica),
82 ngspice runs (two of them starts that failed) and 1,316 CPU s. Frequencies are in GHz, and the
runs are named in build/drift as CASE_TEMPERATURE_SUPPLY (for example tt_b3_m40c_665mv).

| Case | °C | 0.665 V | 0.700 V | 0.735 V |
|---|---|---|---|---|
| tt_b3 | −40 | 3.2190 | 3.1438 | 3.0454 |
| tt_b3 | 25 | 4.0561 | 4.0237 | 3.9613 |
| tt_b3 | 85 | 4.7685 | 4.7914 | 4.7769 |
| ss_b3 | −40 | 2.6954 | 2.6515 | 2.5874 |
| ss_b3 | 25 | 3.4059 | 3.4017 | 3.3705 |
| ss_b3 | 85 | 4.0043 | 4.0502 | 4.0620 |
| ff_b3 | −40 | 3.4416 | 3.3450 | 3.2247 |
| ff_b3 | 25 | 4.4171 | 4.3630 | 4.2785 |
| ff_b3 | 85 | 5.2494 | 5.2540 | 5.2184 |
| ff_b5 | −40 | 4.2087 | 4.1392 | 4.0435 |
| ff_b5 | 25 | 5.2893 | 5.2768 | 5.2262 |
| ff_b5 | 85 | 6.1785 | 6.2386 | 6.2518 |

One count of the 64-cycle count of the ring divided by 8 is f_ref / 64 × 8 = 31.25 MHz of ring
frequency. The temperature drift is taken at 0.70 V from −40 to 85 °C, the supply drift at 25 °C from
0.665 to 0.735 V, and the worst is the spread of all nine points. Percentages are of the 25 °C, 0.70 V
frequency.

| Case | Temperature (MHz) | Temperature (%) | Supply (MHz) | Supply (%) | Worst (MHz) | Worst (%) | Worst (counts) |
|---|---|---|---|---|---|---|---|
| tt_b3 | +1,648 | +40.9 | −95 | −2.4 | 1,746 | 43.4 | 55.9 |
| ss_b3 | +1,399 | +41.1 | −35 | −1.0 | 1,475 | 43.3 | 47.2 |
| ff_b3 | +1,909 | +43.8 | −139 | −3.2 | 2,029 | 46.5 | 64.9 |
| ff_b5 | +2,099 | +39.8 | −63 | −1.2 | 2,208 | 41.8 | 70.7 |

## Against the band choice's margin

The model bench's least overlap of adjacent bands is 37.9 % at tt, 31.4 % at ss and 36.0 % at ff, of
the narrower band's span over the window. Spread evenly over the bands between the lowest and highest
reach (2.40 to 5.82, 2.74 to 5.69 and 1.78 to 5.36 GHz), this is an overlap of about 240 MHz at tt,
160 MHz at ss and 235 MHz at ff. The margin on each side is half of that, about 120, 80 and 118 MHz,
or 2.6 to 3.9 counts.

The worst drift is 14 to 19 times that margin. Widening the overlap to twice the drift plus one count
would need 3.0 to 4.4 GHz, more than the spread of all eight bands, so no band choice can absorb the
drift. At ss a temperature change of about 7 °C uses up the margin.

## Where the drift comes from

sl_bias is a constant-gm reference. With an ideal resistor its current follows the carriers' mobility,
and the band-leg reference current rises by 44 % from −40 to 85 °C at 0.70 V (by 43 % at ss) and by
5.2 % from 0.665 to 0.735 V at 25 °C. The band legs and the fine-leg converter's tail copy it.

The second set of runs (suffix _flat) replaces sl_bias with its two reference diodes fed by ideal
currents, held at the values sl_bias gives at 25 °C and 0.70 V (19.87 µA at tt, 16.47 µA at ss, 25.05 µA
at ff). The ideal sources belong to the bench only and stand for a flat reference. The nominal point
lands within 0.11 MHz of the sl_bias run.

| Case | °C | 0.665 V | 0.700 V | 0.735 V |
|---|---|---|---|---|
| tt_b3 | −40 | 4.1359 | 3.9811 | 3.7986 |
| tt_b3 | 25 | 4.1631 | 4.0236 | 3.8576 |
| tt_b3 | 85 | 4.2189 | 4.0884 | 3.9351 |
| ss_b3 | −40 | 3.4610 | 3.3547 | 3.2239 |
| ss_b3 | 25 | 3.4974 | 3.4017 | 3.2823 |
| ss_b3 | 85 | 3.5569 | 3.4660 | 3.3544 |
| ff_b3 | −40 | 4.4753 | 4.2823 | 4.0614 |
| ff_b3 | 25 | 4.5400 | 4.3629 | 4.1595 |
| ff_b3 | 85 | 4.6236 | 4.4571 | 4.2678 |
| ff_b5 | −40 | 5.3872 | 5.2168 | 5.0090 |
| ff_b5 | 25 | 5.4263 | 5.2767 | 5.0900 |
| ff_b5 | 85 | 5.4971 | 5.3596 | 5.1891 |

At a flat reference the ring moves by only +2.7 to +4.0 % over temperature. The supply now dominates,
at −6.3 to −8.7 % over ±5 %, because at a fixed leg current the swing grows with the supply and the
ring slows. Under sl_bias the reference's own 5 % rise with the supply hides most of this.

## Sensitivity to the band-leg current

| Case | nband +5 mV (MHz/mV) | nmos leg (%/mV) | pmos leg (%/mV) | Frequency per leg current (%/%) |
|---|---|---|---|---|
| tt_b3 | 22.6 | 1.25 | 0.94 | 0.85 |
| ss_b3 | 17.6 | 1.22 | 0.90 | 0.85 |
| ff_b3 | 24.8 | 1.25 | 0.98 | 0.88 |
| ff_b5 | 27.6 | 1.25 | 0.98 | 0.82 |

The nband column is the frequency change when nband alone starts 5 mV high (runs _nband). The leg
columns are the slopes of a 4-fin replica of a leg, drain at half the supply, for 1 mV on its gate.
The last column is from both reference currents raised by 2 % in the flat stand-in (runs _flat_up).

## Proposal

The band-leg reference should be made flat over temperature and should rise with the supply. The
table gives what each step leaves of the worst drift, and the overlap it would then need (twice the
drift plus one count).

| Case | sl_bias (MHz) | Flat (MHz) | Flat and tracking (MHz) | Overlap needed, sl_bias / flat / tracking (MHz) |
|---|---|---|---|---|
| tt_b3 | 1,746 | 420 | 29 | 3,523 / 872 / 90 |
| ss_b3 | 1,475 | 333 | 25 | 2,981 / 697 / 81 |
| ff_b3 | 2,029 | 562 | 31 | 4,090 / 1,156 / 92 |
| ff_b5 | 2,208 | 488 | 37 | 4,448 / 1,007 / 106 |

A flat reference removes 72 to 78 % of the drift, which still leaves 11 to 18 counts. The tracking
column adds a leg current that follows temperature and supply linearly, at the slopes that cancel a
plane fitted through each flat table, converted with the measured frequency per leg current. The
slopes are +0.75 to +0.99 % of current per % of supply and −0.25 to −0.37 % per 10 °C. What is left,
0.8 to 1.2 counts, is the curvature of the flat tables, so tracking removes about 98 % of the drift.
This column is computed from the measured tables and sensitivities, and no tracking reference has
been simulated.

A reference of one design has a single pair of slopes. With the tt slopes (+0.90 % per % and −0.25 %
per 10 °C) at every process, the same arithmetic leaves 29 MHz at tt, 74 MHz at ss, 100 MHz at ff in
band 3 and 88 MHz at ff in band 5. The overlap needed is then about 90, 179 and 207 MHz at the lock
bands, which the present overlap (about 240, 160 and 235 MHz) meets at tt and ff and misses at ss by
about 20 MHz. A current close to vdd / R with a small negative temperature slope fits these figures,
since vdd / R alone rises by 1 % per % of supply and stays flat with the kit's ideal resistors.
A current of exactly vdd / R, with no temperature slope, leaves 144 to 238 MHz by the same arithmetic.

## Open

- Only the ring and its band-leg reference were run over temperature and supply. The pump's window
  (vlo, vtop) depends on them as well and was not run.
