# Transient stall on the divider's stack nodes

The first divider netlists had no load on the nodes inside series stacks. With both devices of a
stack off, such a node holds almost no charge, and trap integration stopped with "Timestep too small"
a few clock cycles into the run, each time at a different point (div2 and 6/8 counter together, tt,
schematic). Gear integration or a damped trap step got through, but the loop deck runs plain trap.

Every stack node was given an estimate of its shared diffusion, 0.05 fF scaled by wscale, in all three
divider blocks. The div_states bench then ran all 66 cases at tt and ss with the default
integration. The fast corner still stalls, see the cold-corner note.
