# Static phase error budget

At lock the loop settles where the pump delivers no net charge over a reference cycle. Any charge
left by an equal UP and DN pulse pair, and any difference between the reference and feedback paths
up to the PFD, therefore appears as a static offset between the reference pin and the last lane tap.
Each source is measured on its own short bench and converted to time at the PFD. A pump net charge Q
becomes Q / (icp × 2.5 µA), where icp is the pump code that the calibration rule sets at the corner,
as on a shipped part. The rule counts the locked band over 128 cycles at vlo and at vhi and takes
icp = 2 × N × k / span, with N = 16 and k = 22.2. The loop bench runs behind this budget were made
while the span was still counted over 64 cycles and icp = N × k / span, and there the rule gave code
27 at tt (band 3, span 13 counts of 64 cycles), 30 at ss (band 3, span 12) and 51 at ff (band 5, span
7). The sign is positive when the last tap is early against the pin: a net UP charge, a longer UP
pulse, and a slower feedback path all move the tap earlier.

## Budget

The pump figures come from the schematic netlists of this change, in separate runs outside CI, one
for each corner C:

    signoff sim benches/blocks.toml cp_currents --corner C --out build/pump-codes/cp_currents_C
    signoff sim benches/blocks.toml cp_charge --corner C --out build/pump-codes/cp_charge_C

cp_charge picks the corner's code from the supply. The PFD row comes from pfd_reset, which loads the
detector with sl_cp at code 37, and the two path rows from retime_match, in separate runs outside CI
on the present schematic netlists, one for each corner C:

    signoff sim benches/blocks.toml pfd_reset --corner C --out build/docs14/pfd_C
    signoff sim benches/blocks.toml retime_match --corner C --out build/retime/match_C

The two path rows add up to the whole path difference that retime_match prints (0.77, 2.35 and
−0.17 ps).

| Source | tt (ps) | ss (ps) | ff (ps) | Bench |
|---|---|---|---|---|
| Pump net charge of an equal 60 ps pair, vctrl 0.35 V | −0.15 | +0.94 | +0.13 | cp_charge |
| Pump net charge, vctrl 0.20 V | +3.99 | +5.59 | +3.62 | cp_charge |
| Pump net charge, vctrl 0.50 V | −3.96 | −5.74 | −3.25 | cp_charge |
| Pump net charge at the loop's lock voltage (0.375 / 0.265 / 0.29 V), interpolated | −0.79 | +3.58 | +1.52 | cp_charge |
| PFD input asymmetry (UP minus DN width at zero offset) | −0.09 | +0.43 | −0.58 | pfd_reset |
| Replica against retimer | +0.38 | +0.97 | −0.03 | retime_match |
| REFBUF (pin edge, 100 Ω) against FBBUF (spine far-end edge) | +0.39 | +1.38 | −0.14 | retime_match |
| Sum at 0.35 V | +0.53 | +3.72 | −0.62 | |
| Sum at the lock voltage | −0.11 | +6.36 | +0.77 | |
| Sum, worst of 0.20 and 0.50 V | +4.67 | +8.37 | −4.00 | |

The lock voltages are those of the present loop bench (schematic, separate runs outside CI with
`signoff sim signoff/scilane.toml loop --corner C`). cp_charge holds its pumps at 0.20, 0.35 and
0.50 V only, so the lock-voltage row is a straight line between the two nearest of them. A fourth
pump at the lock voltage in the same deck stops ngspice at the first time point (timestep too small).
The DC mismatch in cp_currents at the calibrated code, read at the lock voltages, is −0.8, +2.7 and
+1.9 % where the same straight line gives −0.8, +3.2 and +1.9 %, so the interpolated pump term is
probably about 15 % high at ss.

The pump figures include the dump node, which a follower inside sl_cp holds at the output. The pump
term dominates away from mid-window, because the UP and DN currents part there (up to 5.7 % at ss at
code 30, cp_currents). The sum stays within 10 ps at each voltage in the table and every corner,
with the least margin at ss near 0.20 V, against the specification's 20 ps from the pin to the last
tap.

## Random part at ss

Threshold mismatch moves each term away from its nominal value. We draw it as the spacing bench does,
an offset of 10 mV / √nfin sigma on every device of the part under test, from the seed's name
(seed01 to seed16) and the device's path in sl_pll, and run each seed and the nominal as a deck of
its own at ss. Each term has its mismatch on its own devices, and every other device stays nominal.

| Term | Devices with mismatch | Deck | Figure |
|---|---|---|---|
| Pump net charge | every device of sl_cp (43) | one sl_cp at code 19 into the loop filter at 0.33 V, eight equal 60 ps UP and DN pairs every 4 ns | net charge over the pairs at 17, 21 and 25 ns, as Q / (19 × 2.5 µA) |
| Replica against retimer | both sl_retime instances with their kit flops (70) | retime_match | flop_diff_ps |
| REFBUF against FBBUF | both sl_refbuf instances (8) | retime_match | refbuf_diff_ps |

Code 19 is the one that the calibration rule gives at ss for N = 16 (13 for N = 12), and 0.33 V lies
near the lock point of band 5 there (about 0.327 V). The pairs are 60 ps wide as in cp_charge, a
little wider than the 54.1 ps reset pulse of pfd_reset at ss. The replica and buffer terms run the
retime_match deck itself, with a copy of each varied instance that carries its own offsets.

The figures come from the schematic netlists of this change, in a separate run outside CI of
`make spe-random` (`python3 benches/spe_random.py --root build/spe_random`), folder
build/spe_random/run03. It made 51 ngspice runs, two at a time, and took 1,173 CPU s of ngspice.
Each run of the target makes a new numbered folder. The pump is sl_cp with its self-cascode stacks,
which the run's log names by its git blob, and retime_match has the spine's 32-fin segment drivers.
Sigma is the sample standard deviation over the 16 seeds.

| Term at ss | Nominal (ps) | Mean of the seeds (ps) | Mean less nominal (ps) | Sigma (ps) | Seed farthest from the nominal (ps) |
|---|---|---|---|---|---|
| Pump net charge, code 19, 0.33 V | −0.57 | +1.41 | +1.98 | 4.13 | +6.46 (seed06) |
| Replica against retimer | −0.97 | −1.66 | −0.69 | 2.62 | −6.86 (seed13) |
| REFBUF against FBBUF | −0.89 | −0.90 | −0.00 | 0.22 | −0.42 (seed15) |
| Root-sum-square | | | | 4.90 | |

The three terms come from separate devices, so their sigmas add in root-sum-square. We take the
loop bench's static phase error at ss as the systematic part, since it already holds every nominal
term above in one transistor loop.

| Static phase error at ss | ps |
|---|---|
| Systematic, loop bench (run whole, clean-clone sign-off of commit 81c211a) | 2.10 |
| Three sigma of the random part | 14.69 |
| Systematic + 3 sigma | 16.79 |
| Limit, pin to last tap | 20 |

The loop bench on this change's netlists gave 1.99 ps at ss (a separate run outside CI of
`signoff sim signoff/scilane.toml loop --corner ss`, schematic), which would make the total 16.68 ps.
The total is within the limit by 3.2 ps, so no reference device was sized up. Sixteen seeds give a
sigma to about 18 % (one standard error), and 4.90 ps at 18 % more would make the total 19.4 ps. The
pump's mean over the seeds lies 1.98 ps above its nominal, about 1.9 times the standard error of a
16-seed mean. If the three shifts (+1.29 ps together) are real and add to the loop's error, the total
is 18.1 ps. The loop bench gives its figure as a magnitude, so its sign against these terms is not
known.

The pump term dominates, with 71 % of the variance. Its UP current comes from the pmos mirror and
its DN current from the copy through the nmos mirror. An offset on the reference diode Npr1 moves
both alike, but one on the second path (Npl1 with 34 fins, Nnr1 with 17 and Nno1 with 62) parts UP
from DN. Those are the devices to size up first if the random part has to shrink.

An earlier run of the target (build/spe_random/run02), with the wide-swing cascode pump that was then
taken out (failure note "Wide-swing pump mirrors and their cascode bias"), gave 4.99 ps of pump sigma
and 19.01 ps in all.

The bench leaves out mismatch in the PFD (its UP minus DN width at zero offset, the pfd_reset term),
in sl_bias (which scales the pump current and so the conversion), and in the replica's self-reset
stage and the logic buffers. It runs at ss only, holds the pump at 0.33 V rather than at the
sign-off loop's own ss lock voltage (304.2 mV), and does not run the loop itself with mismatch.

## Sources that were reduced

| Source at ss, code 37 | Before (ps) | After (ps) | Change |
|---|---|---|---|
| Pump at 0.20 / 0.35 / 0.50 V | +17.1 / +3.3 / −11.9 | +6.8 / +1.6 / −6.2 | follower on the dump node |
| REFBUF against FBBUF | +3.45 | +1.43 | input stage skewed low |

The pump term dominated at ss and ff. Its floating dump node settled up to 190 mV away from the output,
and each switch-over shared that difference with the filter through the stacks' drain capacitance.
REFBUF was the second term at ss, where the spine's far-end edge (18.0 ps, 20 to 80 %, with the two-fin
spine inputs of that time) is much slower than the pin's (12.0 ps). A low switching point in the input
stage makes the rising delay less dependent on the input edge.

Both pump columns come from the same cp_charge deck at code 37, the ss code of the loop at that time,
the "before" column on the previous sl_cp and the "after" column on the sl_cp of commit f8444e5. The
first loop measured 5.5 ps (tt), 15.7 ps (ss) and 12.2 ps (ff). With the previous pump and buffer,
these benches give about 13 ps at ss and 17 ps at ff when interpolated to that loop's lock voltages
(0.287 V and 0.369 V), close to its figures, but about 0 ps at tt against its 5.5 ps.

## Against the loop

The clean-clone sign-off of commit c84bb34 (schematic, bench loop), with the band legs and pump on
the flat reference and the resized ring, measured 1.19 ps at tt (run settle), 1.72 ps at ss and
0.39 ps at ff (run settle_event), with the loop at 337.4, 379.6 and 356.4 mV and the pump at codes 24,
31 and 20. The settled errors at the PFD were −0.76, +0.81 and +0.37 ps. The budget above still holds
the pump terms at codes 27, 30 and 51 of the run before.

The clean-clone sign-off of commit d3259a3 (schematic, bench loop) measured 0.47 ps at tt (run
settle), 6.08 ps at ss and 2.41 ps at ff (run settle_event) from the pin to the last tap, with the
loop at 375.0, 264.7 and 267.3 mV and the pump at codes 27, 30 and 51, as in the budget above. The
settled errors at the PFD were +0.31, −3.26 and −2.26 ps. The loop bench's own charge run through
sl_pfd and sl_cp at the lock voltage (fit.log of that run) puts the offset of no net charge at +0.45,
−3.51 and −2.12 ps, within a ps of those. The sign-off of commit 359f8cf, with the earlier pump codes
36, 34 and 31, measured 4.68, 6.77 and 1.13 ps.

The first clean-clone sign-off, of commit f8444e5 with the previous sl_lpf, measured 13.4 ps (tt, in
a run that was still drifting after the release), 12.8 ps (ss) and 3.2 ps (ff). At ss that loop
settled 10 ps early at the PFD, where the budget of that time gave about 6 ps. The difference was the
preset buffer's leakage into vctrl with pre low, 189 nA at 0.25 V at ss, which the budget leaves out
and the loop paid back with a longer DN pulse (failure note "Static phase error at ss from the preset
buffer's leakage"). The leakage went with the new sl_lpf.
