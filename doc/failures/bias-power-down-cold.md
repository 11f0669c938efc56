# Power-down bench stopped at ss and −40 °C

At ss_cold (ss, 0.665 V, −40 °C) and at ss_cold_rc_high (the same with R and C at 1.2) the power_down
bench stopped before its first time point. The operating point with en low did not converge. Gmin
stepping, source stepping and the transient operating point all failed, naming en at ss_cold and an
internal node of the nband load device at ss_cold_rc_high. At ss_cold_rc_high the operating point
converged with en high and fast low, and also with en low once a 1 Tohm shunt was put on every node
(`.option rshunt=1e12`, as the drift bench keeps).

We first started the transient from the running operating point at full supply, with en high and fast
low from time 0. At ss_cold, gear at the bench's 1 ns step then ran through the first 305 µs and stopped
with "Timestep too small" on the wake's en edge (node en). Trap at a 0.1 ns cap over the whole 306 µs
is about three million time points. Judged by the growth of their memory, our two such runs made about
17,500 points a minute on the shared machine, close to three hours a run, so we ended them early.

The deck therefore takes cold_ramp. Both supplies ramp from 0 V over that time with en low, the first
start follows 100 ns after the ramp, and the run ends at 5 µs, so only the first start is judged. With
a 1 µs ramp and trap at 0.1 ns, both corners still stopped 30 ps after the en edge. At ss_cold, trap at
a 20 ps cap stopped at the same point. The 1 Tohm shunt carried ss_cold_rc_high through, but not
ss_cold, and at ss_cold gear at a 0.1 ns cap with the shunt ran through.

## Fix

With cold_ramp above zero the deck adds the 1 Tohm shunt. The shunt draws under 1 pA a node, a
microvolt across the 1 Mohm band-leg filter. The runs and their figures are in doc/blocks.md under the
power_down bench. ss_cold_rc_high runs with trap at 0.1 ns, and ss_cold runs with gear at 0.1 ns,
because trap still stops there. The wake after a power-down has not been run at either corner.

Every run here other than the bench itself is a separate run outside CI, on the schematic. The bench
runs are `signoff sim C power_down --corner ss_cold_rc_high --at trap_step=0.1n --at cold_ramp=1u` and
`signoff sim C power_down --corner ss_cold --at gear_step=0.1n --at cold_ramp=1u`, with C a
configuration that includes benches/crossings.toml and adds the power_down bench.
