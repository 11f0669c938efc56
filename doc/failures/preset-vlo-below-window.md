# vlo below the control window

With the flat reference installed, vlo was first set on Rl = 60 kΩ to sit near the pump's lower
matched-window edge (0.168, 0.161 and 0.176 V at tt, ss and ff, cp_currents runs outside CI,
schematic). The band rule keeps the highest band whose count at vlo lies a count below the target, so
at ss it chose band 6 for 4.0 GHz with the lock point at 0.192 V. The loop bench (`signoff sim
signoff/scilane.toml loop --corner ss`, a separate run outside CI) then found its lock voltage outside
the 0.20 to 0.50 V control window.

The pump's matched window reaches below the control window at every corner (0.12 to 0.14 V at codes 27
and 30), but a lock point must stay inside the control window. vlo therefore sits just inside it, on
Rl = 76 kΩ (0.210, 0.201 and 0.221 V), and the band rule keeps every lock point a count above that. The
ss loop then locked in band 5 at 0.380 V in the clean-clone sign-off of commit c84bb34.
