# Static phase error budget

At lock the loop settles where the pump delivers no net charge over a reference cycle. Any charge
left by an equal UP and DN pulse pair, and any difference between the reference and feedback paths
up to the PFD, therefore appears as a static offset between the reference pin and the last lane tap.
Each source is measured on its own short bench and converted to time at the PFD. A pump net charge Q
becomes Q / (icp × 2.5 µA) at the loop's pump code (24 at tt, 37 at ss, 16 at ff). The sign is
positive when the last tap is early against the pin: a net UP charge, a longer UP pulse, and a slower
feedback path all move the tap earlier.

## Budget

All figures are from schematic netlists, run with `signoff sim benches/blocks.toml BENCH --corner C`.

| Source | tt (ps) | ss (ps) | ff (ps) | Bench |
|---|---|---|---|---|
| Pump net charge of an equal 60 ps pair, vctrl 0.35 V | −0.40 | +1.62 | −2.02 | cp_charge |
| Pump net charge, vctrl 0.20 V | +3.84 | +6.83 | +2.97 | cp_charge |
| Pump net charge, vctrl 0.50 V | −4.28 | −6.16 | −6.19 | cp_charge |
| PFD input asymmetry (UP minus DN width at zero offset) | −0.16 | −0.14 | −0.30 | pfd_reset |
| Replica against retimer | +0.71 | +1.19 | +0.26 | retime_match |
| REFBUF (pin edge, 100 Ω) against FBBUF (spine far-end edge) | +0.45 | +1.43 | +0.07 | retime_match |
| Sum at 0.35 V | +0.60 | +4.10 | −2.00 | |
| Sum, worst of 0.20 and 0.50 V | +4.84 | +9.31 | −6.17 | |

The pump figures include the dump node, which a follower inside sl_cp now holds at the output. The
pump term dominates away from mid-window, because the UP and DN currents part there (up to 6.7 % at ss, cp_currents). The sum stays within 10 ps at all three
voltages and every corner, with the least margin at ss near 0.20 V.

## Sources that were reduced

| Source at ss | Before (ps) | Now (ps) | Change |
|---|---|---|---|
| Pump at 0.20 / 0.35 / 0.50 V | +17.1 / +3.3 / −11.9 | +6.8 / +1.6 / −6.2 | follower on the dump node |
| REFBUF against FBBUF | +3.45 | +1.43 | input stage skewed low |

The pump term dominated at ss and ff. Its floating dump node settled up to 190 mV away from the
output, and each switch-over shared that difference with the filter through the stacks' drain
capacitance. REFBUF was the second term at ss, where the spine's far-end edge (18.0 ps, 20 to 80 %)
is much slower than the pin's (12.0 ps). A low switching point in the input stage makes the rising
delay less dependent on the input edge.

The "before" pump figures come from the same cp_charge deck on the previous sl_cp. The first loop
measured 5.5 ps (tt), 15.7 ps (ss) and 12.2 ps (ff). With the previous pump and buffer, these benches
give about 13 ps at ss and 17 ps at ff when interpolated to that loop's lock voltages (0.287 V and
0.369 V), close to its figures, but about 0 ps at tt against its 5.5 ps. A loop run with the new blocks
has not been made.

## Against the loop

The first clean-clone sign-off of this change measured 13.4 ps (tt, in a run that was still drifting
after the release), 12.8 ps (ss) and 3.2 ps (ff) from the pin to the last tap. At ss the loop settled
10 ps early at the PFD, where this budget gives about 6 ps. The difference is the preset buffer's
leakage into vctrl with pre low, 189 nA at 0.25 V at ss, which the budget above leaves out and the loop
pays back with a longer DN pulse (doc/failures/lpf-preset-leakage.md). It goes with the new sl_lpf.
