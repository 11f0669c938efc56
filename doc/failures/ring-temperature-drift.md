# Ring drift over temperature far beyond the band margin

At a fixed band and vctrl the ring moved by 41 % from −40 to 85 °C at tt (band 3, 0.361 V, 0.70 V,
3.14 to 4.79 GHz), and by 42 to 47 % over temperature and ±5 % supply at every process (drift bench,
schematic). The band choice's margin is about 80 to 120 MHz a side, so the drift is 14 to 19 times
what the bands can absorb.

The band-leg reference of sl_bias is a constant-gm core. With an ideal resistor its current follows
the carriers' mobility and rises by 44 % from −40 to 85 °C. The ring follows the leg current at about
0.85 % per %. With the reference held at its 25 °C current by ideal sources in the bench, the ring
moves only 3 to 4 % over temperature, and the supply then dominates (−6 to −9 % over ±5 %), because at
a fixed leg current the ring slows as its swing grows.

Not fixed yet. The band-leg reference must fall by only about 0.3 % per 10 °C and rise with the
supply by about 0.9 % per %, which by arithmetic on the measured sensitivity leaves about one count of
drift. The figures and the proposal are in doc/drift.md.
