* Phase-frequency detector
.subckt sl_pfd vdd vss ref fb hold up upb dn dnb

* flops
xup vss vdd ref vdd rstb vdd qnu DFFASRHQNx1_ASAP7_75t_R
xdn vss vdd fb vdd rstb vdd qnd DFFASRHQNx1_ASAP7_75t_R
Cqnu qnu vss {0.15f*wscale}
Cqnd qnd vss {0.15f*wscale}

* Super-low-threshold devices throughout, because their delay moves least between corners and
* the reset pulse has little room at ss and ff.

* both flops set
Nbp1 b1 qnu vdd vdd pmos_slvt l=20n nfin=3 $ series pair, wide so the start of the reset hardly depends on which input came last
Nbp2 both qnd b1 vdd pmos_slvt l=20n nfin=3 $ series pair, wide so the start of the reset hardly depends on which input came last
Nbn1 both qnu vss vss nmos_slvt l=20n nfin=1 $ minimum, ends the reset
Nbn2 both qnd vss vss nmos_slvt l=20n nfin=1 $ minimum, ends the reset
Cb1 b1 vss {0.15f*wscale}
Cboth both vss {0.15f*wscale}

* reset request, active low
Nrp1 r1 hold vdd vdd pmos_slvt l=20n nfin=2 $ series pair, ends the reset
Nrp2 rsn both r1 vdd pmos_slvt l=20n nfin=2 $ series pair, ends the reset
Nrn1 rsn hold vss vss nmos_slvt l=20n nfin=1 $ minimum, hold is static
Nrn2 rsn both vss vss nmos_slvt l=20n nfin=1 $ starts the reset
Cr1 r1 vss {0.15f*wscale}
Crsn rsn vss {0.15f*wscale}

* reset delay
Nc1p c1 rsn vdd vdd pmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc1n c1 rsn vss vss nmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc2p c2 c1 vdd vdd pmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc2n c2 c1 vss vss nmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc3p c3 c2 vdd vdd pmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc3n c3 c2 vss vss nmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc4p c4 c3 vdd vdd pmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc4n c4 c3 vss vss nmos_slvt l=40n nfin=1 $ delay stage, long channel
Nc5p gate c4 vdd vdd pmos_slvt l=20n nfin=2 $ drives both output gates
Nc5n gate c4 vss vss nmos_slvt l=20n nfin=2 $ drives both output gates
Nrp rstb gate vdd vdd pmos_slvt l=20n nfin=4 $ drives both flop reset pins, its input load trims the reset delay
Nrn rstb gate vss vss nmos_slvt l=20n nfin=4 $ drives both flop reset pins, its input load trims the reset delay
Cc1 c1 vss {0.15f*wscale}
Cc2 c2 vss {0.15f*wscale}
Cc3 c3 vss {0.15f*wscale}
Cc4 c4 vss {0.15f*wscale}
Cgate gate vss {0.15f*wscale}
Crstb rstb vss {0.15f*wscale}

* The outputs are gated by the delayed reset, because the kit flop takes about 50 ps at tt
* from its reset pin to QN. The flops are released only after both QN have gone high, so
* an output never reopens when the gate lets go.

* up outputs
Nugp1 ug1 qnu vdd vdd pmos_slvt l=20n nfin=2 $ series pair, output gate
Nugp2 uon gate ug1 vdd pmos_slvt l=20n nfin=2 $ series pair, output gate
Nugn1 uon qnu vss vss nmos_slvt l=20n nfin=1 $ minimum, output gate
Nugn2 uon gate vss vss nmos_slvt l=20n nfin=1 $ minimum, output gate
Nuip ui uon vdd vdd pmos_slvt l=20n nfin=1 $ light, first of two
Nuin ui uon vss vss nmos_slvt l=20n nfin=1 $ light, first of two
Nuop up ui vdd vdd pmos_slvt l=20n nfin=2 $ one pump switch drive
Nuon up ui vss vss nmos_slvt l=20n nfin=2 $ one pump switch drive
Nutn uon vdd ut vss nmos_slvt l=20n nfin=1 $ always on, stands in for one inverter delay
Nutp uon vss ut vdd pmos_slvt l=20n nfin=1 $ always on, stands in for one inverter delay
Nubp upb ut vdd vdd pmos_slvt l=20n nfin=2 $ one pump switch drive
Nubn upb ut vss vss nmos_slvt l=20n nfin=2 $ one pump switch drive
Cug1 ug1 vss {0.15f*wscale}
Cuon uon vss {0.15f*wscale}
Cui ui vss {0.15f*wscale}
Cut ut vss {0.15f*wscale}
Cup up vss {0.15f*wscale}
Cupb upb vss {0.15f*wscale}

* dn outputs
Ndgp1 dg1 qnd vdd vdd pmos_slvt l=20n nfin=2 $ series pair, output gate
Ndgp2 don gate dg1 vdd pmos_slvt l=20n nfin=2 $ series pair, output gate
Ndgn1 don qnd vss vss nmos_slvt l=20n nfin=1 $ minimum, output gate
Ndgn2 don gate vss vss nmos_slvt l=20n nfin=1 $ minimum, output gate
Ndip di don vdd vdd pmos_slvt l=20n nfin=1 $ light, first of two
Ndin di don vss vss nmos_slvt l=20n nfin=1 $ light, first of two
Ndop dn di vdd vdd pmos_slvt l=20n nfin=2 $ one pump switch drive
Ndon dn di vss vss nmos_slvt l=20n nfin=2 $ one pump switch drive
Ndtn don vdd dt vss nmos_slvt l=20n nfin=1 $ always on, stands in for one inverter delay
Ndtp don vss dt vdd pmos_slvt l=20n nfin=1 $ always on, stands in for one inverter delay
Ndbp dnb dt vdd vdd pmos_slvt l=20n nfin=2 $ one pump switch drive
Ndbn dnb dt vss vss nmos_slvt l=20n nfin=2 $ one pump switch drive
Cdg1 dg1 vss {0.15f*wscale}
Cdon don vss {0.15f*wscale}
Cdi di vss {0.15f*wscale}
Cdt dt vss {0.15f*wscale}
Cdn dn vss {0.15f*wscale}
Cdnb dnb vss {0.15f*wscale}

.ends sl_pfd
