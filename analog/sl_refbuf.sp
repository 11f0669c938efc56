* Reference and feedback clock buffer
.subckt sl_refbuf vdd vss a y

* input stage
* The stage is skewed low because only the rising input edge is timed. REFBUF sees the pin's edge and
* FBBUF the spine's far end, which is about 6 ps slower at ss; a low switching point keeps the two
* delays within 1.5 ps of each other.
Nip ab a vdd vdd pmos_rvt l=20n nfin=1 $ weak pull-up, falling input edge is not timed
Nin ab a vss vss nmos_lvt l=20n nfin=3 $ low threshold; with Nip four fins of input load, copied by the dummies in sl_pll
Cab ab vss {0.15f*wscale}

* output stage
Nop y ab vdd vdd pmos_rvt l=20n nfin=3 $ sharp edges (about 7 ps, 20 to 80 %, at tt) into a flop clock, a sampler pin and a buffer
Non y ab vss vss nmos_rvt l=20n nfin=2 $ sharp edges (about 7 ps, 20 to 80 %, at tt) into a flop clock, a sampler pin and a buffer
Cy y vss {0.15f*wscale}

.ends sl_refbuf
