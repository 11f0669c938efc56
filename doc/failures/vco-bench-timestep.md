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
