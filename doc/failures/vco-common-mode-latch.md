# VCO common-mode latch

A ring of four pseudo-differential stages has an even number of inversions along each single-ended
path. Besides oscillating, it can hold a state in which both outputs of a stage sit at the same level,
high in one stage and low in the next. Only the keepers stop it.

The test for it forces that pattern with 3 mA current sources for 350 ps, with a few millivolts of
imbalance between the two halves, and then releases it. Keepers on the starved rails alone (64 fins)
stayed latched at tt in every band, with the pairs held at about 0.49 V and 0.19 V. Keepers on the full
rails alone broke the latch at 48 fins but not at 21. Because they are not starved, they also made the
ring 35 % slower at ff than at tt with the bench's fixed bias current.

The ring now has both kinds. The starved keepers (64 fins) give the regeneration, and small rail
keepers (28 fins) pull a pair's common level back to mid-rail. With rail keepers of 16 fins the latch
held at ss in band 7, and with 20 fins it escaped only after 1.6 ns, so 28 fins leaves some margin.
With the final sizes the ring leaves the forced state within 0.35 ns of release at tt, ss and ff, in
bands 0 and 7 at vctrl 0.20 and 0.50 V and in band 3 at 0.35 V. These runs were made on scratch decks.

The check is now the vco_latch bench. It starts the ring by .ic rather than by forcing currents, from
the latch state and from every node at mid-rail, in every band at 0.20 and 0.50 V, and requires each
run to oscillate with the eight phases rising in order. Its results are listed in Block benches.

