# cal_fail for references at the bottom of band 0

At ss the 3.0 GHz target lies in band 0, so the logic bench's placements across a band step sit at the
bottom of the whole range there. With the reference on band 0's edge at vlo (234.9 MHz at N = 12) and
0.05 of a step above it, calibration raised cal_fail. The search keeps no bit, band 0 is counted at
vlo, and that count is not a count below the target, so the band-0 rule raises cal_fail although the
ring reaches the reference inside the window. The 0.05 case passed in an earlier run of the bench,
where the count's phase fell the other way.

Not changed. A reference this close to band 0's edge would lock with vctrl at or just above vlo, with
no drift margin below it, which the band-0 rule refuses on purpose. The two cases stay in the bench as
listed misses until the drift margin of the band choice (second review case 3) settles what the rule
should accept at the bottom of the range.

With the three-level sl_bias installed, the ss loop of the logic bench carries vlo, vhi and vtop from
the preset bench (0.237, 0.472 and 0.477 V). The span from vlo to vtop is then 0.24 V of the pump's
0.168 to 0.518 V window, and the reach test at vtop fails for ss_n12_band0_edge, ss_n12_band0_step0.95
and ss_n16_band3_step0.05 (logic bench, model). The two band-0 cases of the earlier run pass or fail
with the count's phase.
