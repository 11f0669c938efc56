# Ring range lost where the resistor and process spreads add

At two crossings of the specification's ranges the bands no longer cover 2.9 to 4.1 GHz. With SS
devices at 85 °C and R and C 20 % low (ss_rc_low), band 0 runs at 3.76 GHz at 0.20 V. With FF devices
at −40 °C and R and C 20 % high (ff_rc_high), band 7 reaches only 3.73 GHz at 0.50 V (vco_latch,
schematic). At tt, ss and ff the bands span 2.46 to 5.77, 2.80 to 5.71 and 1.78 to 5.27 GHz.

The band legs mirror the constant-gm bias, whose current falls as its resistor grows and as carrier
mobility rises. The sign-off corners pair the large resistor with the slow hot devices and the small
one with the fast cold devices, so the two spreads cancel there and the corners never showed it. The
pump takes the same current, so at ss_rc_low code 37 carries 1.5 times its tt current and its UP and
DN currents differ by 12.1 % at 0.50 V (cp_currents, schematic).

Not fixed yet. The band legs need a reference that does not follow the ideal resistor's spread, or
the bands must span both spreads together. The crossings are to be run again after either change.
