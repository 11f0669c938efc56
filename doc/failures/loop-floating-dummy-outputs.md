# Loop deck stopped with "Timestep too small"

The first whole-loop decks stopped a few tenths of a nanosecond after the supply ramp with "Timestep too
small", naming the reference pin or a band input as the trouble node. Neither node was at fault: a
series resistor on the pin, a 100 fF pad and gear integration all failed the same way, and a 1 ps step
only hid it. The culprits were the outputs of the phase-equal dummy inverters in sl_pll and the unused
qb of the divide-by-2, which had no capacitance beyond their own drains and stopped Newton from
converging once the ring started switching.

Every net of sl_pll now carries its 0.15 fF wire load, and the internal nets of sl_bias, sl_cp, sl_lpf
and sl_vco that had none got theirs as well. The loop deck then runs with a 4 ps step at tt and ss.
At ff it still needs 3 ps (loop bench, schematic).
