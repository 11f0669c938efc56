# Bias start-up leg kept injecting

The first start-up leg pulled its kick node up with a pmos_rvt of l=200n and pulled it down with a
two-fin nmos_lvt on nbias. At tt the pull-up carried 2.9 uA, more than the pull-down could sink at the
running nbias, so the kick node stayed at 0.58 V and the injecting device fed 1.7 uA into the core. The
core ran at 10.9 uA instead of about 5 uA, with the band legs at 34 and 40 uA.

The pull-up was lengthened to l=1u and the pull-down doubled to four fins. The kick node now sits at
21 mV with the core running, the leg draws 1.1 uA, and the core current is 5.26 uA at tt, ss and ff
(DC operating point of the bias alone, schematic).
