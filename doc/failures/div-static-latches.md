# Dividers stalling at a 5 ps step at the cold corner

The whole-loop deck at ff had to run at a 2 ps step because of the TSPC dividers, so the aim was to
bring them to 5 ps. With the stack nodes at the full 0.15 fF wire load, the divide-by-2 ran alone at ff
with a 5 ps cap, and so did the prescaler from 6 to 12 GHz. With the TSPC 6/8 counter as its load, the
divide-by-2 stopped with "Timestep too small" at the first clock edge at every frequency of div_toggle,
and the counter alone stopped at its second clock edge (scratch decks outside CI, not kept, ff,
schematic). At a 1 ps step the counter deck ran, and its precharged and stack nodes sat up to 60 mV
above the supply and down to -0.18 V, pushed there by clock feed-through with every device around them
off.

Both dividers were rebuilt from static master-slave latches that hold through clocked inverters,
keeping the counter's next-state logic and so its self-starting cycle. Reset acts on the slave's output
gate, so it holds with the clock stopped. In the divide-by-2 it acts on the master's nor as well,
so a release while ck is high gives no early edge.

The static dividers still stalled once, 1.5 ps after the counter's output edge, in the reset
release case of div_states. That case ran through with the retiming flop taken off the output, so
the trigger was the kit flop's extracted network meeting a sharp edge, as in "Benches with kit
flops: operating point and time step". With the output inverter cut from 3 and 2 fins to one fin
each side, the case ran, and so did all of div_states at ff and ss.

The TSPC divide-by-2 was also tried again beside the static counter. It ran at ff without a stall,
but 3 of the first 18 start-state cases missed the cycle (N = 16, select held, starts 0100, 0101
and 1101). The reason was not found then, so the divide-by-2 stayed static. The prescaler stays TSPC.
Those three cases were later shown to be runs that stopped at the bench's 5 ps step, not missed
cycles, and the divide-by-2 is TSPC again (doc/failures/div-tspc-reset.md).
