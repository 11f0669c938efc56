# bias_settle stopped at ff with a three-high vtop sink

To raise vtop at ss, the extra sink of the vtop replica was first made a three-high stack of one-fin
devices (about a third of a fin) in place of the two-high stack. With the band-leg reference that
follows the supply installed and Rl at 70 kΩ, bias_settle stopped at ff with "Timestep too small" at
48 ns, during the supply ramp, naming the node fast. tt and ss ran through, and the same deck with the
two-high stack or with a four-high stack ran through at ff as well.

The cause was not found. The named node has no part in the vtop replica, and the stop looks like a
numerical one during the ramp rather than a circuit fault. The four-high stack (about a quarter fin)
was kept, which also raises vtop a little more.

The four-high sink was taken out again with the band-leg reference (doc/failures/ring-drift-reference.md, last section).
