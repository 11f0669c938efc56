* Bang-bang sampler of the feedback clock against the reference
.subckt sl_bbs vdd vss ck d q

* clock delay
* The flop's clock is held back by about its own setup time, so the bit changes sign where the
* edges on ck and d meet. Without the delay a data lead shorter than the setup time read as a lag
* (up to 11.6 ps at tt and 19.5 ps at ss), and the bit sat off its zero at lock.
Nd1p ckb ck vdd vdd pmos_rvt l=20n nfin=4 $ four fins each side load ck as the kit flop's clock pin did
Nd1n ckb ck vss vss nmos_rvt l=20n nfin=4 $ four fins each side load ck as the kit flop's clock pin did
Nd2p ckd ckb vdd vdd pmos_slvt l=20n nfin=1 $ one slvt fin sets the timed rising edge (one lvt fin held it about 2 ps too long)
Nd2n ckd ckb vss vss nmos_rvt l=20n nfin=1 $ falling edge is not timed
Cckb ckb vss {0.15f*wscale}
Cckd ckd vss {0.15f*wscale}

* flop
xff vss vdd ckd d vdd vdd qn DFFASRHQNx1_ASAP7_75t_R
Cqn qn vss {0.15f*wscale}

* output inverter
Nqp q qn vdd vdd pmos_rvt l=20n nfin=2 $ one synchroniser input
Nqn q qn vss vss nmos_rvt l=20n nfin=2 $ one synchroniser input
Cq q vss {0.15f*wscale}

.ends sl_bbs
