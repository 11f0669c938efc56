# Divider counter dividing by 7 from charge sharing

The first netlist of the 6/8 counter put the clocked pmos at the supply end of the first-stage
pull-up stacks in flops 1 and 3. While the clock was low, the nodes inside those stacks charged to
the supply behind an off data device. After the clock edge, x4 fell and opened the stack, and its
charge lifted a1, which was meant to hold low, to about 0.26 V. The second stage then evaluated
slowly, x1 rose one cycle early and the counter ran a 7-state loop (period 3.5 ns instead of
4.0 ns at N = 16, div_states bench, tt, schematic).

The clocked pmos was moved next to the output node in every first stage, so the stack is cut off
from a1 while the clock is high. In the same way the third-stage nmos stacks now have the b device
at the output and the clock device at the supply. The counter then ran the 8-state cycle from every
start state.
