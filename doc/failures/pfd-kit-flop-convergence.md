# Benches with kit flops: operating point and time step

## What happened

Decks that hold kit flops (DFFASRHQNx1_ASAP7_75t_R) ran into three problems in ngspice 45.

- At ff (-40 C) the operating point failed, with gmin and source stepping both giving up, even
  for one flop and a clock source. The inverter alone converged.
- With the default sparse solver, one detector took a minute for 2 ns, at about 22 Newton
  iterations a time point.
- With a 4 ps or 2 ps maximum step, runs stopped with "Timestep too small" (a step of 5e-24 s)
  a few nanoseconds in, at tt and ff. The node named in the message changed with the netlist,
  so it was not the cause.

## Fix

The benches of the detector, the retimer and the spine set `.options klu rshunt=1e9` and use
`.tran 1p STOP 0 1p`. The 1 GOhm shunt on every node lets the ff operating point converge and
draws under a nanoampere a node. On the same 1.5 ns of the detector bench at tt, KLU took 1 s and
400 time points where the sparse solver took 46 s and 2,100. No run of these benches has failed
since.
