# Pump charge sharing at the steering node

The first pump had 64-fin pmos and 32-fin nmos output and steering switches. Between pulses both
output stacks are steered to the dump node, which settles where the two steered currents balance
(0.24 V at tt), not at the output voltage. When a switch closes, the stack's drain node moves from the
dump voltage to the output voltage, and its charge is taken from the output in both cases. With
out at 0.35 V the UP pulse delivered 6.75 fC and the DN pulse took 8.37 fC, and a simultaneous
60 ps pair left -0.89 fC, about 9 ps of static phase error at 92.5 uA (cp_currents bench, tt,
schematic).

Both switches were halved (32-fin pmos, 16-fin nmos) to cut the drain-node capacitance. The pair now
leaves 0.24 fC at tt and 0.34 fC at ss. A follower holding the dump node at the output voltage would
remove the term, at the cost of a small amplifier; it was built later (see the note on the floating
dump node).
