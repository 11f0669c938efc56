# VCO bench stopped with "Timestep too small"

The first tuning decks aborted with "Timestep too small ... trouble with node nband" a few tenths of a
nanosecond after the ring started. The named node was misleading. The load inverters' outputs had no
capacitance beyond their own drains, and they were the nodes that failed to converge once the ring
swung. A capacitor on nband did not help, and a 1 ps maximum step did.

The bench now puts a 0.15 fF wire load on every load output as well as on the phase nets, and the
runs complete with the 4 ps maximum step.

The same decks also read frequencies that were still drifting at 1.5 ns. The 4-fin reference diode
alone needed about 2.5 ns to settle nband and pband against the band legs' gates. The bench now holds
both on 30 pF, as the bias block's filter does, and feeds the diodes from a steady rail so the
operating point sets them before the ring's supply ramps.

## Widened fine legs

With the fine legs at 62 and 124 fins, vco_tune at ff stopped with "Timestep too small ... trouble with
node xbias.enb" 0.28 ns into band 7 at 0.45 V, so it withheld its range figures. The node is sl_bias's
enable inverter output, held a few nV above ground, and it fails to converge as the ring starts. In
cut-down copies of the deck the run went through with 1 fF on that node, with gear, or at 2 ps. The
bench now repeats a run that ngspice stopped short once at 2 ps, as vco_latch does, and at tt every
figure stayed the same to the last digit. At ss_cold the bench's first operating point failed with
vctrl at 0.35 V, so no point was timed; it now starts at 0.20 V, where it converges. The points at 0.35
and 0.40 V there still fail their transient operating point (doc/crossings.md).
