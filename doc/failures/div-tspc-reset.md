# TSPC divide-by-2: stopped start-state runs and a held level after the reset release

The TSPC divide-by-2 of the first netlists (stack nodes raised to 0.15 fF, its reset blocking the
precharge of b through a series pmos and pulling b low) was run again beside the static 6/8 counter
in div_states at ff (schematic, a separate run outside CI of
`signoff sim benches/blocks.toml div_states --corner ff` on a copy of the tree holding that
netlist). 12 of the 66 cases failed, and every one of them stopped with "Timestep too small" at
117.5 ps, the first rising clock edge, with ngspice naming the clock node. The bench prints only
"fail:" for such a case. The three cases noted in "Dividers stalling at a 5 ps step at the cold
corner" (N = 16, select held, starts 0100, 0101 and 1101) are the first three of these stops, not
cycles that were missed. With the step cap of the same deck set to 4 ps, all 66 cases reached the
used cycle, and at 2 ps the first 46 cases did before that run was stopped. We could not tie the
stop to one device. Case 0100 ran through at 5 ps with the series reset pmos taken out of the old
stage, and the new stage below still ran with that pmos added.

The stage was redrawn with a different reset. Reset now holds c high through its own pmos and
discharges b through the clocked evaluation nmos, so b is low while ck is high and precharged while
ck is low, as after an edge that raised c. a, b and c are driven in reset with ck running or
stopped, and after the release the first rising ck edge gives the first q edge. This stage ran
div_states at ff with 66 of 66 cases and div_toggle at ff to 12 GHz, both at the bench's 5 ps cap.

A sweep of the release time over one clock period, and then in 0.05 ps steps across the rising ck
edge, found one more fault (scratch decks outside CI, divide-by-2 with the counter at N = 16,
4 GHz, ss, schematic). When reset fell within about 0.5 ps of the point where the evaluation of b
decides, b was left part way down (0.33 V with c at 0.46 V in one case). Nothing drives b while ck
is high and a is low, so such levels stayed until ck fell, and q sat between 20 and 80 % of the
supply for up to 125 ps, a runt into the counter's clock. A one-fin keeper pmos from vdd to b,
gated by c, now closes a loop through the c stage. In the same sweep every first q edge was a full
edge (20 to 80 % within 15 ps). Close to the deciding point it came late, up to 117 ps after the
clock edge at ss and 71 ps at ff among the release times tried, against 18 and 12 ps otherwise.
With the keeper the stage ran div_states with 66 of 66 cases at tt, ss and ff and at the crossings
ss_rc_low and ff_rc_high, and also in copies of the ss and ff decks with the step capped at the
whole-loop deck's 4 and 2 ps.

c shares its charge with the stack node z when ck falls with c high, and sags to 0.545 V at ss
(0.637 V at ff) for the rest of that low phase, while q stays within 1 mV of ground. With the clock
nmos moved next to c, c held the supply instead, but in reset c then dipped to 0.47 V at every
rising ck edge at ss, against 0.60 V with the data nmos next to c. We kept the data nmos next to c,
because the dip in reset is the larger of the two.
