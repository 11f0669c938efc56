# VCO bench operating point failed with the real bias

When the tuning bench moved from ideal 20 uA references to sl_bias, the transient operating point
failed at ff for band 3 with "Timestep too small; initial timepoint: trouble with node xbias.enb". The
bias sits on its own steady rail there, while the ring's supply ramps from 0 V, and the band bits were
already at the full supply at t = 0. The band switches' gates were then 0.735 V above an unpowered
ring.

The band bits now ramp with the ring's supply, and each run sets them by changing the ramp's end
value. The operating point converges at every code, and ff band 3 at 0.20 V ran at 3.13 GHz on the
first ring with its bits ramped.
