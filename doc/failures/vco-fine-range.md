# VCO fine range fell short at ss

The first ring tuned with a fine leg on each side of every stage. The pull-down leg was an 11-fin slvt
device with vctrl on its gate, and the pull-up leg copied a 2-fin slvt device through a 2:11 mirror.
The band legs take their current from the bias, but these legs took theirs from vctrl against their
own threshold and mobility. Their swing over the window fell at ss (slow devices at 85 C) and grew at
ff (fast devices at -40 C), while a band step stayed nearly the same. With sl_bias feeding the band
legs, band 3 covered 1.18 band steps over the window at ss and 2.23 at ff (schematic, runs at 0.20 and
0.50 V only). A different threshold flavour would not help. In DC, with the drain at 0.12 V, the swing
of one fin over the window against a band LSB leg was 1.72 times larger at ff than at ss for slvt,
1.70 times for lvt and 1.67 times for rvt.

## Fix

vctrl now drives one side of a degenerated slvt pair, and the other side sits at vref = vdd/2 from a
resistor divider. Each half of the pair's tail is a 2-fin copy of nband. The pair steers most of its
tail across the window, so the current it hands on is close to a fixed share of a band LSB leg at every
corner. An slvt diode takes that current and sets vcp for the pull-up fine legs, and a copy of it feeds
an rvt diode that sets vcn for the pull-down legs. Each fine leg carries 8.5 times the pair's output.

With 10 kohm between the pair's sources and legs of 8 times, the least fine range was 1.36, 1.37 and
1.35 band steps at tt, ss and ff. The slope at ff was then only 0.94 GHz/V between 0.20 and 0.25 V,
about a third of its mid-window value, because the cold pair steers more sharply. 15 kohm flattens
the ends, and legs of 8.5 times bring the least fine range down to about 1.3 steps, which keeps the
gain at lock as low as the 1.25-step floor allows. The results are listed in Block benches.

## First converter

The first converter had two faults, and with both of them band 3 covered only 0.85 band steps at tt
and 0.64 at ss. It loaded the pair with a 2-fin rvt diode, which pulled vcp down to 0.21 V at vctrl
0.5 V (tt, DC) and left the vctrl device without drain headroom. The slvt diode at lower density
fixed that. It also had 2 pF on vref behind two 200 kohm resistors. That is a 200 ns time constant,
which no tuning run can wait for, and neither can the loop bench, whose supply ramps in 200 ps. The
divider is now 40 kohm to each rail with only its wire load on vref.
