* Loop filter with the preset buffer

.subckt sl_lpf vdd vss vctrl pre hi vlo vhi

* filter
Rz vctrl mid {4k*rscale}
C1 mid vss {40p*cscale}
C2 vctrl vss {1p*cscale}

* preset decode
Ng1 preb pre vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ng2 preb pre vss vss nmos_lvt l=20n nfin=1 $ logic only
Ng3 hib hi vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ng4 hib hi vss vss nmos_lvt l=20n nfin=1 $ logic only
Ng5 lon pre vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ng6 lon hib vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Ng7 lon pre ln1 vss nmos_lvt l=20n nfin=2 $ series pair of the NAND
Ng8 ln1 hib vss vss nmos_lvt l=20n nfin=2 $ series pair of the NAND
Ng9 hp1 preb vdd vdd pmos_lvt l=20n nfin=2 $ series pair of the NOR
Ng10 hon hib hp1 vdd pmos_lvt l=20n nfin=2 $ series pair of the NOR
Ng11 hon preb vss vss nmos_lvt l=20n nfin=1 $ logic only
Ng12 hon hib vss vss nmos_lvt l=20n nfin=1 $ logic only

* vlo follower, pmos input; its output is mid
Nlt ls lon vdd vdd pmos_rvt l=20n nfin=8 $ tail near 200 uA at tt, switched by its gate
Nl1 la vlo ls vdd pmos_slvt l=20n nfin=64 $ input pair
Nl2 mid mid ls vdd pmos_slvt l=20n nfin=64 $ input pair
Nl3 la la vss vss nmos_slvt l=40n nfin=96 $ mirror; diode voltage near vlo
Nl4 mid la vss vss nmos_slvt l=40n nfin=96 $ mirror; diode voltage near vlo

* vhi follower, nmos input; its output is mid
Nht hs hon vss vss nmos_rvt l=20n nfin=8 $ tail near 200 uA at tt, switched by its gate
Nh1 ha vhi hs vss nmos_slvt l=20n nfin=64 $ input pair
Nh2 mid mid hs vss nmos_slvt l=20n nfin=64 $ input pair
Nh3 ha ha vdd vdd pmos_slvt l=40n nfin=128 $ mirror; diode voltage near vhi
Nh4 mid ha vdd vdd pmos_slvt l=40n nfin=128 $ mirror; diode voltage near vhi

* R bypass while preset, so vctrl is driven too
Nb1 vctrl pre mid vss nmos_lvt l=20n nfin=4 $ bypass pass gate pair
Nb2 vctrl preb mid vdd pmos_lvt l=20n nfin=4 $ bypass pass gate pair

* wire loads of internal nets
Cw_preb preb vss {0.15f*wscale}
Cw_hib hib vss {0.15f*wscale}
Cw_lon lon vss {0.15f*wscale}
Cw_ln1 ln1 vss {0.15f*wscale}
Cw_hp1 hp1 vss {0.15f*wscale}
Cw_hon hon vss {0.15f*wscale}
Cw_ls ls vss {0.15f*wscale}
Cw_la la vss {0.15f*wscale}
Cw_hs hs vss {0.15f*wscale}
Cw_ha ha vss {0.15f*wscale}

.ends
