# Loop deck start: operating point and band-leg bias

The whole loop has no DC operating point that ngspice finds at full supply: gmin and source stepping
both failed at tt, with the ring, the dynamic dividers and the kit flops together. The deck therefore
ramps the supply from 0 V in 200 ps.

A ramp from 0 V left nband and pband far from their values for the whole run, because the 30 pF of the
band-leg low-pass charges through 1 Mohm (and, before the boost, through the 20 uA branch alone). The
bench now finds the operating point of sl_bias alone first and starts both filter caps there by .ic.
The first attempt set pband to its final value at t = 0, but the pband cap hangs from vdd, so the ramp
lifted it by 0.7 V and the ring ran at 1.68 GHz instead of 4.0 GHz. The .ic of pband is now its
operating point less vdd (loop bench, tt, schematic).

The first aimed start came out at 0.3 to 0.6 ps at the PFD instead of 10 ps. The reference source's
delay had been set from the pin crossing, which lies half a 20 ps edge after the source's delay, so
the reference landed 10 ps late. The bench now measures that offset in the open-loop run and takes it
out (loop bench, tt and ss, schematic).
