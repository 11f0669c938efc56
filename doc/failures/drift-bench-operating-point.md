# Drift bench lost its operating point at ff and −40 °C

The first drift runs at ff and −40 °C stopped with "Timestep too small; initial timepoint", naming en,
fast or band2, none of which was the cause. Gmin and source stepping failed as well. A 1 Tohm shunt on
every node (`.option rshunt=1e12`) brought 0.70 V through. At 0.735 V the operating point still failed
from the two-phase kick and converged from a snapshot of all eight phases, while at 0.665 V the
snapshot failed and the kick converged.

The bench now keeps the 1 Tohm shunt and tries up to three ring starts in turn. The ring has settled
long before it is timed, and the three starts agree within 0.03 MHz at tt.

The shunt is kept that high on purpose. With 1 Gohm, as the loop bench and several block benches use,
the tt run at 25 °C and 0.70 V sat 1.7 mV low on nband and 0.9 mV low on pband through the 1 Mohm
filters, and the ring ran 25 MHz (0.6 %) slow.

The stand-in of a flat reference first fed its diodes through the 1 Mohm filter resistors and landed
12 MHz below sl_bias at the nominal point. The currents were read at the filtered nodes, so the drop
that the band legs' gate leakage makes across those resistors was counted twice. The diodes now drive
the filter capacitors directly, and the nominal points agree within 0.11 MHz.
