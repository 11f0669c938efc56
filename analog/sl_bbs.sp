* Bang-bang sampler of the feedback clock against the reference
.subckt sl_bbs vdd vss ck d q

* flop
xff vss vdd ck d vdd vdd qn DFFASRHQNx1_ASAP7_75t_R
Cqn qn vss {0.15f*wscale}

* output inverter
Nqp q qn vdd vdd pmos_rvt l=20n nfin=2 $ one synchroniser input
Nqn q qn vss vss nmos_rvt l=20n nfin=2 $ one synchroniser input
Cq q vss {0.15f*wscale}

.ends sl_bbs
