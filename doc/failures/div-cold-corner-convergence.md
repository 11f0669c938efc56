# Divider benches failing at the fast, cold corner

At ff (-40 C) the off current of the ASAP7 devices is so small that the dynamic nodes of the TSPC
stages, and the inner nodes of stacks with both devices off, have no usable DC path. The operating
point failed in 42 of the 66 div_states cases even with the counter's four outputs set by .ic, and
the prescaler's operating point failed with only its three outputs set (schematic).

For the prescaler, every dynamic node of the three stages was set by .ic (a, b and c of each stage),
and div_presc then ran at ff. For the 6/8 counter this was not enough. With a shunt on every node
the operating point converges, but the transient still stopped with "Timestep too small" at clock
edges when the step was capped at 4 ps, with the sparse solver and with KLU alike (10 of the first
17 cases with KLU). At that point the precharged nodes sit 40 to 60 mV above the supply from clock
feed-through.

The div_states bench now sets `.options klu rshunt=1e9` and caps the step at 1 ps, as the benches
with kit flops do. That makes a case take about 30 s instead of 11 s. The whole-loop deck caps the
step at 4 ps, so at ff it may meet the same stall in the dividers. Weak keepers on the dynamic
nodes, which would give every node a DC path, are the next thing to try if it does.
