* Full-rate retiming flop with asynchronous reset
.subckt sl_retime vdd vss ck d rn q

* flop
xff vss vdd ck d rn vdd qn DFFASRHQNx1_ASAP7_75t_R
Cqn qn vss {0.15f*wscale}

* output inverter
Nqp q qn vdd vdd pmos_rvt l=20n nfin=3 $ drives one PFD clock pin with a sharp edge
Nqn q qn vss vss nmos_rvt l=20n nfin=3 $ drives one PFD clock pin with a sharp edge
Cq q vss {0.15f*wscale}

.ends sl_retime
