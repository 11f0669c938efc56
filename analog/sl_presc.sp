* Ripple divide-by-8 on a ring pickoff
.subckt sl_presc vdd vss ck q

* First toggle stage. The four clocked devices are single fins so the ring node sees
* about the gate load of an inverter of two fins each side.
Np11 m11 c1 vdd vdd pmos_lvt l=20n nfin=2 $ data device, pulls a1 up within half an 8 GHz cycle
Np12 a1 ck m11 vdd pmos_lvt l=20n nfin=1 $ clock load on the ring node kept to one fin
Nn11 a1 c1 vss vss nmos_lvt l=20n nfin=1 $ a1 falls with no race, one fin is enough
Np13 b1 ck vdd vdd pmos_lvt l=20n nfin=1 $ clock load on the ring node kept to one fin
Nn12 b1 a1 m12 vss nmos_lvt l=20n nfin=2 $ data device of the evaluation stack
Nn13 m12 ck vss vss nmos_lvt l=20n nfin=1 $ clock load on the ring node kept to one fin
Np14 c1 b1 vdd vdd pmos_lvt l=20n nfin=2 $ drives c1 and the buffer gates
Nn14 c1 b1 m13 vss nmos_lvt l=20n nfin=2 $ data device of the output stack
Nn15 m13 ck vss vss nmos_lvt l=20n nfin=1 $ clock load on the ring node kept to one fin
Np15 q1 c1 vdd vdd pmos_lvt l=20n nfin=2 $ clocks four gates of the next stage
Nn16 q1 c1 vss vss nmos_lvt l=20n nfin=2 $ clocks four gates of the next stage

* second toggle stage, at a quarter of the ring frequency
Np21 m21 c2 vdd vdd pmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Np22 a2 q1 m21 vdd pmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Nn21 a2 c2 vss vss nmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Np23 b2 q1 vdd vdd pmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Nn22 b2 a2 m22 vss nmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Nn23 m22 q1 vss vss nmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Np24 c2 b2 vdd vdd pmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Nn24 c2 b2 m23 vss nmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Nn25 m23 q1 vss vss nmos_lvt l=20n nfin=1 $ half the rate of the first stage, minimum size
Np25 q2 c2 vdd vdd pmos_lvt l=20n nfin=1 $ clocks four single-fin gates
Nn26 q2 c2 vss vss nmos_lvt l=20n nfin=1 $ clocks four single-fin gates

* third toggle stage
Np31 m31 c3 vdd vdd pmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Np32 a3 q2 m31 vdd pmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Nn31 a3 c3 vss vss nmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Np33 b3 q2 vdd vdd pmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Nn32 b3 a3 m32 vss nmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Nn33 m32 q2 vss vss nmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Np34 c3 b3 vdd vdd pmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Nn34 c3 b3 m33 vss nmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Nn35 m33 q2 vss vss nmos_rvt l=20n nfin=1 $ at most 2 GHz, minimum size
Np35 q c3 vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic's clock input and its wire
Nn36 q c3 vss vss nmos_rvt l=20n nfin=2 $ drives the logic's clock input and its wire

* wire loads
Ca1 a1 vss {0.15f*wscale}
Cb1 b1 vss {0.15f*wscale}
Cc1 c1 vss {0.15f*wscale}
Cq1 q1 vss {0.15f*wscale}
Ca2 a2 vss {0.15f*wscale}
Cb2 b2 vss {0.15f*wscale}
Cc2 c2 vss {0.15f*wscale}
Cq2 q2 vss {0.15f*wscale}
Ca3 a3 vss {0.15f*wscale}
Cb3 b3 vss {0.15f*wscale}
Cc3 c3 vss {0.15f*wscale}
Cq q vss {0.15f*wscale}

* stack nodes
Cm11 m11 vss {0.15f*wscale}
Cm12 m12 vss {0.15f*wscale}
Cm13 m13 vss {0.15f*wscale}
Cm21 m21 vss {0.15f*wscale}
Cm22 m22 vss {0.15f*wscale}
Cm23 m23 vss {0.15f*wscale}
Cm31 m31 vss {0.15f*wscale}
Cm32 m32 vss {0.15f*wscale}
Cm33 m33 vss {0.15f*wscale}

.ends sl_presc
