# REFBUF and FBBUF edge rates

## What happened

The retime_match bench first drove REFBUF and FBBUF from the same source (20 ps edges through 1 kΩ)
and found them 0.45 ps apart at tt. In the loop, REFBUF sees the pin's edge through 100 Ω while FBBUF
sees the far end of the spine. With the bench changed to that drive (the spine's last two segments
copied in front of FBBUF), the far-end edge is 18.0 ps (20 to 80 %) at ss against the pin's 12.0 ps,
and FBBUF came out 3.45 ps slower than REFBUF (schematic). That was the second largest term of the
static phase error at ss after the pump.

## Fix

Only the rising input edge is timed, so the input inverter was skewed low: one rvt pmos fin and three
lvt nmos fins in place of two and two, which keeps four fins of input load. The stage now switches early
on a slow rising edge, and FBBUF against REFBUF is 0.45 ps (tt), 1.43 ps (ss) and 0.07 ps (ff)
(retime_match, schematic). In scratch runs outside CI of the same deck at ss, with an inverter in place
of the logic buffer, a three-fin rvt nmos gave 2.67 ps and four rvt fins 2.33 ps. Those trial decks are
not kept.
