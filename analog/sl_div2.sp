* Static divide-by-2 on a spine tap
.subckt sl_div2 vdd vss ck rst q qb

* A master-slave toggle of static latches. The TSPC stage it replaces held the whole loop deck at ff
* to a 2 ps step, and with the counter as its load it stopped at any step above 1 ps. Reset forces c
* high and q low through the slave's nand, with ck stopped or running. It also forces the master's
* nor low, so the master holds the same state and a release while ck is high gives no early edge.

* local clock and reset complements
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=2 $ with the two clocked gates, ck sees four fins each side as the dummies model
Nckn ckb ck vss vss nmos_lvt l=20n nfin=2 $ with the two clocked gates, ck sees four fins each side as the dummies model
Nrsp rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nrsn rstb rst vss vss nmos_rvt l=20n nfin=1 $ static, minimum size

* master, transparent while ck is low, samples q
Nm1 q ck ma vdd pmos_lvt l=20n nfin=1 $ pass gate, settles within half a 5 GHz cycle at ss
Nm2 q ckb ma vss nmos_lvt l=20n nfin=1 $ pass gate, settles within half a 5 GHz cycle at ss
Nm3 f6 rst vdd vdd pmos_rvt l=20n nfin=1 $ nor, settles within half a 5 GHz cycle at ss
Nm4 mb ma f6 vdd pmos_lvt l=20n nfin=1 $ nor, settles within half a 5 GHz cycle at ss
Nm9 mb ma vss vss nmos_lvt l=20n nfin=1 $ nor, settles within half a 5 GHz cycle at ss
Nm10 mb rst vss vss nmos_rvt l=20n nfin=1 $ reset only
Nm5 f1 mb vdd vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm6 ma ckb f1 vdd pmos_rvt l=20n nfin=1 $ master hold, minimum size
Nm7 ma ck f2 vss nmos_lvt l=20n nfin=1 $ master hold, one of the clocked gates
Nm8 f2 mb vss vss nmos_rvt l=20n nfin=1 $ master hold, minimum size

* slave, transparent while ck is high
Ns1 mb ckb sa vdd pmos_lvt l=20n nfin=1 $ pass gate on the clock-to-q path
Ns2 mb ck sa vss nmos_lvt l=20n nfin=1 $ pass gate on the clock-to-q path
Ns3 c sa vdd vdd pmos_lvt l=20n nfin=2 $ nand drives the q buffer
Ns4 c rstb vdd vdd pmos_rvt l=20n nfin=1 $ reset only
Ns5 c sa f3 vss nmos_lvt l=20n nfin=2 $ nand drives the q buffer
Ns6 f3 rstb vss vss nmos_lvt l=20n nfin=2 $ nand drives the q buffer
Ns7 f4 c vdd vdd pmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns8 sa ck f4 vdd pmos_lvt l=20n nfin=1 $ slave hold, one of the clocked gates
Ns9 sa ckb f5 vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size
Ns10 f5 c vss vss nmos_rvt l=20n nfin=1 $ slave hold, minimum size

* buffers
Np6 q c vdd vdd pmos_lvt l=20n nfin=4 $ q clocks the 6/8 counter, about twenty gates
Nn7 q c vss vss nmos_lvt l=20n nfin=3 $ q clocks the 6/8 counter, about twenty gates
Np7 qb q vdd vdd pmos_rvt l=20n nfin=1 $ qb drives a wire only
Nn8 qb q vss vss nmos_rvt l=20n nfin=1 $ qb drives a wire only

* wire loads
Cckb ckb vss {0.15f*wscale}
Crstb rstb vss {0.15f*wscale}
Cma ma vss {0.15f*wscale}
Cmb mb vss {0.15f*wscale}
Csa sa vss {0.15f*wscale}
Cc c vss {0.15f*wscale}
Cq q vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}

* stack nodes
Cf1 f1 vss {0.15f*wscale}
Cf2 f2 vss {0.15f*wscale}
Cf3 f3 vss {0.15f*wscale}
Cf4 f4 vss {0.15f*wscale}
Cf5 f5 vss {0.15f*wscale}
Cf6 f6 vss {0.15f*wscale}

.ends sl_div2
