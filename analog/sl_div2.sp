* TSPC divide-by-2 on a spine tap
.subckt sl_div2 vdd vss ck rst q qb

* Reset holds c high through its own pmos and discharges b through the clocked nmos, so b follows
* ck as it does after an edge that raised c. a, b and c are driven in reset with ck running or
* stopped, and the first q edge after the release comes on the first rising ck edge.
* The keeper on b makes a release that lands on a rising ck edge give a late full edge on q
* rather than a level between the rails for a whole clock phase.

* reset complement
Nrsp rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nrsn rstb rst vss vss nmos_rvt l=20n nfin=1 $ static, minimum size

* a = not c while ck is low
Np1 x c vdd vdd pmos_lvt l=20n nfin=2 $ series pair pulls a up within half a 12 GHz cycle at ss
Np2 a ck x vdd pmos_lvt l=20n nfin=2 $ clock pmos next to a cuts x off from a while ck is high
Nn1 a c vss vss nmos_lvt l=20n nfin=1 $ a falls with no race, one fin is enough

* b precharged while ck is low, b = not a while ck is high
Np3 b ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a 12 GHz cycle at ss
Nn2 b a y vss nmos_lvt l=20n nfin=2 $ evaluation sets the rising edge of c
Nn3 y ck vss vss nmos_lvt l=20n nfin=2 $ evaluation sets the rising edge of c
Nn4 b rst y vss nmos_lvt l=20n nfin=2 $ reset, b falls before the pull-down of c draws c far
Nk b c vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak against the evaluation stack

* c = not b while ck is high
Np4 c b vdd vdd pmos_lvt l=20n nfin=2 $ drives c and the q buffer gates
Np5 c rstb vdd vdd pmos_rvt l=20n nfin=1 $ reset hold of c, minimum size
Nn5 c b z vss nmos_lvt l=20n nfin=2 $ c falls and q rises, the edge that clocks the counter
Nn6 z ck vss vss nmos_lvt l=20n nfin=2 $ c falls and q rises, the edge that clocks the counter

* buffers
Np6 q c vdd vdd pmos_lvt l=20n nfin=4 $ q clocks the 6/8 counter, about twenty gates
Nn7 q c vss vss nmos_lvt l=20n nfin=3 $ q clocks the 6/8 counter, about twenty gates
Np7 qb q vdd vdd pmos_rvt l=20n nfin=1 $ qb drives a wire only
Nn8 qb q vss vss nmos_rvt l=20n nfin=1 $ qb drives a wire only

* wire loads
Crstb rstb vss {0.15f*wscale}
Ca a vss {0.15f*wscale}
Cb b vss {0.15f*wscale}
Cc c vss {0.15f*wscale}
Cq q vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}

* stack nodes
Cx x vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
Cz z vss {0.15f*wscale}

.ends sl_div2
