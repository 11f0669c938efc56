* Self-starting divide-by-6/8 counter of four static flops
.subckt sl_div68 vdd vss ck nsel rst q

* Next state: x1 = aoi22(nsel, x4, nselb, x3), x2 = not x1, x3 = aoi21(x2, q, x3b), x4 = x3,
* with q = not x1. The aoi21 on x3 removes the unused states of the Johnson loop, so any start
* state joins the cycle within five clocks. Reset forces x1 low and x2, x3, x4 high, a state of
* both cycles, through the slave output gates, so it holds with the clock stopped.
* The flops are static master-slave latches because the dynamic nodes of a TSPC counter stall
* trap integration at the cold corner unless the step is held to 1 or 2 ps.

* local clock and control complements
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=2 $ sixteen gates, sets the latch hand-over
Nckn ckb ck vss vss nmos_lvt l=20n nfin=2 $ sixteen gates, sets the latch hand-over
Nrsp rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nrsn rstb rst vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nsp nselb nsel vdd vdd pmos_rvt l=20n nfin=1 $ static select, minimum size
Nsn nselb nsel vss vss nmos_rvt l=20n nfin=1 $ static select, minimum size

* flop 1 input, aoi22 selecting x4 (divide by 8) or x3 (divide by 6)
Nd11 k11 nsel vdd vdd pmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd12 k11 x4 vdd vdd pmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd13 d1 nselb k11 vdd pmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd14 d1 x3 k11 vdd pmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd15 d1 nsel k12 vss nmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd16 k12 x4 vss vss nmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd17 d1 nselb k13 vss nmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd18 k13 x3 vss vss nmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle

* flop 1, x1 reset low
Nm11 d1 ck ma1 vdd pmos_rvt l=20n nfin=1 $ master pass gate
Nm12 d1 ckb ma1 vss nmos_rvt l=20n nfin=1 $ master pass gate
Nm13 mb1 ma1 vdd vdd pmos_rvt l=20n nfin=1 $ master inverter
Nm14 mb1 ma1 vss vss nmos_rvt l=20n nfin=1 $ master inverter
Nm15 f11 mb1 vdd vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm16 ma1 ckb f11 vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm17 ma1 ck f12 vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm18 f12 mb1 vss vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Ns11 mb1 ckb sa1 vdd pmos_lvt l=20n nfin=1 $ slave pass gate, on the clock-to-q path
Ns12 mb1 ck sa1 vss nmos_lvt l=20n nfin=1 $ slave pass gate, on the clock-to-q path
Ns13 f13 rst vdd vdd pmos_lvt l=20n nfin=2 $ nor pull-up pair sets the x1 edge
Ns14 x1 sa1 f13 vdd pmos_lvt l=20n nfin=2 $ nor pull-up pair sets the x1 edge
Ns15 x1 sa1 vss vss nmos_lvt l=20n nfin=1 $ drives the output inverter and two gates
Ns16 x1 rst vss vss nmos_rvt l=20n nfin=1 $ reset only
Ns17 f14 x1 vdd vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns18 sa1 ck f14 vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns19 sa1 ckb f15 vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns1a f15 x1 vss vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size

* flop 2, x2 = not x1, reset high
Nm21 q ck ma2 vdd pmos_rvt l=20n nfin=1 $ master pass gate
Nm22 q ckb ma2 vss nmos_rvt l=20n nfin=1 $ master pass gate
Nm23 mb2 ma2 vdd vdd pmos_rvt l=20n nfin=1 $ master inverter
Nm24 mb2 ma2 vss vss nmos_rvt l=20n nfin=1 $ master inverter
Nm25 f21 mb2 vdd vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm26 ma2 ckb f21 vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm27 ma2 ck f22 vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm28 f22 mb2 vss vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Ns21 mb2 ckb sa2 vdd pmos_rvt l=20n nfin=1 $ slave pass gate
Ns22 mb2 ck sa2 vss nmos_rvt l=20n nfin=1 $ slave pass gate
Ns23 x2 sa2 vdd vdd pmos_rvt l=20n nfin=1 $ nand, drives two gates
Ns24 x2 rstb vdd vdd pmos_rvt l=20n nfin=1 $ reset only
Ns25 x2 sa2 f23 vss nmos_rvt l=20n nfin=1 $ nand, drives two gates
Ns26 f23 rstb vss vss nmos_rvt l=20n nfin=1 $ nand, drives two gates
Ns27 f24 x2 vdd vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns28 sa2 ck f24 vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns29 sa2 ckb f25 vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns2a f25 x2 vss vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size

* flop 3 input, aoi21 of x2, q and x3b (the slave node of flop 3)
Nd31 k31 x2 vdd vdd pmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd32 d3 q k31 vdd pmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd33 d3 sa3 k31 vdd pmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd34 d3 x2 vss vss nmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd35 d3 q k32 vss nmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle
Nd36 k32 sa3 vss vss nmos_rvt l=20n nfin=1 $ settles within half a 2 GHz cycle

* flop 3, reset high
Nm31 d3 ck ma3 vdd pmos_rvt l=20n nfin=1 $ master pass gate
Nm32 d3 ckb ma3 vss nmos_rvt l=20n nfin=1 $ master pass gate
Nm33 mb3 ma3 vdd vdd pmos_rvt l=20n nfin=1 $ master inverter
Nm34 mb3 ma3 vss vss nmos_rvt l=20n nfin=1 $ master inverter
Nm35 f31 mb3 vdd vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm36 ma3 ckb f31 vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm37 ma3 ck f32 vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm38 f32 mb3 vss vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Ns31 mb3 ckb sa3 vdd pmos_rvt l=20n nfin=1 $ slave pass gate
Ns32 mb3 ck sa3 vss nmos_rvt l=20n nfin=1 $ slave pass gate
Ns33 x3 sa3 vdd vdd pmos_rvt l=20n nfin=1 $ nand, drives three gates
Ns34 x3 rstb vdd vdd pmos_rvt l=20n nfin=1 $ reset only
Ns35 x3 sa3 f33 vss nmos_rvt l=20n nfin=1 $ nand, drives three gates
Ns36 f33 rstb vss vss nmos_rvt l=20n nfin=1 $ nand, drives three gates
Ns37 f34 x3 vdd vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns38 sa3 ck f34 vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns39 sa3 ckb f35 vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns3a f35 x3 vss vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size

* flop 4, x4 = x3, reset high
Nm41 x3 ck ma4 vdd pmos_rvt l=20n nfin=1 $ master pass gate
Nm42 x3 ckb ma4 vss nmos_rvt l=20n nfin=1 $ master pass gate
Nm43 mb4 ma4 vdd vdd pmos_rvt l=20n nfin=1 $ master inverter
Nm44 mb4 ma4 vss vss nmos_rvt l=20n nfin=1 $ master inverter
Nm45 f41 mb4 vdd vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm46 ma4 ckb f41 vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm47 ma4 ck f42 vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm48 f42 mb4 vss vss nmos_rvt l=20n nfin=1 $ master hold, minimum size
Ns41 mb4 ckb sa4 vdd pmos_rvt l=20n nfin=1 $ slave pass gate
Ns42 mb4 ck sa4 vss nmos_rvt l=20n nfin=1 $ slave pass gate
Ns43 x4 sa4 vdd vdd pmos_rvt l=20n nfin=1 $ nand, drives two gates
Ns44 x4 rstb vdd vdd pmos_rvt l=20n nfin=1 $ reset only
Ns45 x4 sa4 f43 vss nmos_rvt l=20n nfin=1 $ nand, drives two gates
Ns46 f43 rstb vss vss nmos_rvt l=20n nfin=1 $ nand, drives two gates
Ns47 f44 x4 vdd vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns48 sa4 ck f44 vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns49 sa4 ckb f45 vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns4a f45 x4 vss vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size

* output, also the x1 complement for flops 2 and 3
Npq q x1 vdd vdd pmos_lvt l=20n nfin=1 $ one fin: a sharper edge into the kit flop's data pin stalled the cold-corner run
Nnq q x1 vss vss nmos_lvt l=20n nfin=1 $ one fin: a sharper edge into the kit flop's data pin stalled the cold-corner run

* wire loads
Cckb ckb vss {0.15f*wscale}
Crstb rstb vss {0.15f*wscale}
Cnselb nselb vss {0.15f*wscale}
Cq q vss {0.15f*wscale}
Cd1 d1 vss {0.15f*wscale}
Cd3 d3 vss {0.15f*wscale}
Cma1 ma1 vss {0.15f*wscale}
Cma2 ma2 vss {0.15f*wscale}
Cma3 ma3 vss {0.15f*wscale}
Cma4 ma4 vss {0.15f*wscale}
Cmb1 mb1 vss {0.15f*wscale}
Cmb2 mb2 vss {0.15f*wscale}
Cmb3 mb3 vss {0.15f*wscale}
Cmb4 mb4 vss {0.15f*wscale}
Csa1 sa1 vss {0.15f*wscale}
Csa2 sa2 vss {0.15f*wscale}
Csa3 sa3 vss {0.15f*wscale}
Csa4 sa4 vss {0.15f*wscale}
Cx1 x1 vss {0.15f*wscale}
Cx2 x2 vss {0.15f*wscale}
Cx3 x3 vss {0.15f*wscale}
Cx4 x4 vss {0.15f*wscale}

* stack nodes
Ck11 k11 vss {0.15f*wscale}
Ck12 k12 vss {0.15f*wscale}
Ck13 k13 vss {0.15f*wscale}
Ck31 k31 vss {0.15f*wscale}
Ck32 k32 vss {0.15f*wscale}
Cf11 f11 vss {0.15f*wscale}
Cf12 f12 vss {0.15f*wscale}
Cf13 f13 vss {0.15f*wscale}
Cf14 f14 vss {0.15f*wscale}
Cf15 f15 vss {0.15f*wscale}
Cf21 f21 vss {0.15f*wscale}
Cf22 f22 vss {0.15f*wscale}
Cf23 f23 vss {0.15f*wscale}
Cf24 f24 vss {0.15f*wscale}
Cf25 f25 vss {0.15f*wscale}
Cf31 f31 vss {0.15f*wscale}
Cf32 f32 vss {0.15f*wscale}
Cf33 f33 vss {0.15f*wscale}
Cf34 f34 vss {0.15f*wscale}
Cf35 f35 vss {0.15f*wscale}
Cf41 f41 vss {0.15f*wscale}
Cf42 f42 vss {0.15f*wscale}
Cf43 f43 vss {0.15f*wscale}
Cf44 f44 vss {0.15f*wscale}
Cf45 f45 vss {0.15f*wscale}

.ends sl_div68
