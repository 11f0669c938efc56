* Reference and feedback clock buffer
.subckt sl_refbuf vdd vss a y

* input stage
Nip ab a vdd vdd pmos_rvt l=20n nfin=2 $ light, keeps the pin load small
Nin ab a vss vss nmos_rvt l=20n nfin=2 $ light, keeps the pin load small
Cab ab vss {0.15f*wscale}

* output stage
Nop y ab vdd vdd pmos_rvt l=20n nfin=3 $ sharp edges (about 9 ps, 20 to 80 %, at tt) into a flop clock, a sampler pin and a buffer
Non y ab vss vss nmos_rvt l=20n nfin=2 $ sharp edges (about 9 ps, 20 to 80 %, at tt) into a flop clock, a sampler pin and a buffer
Cy y vss {0.15f*wscale}

.ends sl_refbuf
