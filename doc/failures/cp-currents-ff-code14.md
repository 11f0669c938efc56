# cp_currents at ff, code 14

The pump pair that cp_currents sets through pump_code was run at every code that the calibration rule
gives at ff (`signoff sim benches/blocks.toml cp_currents --corner ff --at
pump_code=13,14,15,19,20,21 -j 2`, a separate run outside CI, schematic). At code 14 the DC sweep's
first operating point failed: gmin stepping and source stepping failed, the transient operating point
stopped with "Timestep too small" and ngspice named node en, so the run printed no figure. Codes 13,
15 and 19 to 21 ran on the same deck, and the fixed pumps at codes 27, 30 and 51 ran in each of them.

Node en is sl_bias's enable, driven through 1 kΩ, so the solver did not find the bias's operating
point with the pumps' load at that code. Whether the pump at code 14 has a fault of its own has not
been checked, and nothing has been tried on it yet. A start from a transient ramp of the supply, as
the preset bench makes, is the first thing to try.

Those were the rule's codes on the ring with fine legs of 41 and 82 fins. On the present ring the rule
gives 7 to 9 and 11 to 13 at ff, which all ran (doc/crossings.md). Code 14 alone still stops the same
way (`signoff sim benches/blocks.toml cp_currents --corner ff --at pump_code=14 -j 1`, a separate run
outside CI, schematic).
