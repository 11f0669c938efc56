# PFD reset pulse spread over corners

## What happened

With regular-threshold devices in the reset path, the gated detector gave an overlap of 35 ps
at tt, 48 ps at ss and 26 ps at ff (benches/pfd_reset.sp, schematic). The ratio between ss and
ff was close to 1.9, which leaves no room inside the 30 to 60 ps window once the spread between
lead cases (about 10 %) is added. The case spread came from the series PMOS pair of the AND
gate, which is slower when the earlier input arrives on the inner device.

## Fix

Measurements of a five-stage inverter chain at the three corners (schematic) show that the stage delay moves
by 1.66 times between ss and ff for regular-threshold devices and by 1.47 times for
super-low-threshold ones. The detector's own gates now use super-low-threshold devices, and the
AND gate's PMOS pair is three fins wide so the start of the reset hardly depends on which input
came last. The delay is set by four long-channel stages, and the input load of the reset pin
driver trims it. The overlap is now 41 to 43 ps at tt, 53 to 56 ps at ss and 32 to 34 ps at ff
over all lead cases (benches/pfd_reset.sp, schematic).
