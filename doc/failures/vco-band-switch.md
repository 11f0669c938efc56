# VCO band switch stopped the operating point at ff

The first ring switched its binary band legs at the gates. Each gate line was fed from nband or pband
through a transmission gate and parked at the rail by a small pull-down or pull-up when its bit was
off.

With the supply ramp starting from 0 V, the operating point at t = 0 failed at ff (FF, 0.735 V, -40 C)
for every code with band0 low. ngspice reported "Transient op failed" with NaN on every node, and gmin
and source stepping did not help. At that instant the PMOS pass gates have nband or pband (0.23 to
0.44 V) on their source and drain while their body rail is still at 0 V. Taking out either the pass
gates or the parking devices made the operating point converge.

The switches were moved into the legs. Each binary leg now has a series switch next to its drain, an
NMOS driven by the band bit on the pull-down side and a PMOS driven by the inverted bit on the pull-up
side. No device then sits above its body rail at power-up, and nband and pband see only gates. The
ff operating point converges for every code, and the band gates no longer droop a few millivolts
under the ring's gate kick as the pass-gate lines did.
