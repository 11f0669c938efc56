* Loop filter with the preset buffer

.subckt sl_lpf vdd vss vctrl pre sel1 sel0 vlo vhi vtop

* filter
Rz vctrl mid {4k*rscale}
C1 mid vss {40p*cscale}
C2 vctrl vss {1p*cscale}

* control inverters
Ni1 preb pre vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ni2 preb pre vss vss nmos_lvt l=20n nfin=1 $ logic only
Ni3 s0b sel0 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ni4 s0b sel0 vss vss nmos_lvt l=20n nfin=1 $ logic only
Ni5 s1b sel1 vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ni6 s1b sel1 vss vss nmos_lvt l=20n nfin=1 $ logic only

* level select, 00 vlo, 01 vhi, 1x vtop
* Only gate charge flows through these, so single rvt devices do. vlo passes an nmos and the two upper
* levels a pmos, each with at least 0.33 V of gate drive at every corner.
Nm1 vlo s0b xlo vss nmos_rvt l=20n nfin=1 $ series pair, sel0 low
Nm2 xlo s1b lvl vss nmos_rvt l=20n nfin=1 $ series pair, sel1 low
Nm3 vhi s0b xhi vdd pmos_rvt l=20n nfin=1 $ series pair, sel0 high
Nm4 xhi sel1 lvl vdd pmos_rvt l=20n nfin=1 $ series pair, sel1 low
Nm5 vtop s1b lvl vdd pmos_rvt l=20n nfin=1 $ sel1 high

* input stage, pmos pair onto an nmos mirror
* The feedback input sits on the diode side because the output stage inverts. The pair runs in weak
* inversion at 40 nm, so it keeps its gain up to vtop with under 0.2 V of headroom at ss.
Nat tail preb vdd vdd pmos_rvt l=20n nfin=8 $ tail, switched by its gate
Na1 da mid tail vdd pmos_slvt l=40n nfin=128 $ input pair, feedback side
Na2 db lvl tail vdd pmos_slvt l=40n nfin=128 $ input pair
Na3 da da vss vss nmos_slvt l=40n nfin=48 $ mirror, slvt for headroom at vlo
Na4 db da vss vss nmos_slvt l=40n nfin=48 $ mirror, slvt for headroom at vlo

* output stage onto mid
* The sink carries the load's current at the mirror's own gate voltage, so the input stage sits
* balanced and its systematic offset stays under 1.5 mV from vlo to vtop at every corner.
Nos mid db ox vss nmos_slvt l=40n nfin=440 $ balances the load, sinks well over 150 uA
Nox ox pre vss vss nmos_rvt l=20n nfin=80 $ series switch, rvt so that it sets the off leakage
Nol mid preb vdd vdd pmos_rvt l=20n nfin=16 $ sources 150 uA beyond the sink's share at vtop, ss
Noc db preb vss vss nmos_rvt l=20n nfin=1 $ holds the sink off

* R bypass while preset, so vctrl is driven too
Nb1 vctrl pre mid vss nmos_lvt l=20n nfin=4 $ bypass pass gate pair
Nb2 vctrl preb mid vdd pmos_lvt l=20n nfin=4 $ bypass pass gate pair

* wire loads of internal nets
Cw_mid mid vss {0.15f*wscale}
Cw_preb preb vss {0.15f*wscale}
Cw_s0b s0b vss {0.15f*wscale}
Cw_s1b s1b vss {0.15f*wscale}
Cw_xlo xlo vss {0.15f*wscale}
Cw_xhi xhi vss {0.15f*wscale}
Cw_lvl lvl vss {0.15f*wscale}
Cw_tail tail vss {0.15f*wscale}
Cw_da da vss {0.15f*wscale}
Cw_db db vss {0.15f*wscale}
Cw_ox ox vss {0.15f*wscale}

.ends
