* TSPC divide-by-2 on a spine tap
.subckt sl_div2 vdd vss ck rst q qb

* input stage, transparent while ck is low
Np1 x c vdd vdd pmos_lvt l=20n nfin=2 $ series pair pulls a up within half a 5 GHz cycle at ss
Np2 a ck x vdd pmos_lvt l=20n nfin=2 $ series pair pulls a up within half a 5 GHz cycle at ss
Nn1 a c vss vss nmos_lvt l=20n nfin=1 $ a falls with no race, one fin is enough

* Reset blocks the precharge and pulls b low, so c is driven high with ck stopped or running.
Np3 r rst vdd vdd pmos_lvt l=20n nfin=2 $ precharge through two series devices within half a cycle
Np4 b ck r vdd pmos_lvt l=20n nfin=2 $ precharge through two series devices within half a cycle
Nn2 b a y vss nmos_lvt l=20n nfin=2 $ evaluation sets the rising edge of c
Nn3 y ck vss vss nmos_lvt l=20n nfin=2 $ evaluation sets the rising edge of c
Nn4 b rst vss vss nmos_rvt l=20n nfin=1 $ static hold of b in reset, speed not needed

* output stage, transparent while ck is high
Np5 c b vdd vdd pmos_lvt l=20n nfin=2 $ drives c and the q inverter gates
Nn5 c b z vss nmos_lvt l=20n nfin=2 $ series pair matches the pull-up
Nn6 z ck vss vss nmos_lvt l=20n nfin=2 $ series pair matches the pull-up

* buffers
Np6 q c vdd vdd pmos_lvt l=20n nfin=4 $ q clocks sixteen gates of the 6/8 counter
Nn7 q c vss vss nmos_lvt l=20n nfin=3 $ q clocks sixteen gates of the 6/8 counter
Np7 qb q vdd vdd pmos_rvt l=20n nfin=2 $ qb drives one dummy input at most
Nn8 qb q vss vss nmos_rvt l=20n nfin=2 $ qb drives one dummy input at most

* wire loads
Ca a vss {0.15f*wscale}
Cb b vss {0.15f*wscale}
Cc c vss {0.15f*wscale}
Cq q vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}

* stack nodes, shared diffusion
Cx x vss {0.05f*wscale}
Cr r vss {0.05f*wscale}
Cy y vss {0.05f*wscale}
Cz z vss {0.05f*wscale}

.ends sl_div2
