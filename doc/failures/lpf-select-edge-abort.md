# Preset bench stopped with "Timestep too small" at a select edge

The first sl_lpf with three preset levels had two amplifiers, one for vlo and one shared by vhi and
vtop, and the select decode switched their tails. Its preset bench stopped at 1.510 µs, 10 ns into the
20 ns ramp of sel0 from 00 to 01, with "Timestep too small ... trouble with node en". The named node was
misleading. A rerun with one bias, one filter and one pump stopped at the same time, and its waveforms
show the cause: when the decode crossed its threshold, the upper amplifier's tail switched on and pulled
its source node from 0.56 to 0.09 V within one 50 ps step. The gate charge of the 64-fin input device
was taken from lvl, and through the pass gate from vhi, which is a high-impedance node of sl_bias with
no capacitance beyond junctions. vhi fell from 0.41 to 0.24 V and vlo from 0.205 to 0.183 V in that
step, and Newton did not converge (tt, schematic). The same filter passed the edge when sel0 switched in
20 ps, because the step was then small where the tail turned on. The filter alone with ideal level
sources passed all three edges at a 5 ps step.

## Fix

The new buffer is one amplifier that runs for the whole preset. A select edge moves only the one-fin
pass devices in front of its input, so no tail or output device switches on the level nodes, and the
input's gate charge is drawn through a pass device rather than dumped in one step. The preset bench runs
through both 20 ns select ramps at a 5 ps maximum step at tt, ss and ff.
