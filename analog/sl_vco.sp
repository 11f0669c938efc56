* sl_vco: four-stage pseudo-differential current-starved ring, eight phases
.subckt sl_vco vdd vss vctrl band2 band1 band0 nband pband p0 p1 p2 p3 p4 p5 p6 p7

* band bit inverters, static
Nnbi0 bandb0 band0 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives static switch gates
Npbi0 bandb0 band0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives static switch gates
Nnbi1 bandb1 band1 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives static switch gates
Npbi1 bandb1 band1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives static switch gates
Nnbi2 bandb2 band2 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives static switch gates
Npbi2 bandb2 band2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives static switch gates

* vctrl converter
* The pair's tail is a copy of the band-leg bias, so the fine legs swing by a fixed share of a band step
* at every corner. vref sits at vdd/2, mid-window. Keep the divider low in value and without a
* capacitor, because vref must settle within the loop bench's 200 ps supply ramp.
Nvca vcp vctrl vsa vss nmos_slvt l=40n nfin=16 $ slvt at low density leaves drain headroom at 0.5 V
Nvcb vdd vref vsb vss nmos_slvt l=40n nfin=16 $ matches Nvca
Rvc vsa vsb {15k*rscale}
Nvta vsa nband vss vss nmos_rvt l=40n nfin=2 $ tail split in two so the degeneration costs no headroom
Nvtb vsb nband vss vss nmos_rvt l=40n nfin=2 $ other tail half
Rref1 vdd vref {40k*rscale}
Rref2 vref vss {40k*rscale}
Npvconv vcp vcp vdd vdd pmos_slvt l=40n nfin=8 $ slvt diode keeps vcp above the pair's source
Npvcopy vcn vcp vdd vdd pmos_slvt l=40n nfin=8 $ copy for the pull-down legs
Nnvconv vcn vcn vss vss nmos_rvt l=40n nfin=4 $ diode at the band legs' density

* stage 1: p0 -> p5, p4 -> p1
* The base leg leaves little room either way. At 88 fins band 0 still runs at vlo at ff with R and C
* high but stops at 0.20 V, and above about 100 fins band 0 at 0.20 V runs too fast at ss with R and C low.
Nnbase1 t1 nband vss vss nmos_rvt l=40n nfin=88 $ base leg, 440 uA at 5 uA a fin, so band 0 stays under 2.9 GHz at ss with R and C low
Nnb0_1 nd0_1 nband vss vss nmos_rvt l=40n nfin=22 $ band LSB, 110 uA, so band 7 still reaches 4.1 GHz at ff with R and C high
Nns0_1 t1 band0 nd0_1 vss nmos_rvt l=20n nfin=22 $ switch as wide as its leg, about 20 mV drop
Nnb1_1 nd1_1 nband vss vss nmos_rvt l=40n nfin=44 $ band bit 1, twice the LSB
Nns1_1 t1 band1 nd1_1 vss nmos_rvt l=20n nfin=44 $ switch as wide as its leg
Nnb2_1 nd2_1 nband vss vss nmos_rvt l=40n nfin=88 $ band bit 2, four times the LSB
Nns2_1 t1 band2 nd2_1 vss nmos_rvt l=20n nfin=88 $ switch as wide as its leg
Nnvc1 t1 vcn vss vss nmos_rvt l=40n nfin=62 $ fine leg, 15.5 times the converter: about 2.2 band steps, so adjacent bands overlap by twice the ring's drift and a count (doc/drift.md)
Npbase1 h1 pband vdd vdd pmos_rvt l=40n nfin=88 $ base leg, matches the pull-down side
Npb0_1 pd0_1 pband vdd vdd pmos_rvt l=40n nfin=22 $ band LSB
Nps0_1 h1 bandb0 pd0_1 vdd pmos_rvt l=20n nfin=22 $ switch as wide as its leg
Npb1_1 pd1_1 pband vdd vdd pmos_rvt l=40n nfin=44 $ band bit 1
Nps1_1 h1 bandb1 pd1_1 vdd pmos_rvt l=20n nfin=44 $ switch as wide as its leg
Npb2_1 pd2_1 pband vdd vdd pmos_rvt l=40n nfin=88 $ band bit 2
Nps2_1 h1 bandb2 pd2_1 vdd pmos_rvt l=20n nfin=88 $ switch as wide as its leg
Npvc1 h1 vcp vdd vdd pmos_slvt l=40n nfin=124 $ fine leg, 15.5 times the converter
Nni1_5 p5 p0 t1 vss nmos_rvt l=20n nfin=440 $ driver well above its legs so they starve it; sets node C for 4 GHz
Npi1_5 p5 p0 h1 vdd pmos_rvt l=20n nfin=440 $ driver, same as the NMOS side
Nni1_1 p1 p4 t1 vss nmos_rvt l=20n nfin=440 $ driver
Npi1_1 p1 p4 h1 vdd pmos_rvt l=20n nfin=440 $ driver
Nnk1_5 p5 p1 t1 vss nmos_rvt l=20n nfin=64 $ starved keeper, one seventh of the driver
Npk1_5 p5 p1 h1 vdd pmos_rvt l=20n nfin=64 $ starved keeper
Nnk1_1 p1 p5 t1 vss nmos_rvt l=20n nfin=64 $ starved keeper
Npk1_1 p1 p5 h1 vdd pmos_rvt l=20n nfin=64 $ starved keeper
Nnf1_5 p5 p1 vss vss nmos_rvt l=20n nfin=28 $ rail keeper, 16 still latches at ss, 28 for margin
Npf1_5 p5 p1 vdd vdd pmos_rvt l=20n nfin=28 $ rail keeper
Nnf1_1 p1 p5 vss vss nmos_rvt l=20n nfin=28 $ rail keeper
Npf1_1 p1 p5 vdd vdd pmos_rvt l=20n nfin=28 $ rail keeper
Ct1 t1 vss {0.15f*wscale}
Ch1 h1 vss {0.15f*wscale}

* stage 2: p1 -> p6, p5 -> p2
Nnbase2 t2 nband vss vss nmos_rvt l=40n nfin=88 $ as stage 1
Nnb0_2 nd0_2 nband vss vss nmos_rvt l=40n nfin=22 $ as stage 1
Nns0_2 t2 band0 nd0_2 vss nmos_rvt l=20n nfin=22 $ as stage 1
Nnb1_2 nd1_2 nband vss vss nmos_rvt l=40n nfin=44 $ as stage 1
Nns1_2 t2 band1 nd1_2 vss nmos_rvt l=20n nfin=44 $ as stage 1
Nnb2_2 nd2_2 nband vss vss nmos_rvt l=40n nfin=88 $ as stage 1
Nns2_2 t2 band2 nd2_2 vss nmos_rvt l=20n nfin=88 $ as stage 1
Nnvc2 t2 vcn vss vss nmos_rvt l=40n nfin=62 $ as stage 1
Npbase2 h2 pband vdd vdd pmos_rvt l=40n nfin=88 $ as stage 1
Npb0_2 pd0_2 pband vdd vdd pmos_rvt l=40n nfin=22 $ as stage 1
Nps0_2 h2 bandb0 pd0_2 vdd pmos_rvt l=20n nfin=22 $ as stage 1
Npb1_2 pd1_2 pband vdd vdd pmos_rvt l=40n nfin=44 $ as stage 1
Nps1_2 h2 bandb1 pd1_2 vdd pmos_rvt l=20n nfin=44 $ as stage 1
Npb2_2 pd2_2 pband vdd vdd pmos_rvt l=40n nfin=88 $ as stage 1
Nps2_2 h2 bandb2 pd2_2 vdd pmos_rvt l=20n nfin=88 $ as stage 1
Npvc2 h2 vcp vdd vdd pmos_slvt l=40n nfin=124 $ as stage 1
Nni2_6 p6 p1 t2 vss nmos_rvt l=20n nfin=440 $ as stage 1
Npi2_6 p6 p1 h2 vdd pmos_rvt l=20n nfin=440 $ as stage 1
Nni2_2 p2 p5 t2 vss nmos_rvt l=20n nfin=440 $ as stage 1
Npi2_2 p2 p5 h2 vdd pmos_rvt l=20n nfin=440 $ as stage 1
Nnk2_6 p6 p2 t2 vss nmos_rvt l=20n nfin=64 $ as stage 1
Npk2_6 p6 p2 h2 vdd pmos_rvt l=20n nfin=64 $ as stage 1
Nnk2_2 p2 p6 t2 vss nmos_rvt l=20n nfin=64 $ as stage 1
Npk2_2 p2 p6 h2 vdd pmos_rvt l=20n nfin=64 $ as stage 1
Nnf2_6 p6 p2 vss vss nmos_rvt l=20n nfin=28 $ as stage 1
Npf2_6 p6 p2 vdd vdd pmos_rvt l=20n nfin=28 $ as stage 1
Nnf2_2 p2 p6 vss vss nmos_rvt l=20n nfin=28 $ as stage 1
Npf2_2 p2 p6 vdd vdd pmos_rvt l=20n nfin=28 $ as stage 1
Ct2 t2 vss {0.15f*wscale}
Ch2 h2 vss {0.15f*wscale}

* stage 3: p2 -> p7, p6 -> p3
Nnbase3 t3 nband vss vss nmos_rvt l=40n nfin=88 $ as stage 1
Nnb0_3 nd0_3 nband vss vss nmos_rvt l=40n nfin=22 $ as stage 1
Nns0_3 t3 band0 nd0_3 vss nmos_rvt l=20n nfin=22 $ as stage 1
Nnb1_3 nd1_3 nband vss vss nmos_rvt l=40n nfin=44 $ as stage 1
Nns1_3 t3 band1 nd1_3 vss nmos_rvt l=20n nfin=44 $ as stage 1
Nnb2_3 nd2_3 nband vss vss nmos_rvt l=40n nfin=88 $ as stage 1
Nns2_3 t3 band2 nd2_3 vss nmos_rvt l=20n nfin=88 $ as stage 1
Nnvc3 t3 vcn vss vss nmos_rvt l=40n nfin=62 $ as stage 1
Npbase3 h3 pband vdd vdd pmos_rvt l=40n nfin=88 $ as stage 1
Npb0_3 pd0_3 pband vdd vdd pmos_rvt l=40n nfin=22 $ as stage 1
Nps0_3 h3 bandb0 pd0_3 vdd pmos_rvt l=20n nfin=22 $ as stage 1
Npb1_3 pd1_3 pband vdd vdd pmos_rvt l=40n nfin=44 $ as stage 1
Nps1_3 h3 bandb1 pd1_3 vdd pmos_rvt l=20n nfin=44 $ as stage 1
Npb2_3 pd2_3 pband vdd vdd pmos_rvt l=40n nfin=88 $ as stage 1
Nps2_3 h3 bandb2 pd2_3 vdd pmos_rvt l=20n nfin=88 $ as stage 1
Npvc3 h3 vcp vdd vdd pmos_slvt l=40n nfin=124 $ as stage 1
Nni3_7 p7 p2 t3 vss nmos_rvt l=20n nfin=440 $ as stage 1
Npi3_7 p7 p2 h3 vdd pmos_rvt l=20n nfin=440 $ as stage 1
Nni3_3 p3 p6 t3 vss nmos_rvt l=20n nfin=440 $ as stage 1
Npi3_3 p3 p6 h3 vdd pmos_rvt l=20n nfin=440 $ as stage 1
Nnk3_7 p7 p3 t3 vss nmos_rvt l=20n nfin=64 $ as stage 1
Npk3_7 p7 p3 h3 vdd pmos_rvt l=20n nfin=64 $ as stage 1
Nnk3_3 p3 p7 t3 vss nmos_rvt l=20n nfin=64 $ as stage 1
Npk3_3 p3 p7 h3 vdd pmos_rvt l=20n nfin=64 $ as stage 1
Nnf3_7 p7 p3 vss vss nmos_rvt l=20n nfin=28 $ as stage 1
Npf3_7 p7 p3 vdd vdd pmos_rvt l=20n nfin=28 $ as stage 1
Nnf3_3 p3 p7 vss vss nmos_rvt l=20n nfin=28 $ as stage 1
Npf3_3 p3 p7 vdd vdd pmos_rvt l=20n nfin=28 $ as stage 1
Ct3 t3 vss {0.15f*wscale}
Ch3 h3 vss {0.15f*wscale}

* stage 4: p3 -> p0, p7 -> p4
Nnbase4 t4 nband vss vss nmos_rvt l=40n nfin=88 $ as stage 1
Nnb0_4 nd0_4 nband vss vss nmos_rvt l=40n nfin=22 $ as stage 1
Nns0_4 t4 band0 nd0_4 vss nmos_rvt l=20n nfin=22 $ as stage 1
Nnb1_4 nd1_4 nband vss vss nmos_rvt l=40n nfin=44 $ as stage 1
Nns1_4 t4 band1 nd1_4 vss nmos_rvt l=20n nfin=44 $ as stage 1
Nnb2_4 nd2_4 nband vss vss nmos_rvt l=40n nfin=88 $ as stage 1
Nns2_4 t4 band2 nd2_4 vss nmos_rvt l=20n nfin=88 $ as stage 1
Nnvc4 t4 vcn vss vss nmos_rvt l=40n nfin=62 $ as stage 1
Npbase4 h4 pband vdd vdd pmos_rvt l=40n nfin=88 $ as stage 1
Npb0_4 pd0_4 pband vdd vdd pmos_rvt l=40n nfin=22 $ as stage 1
Nps0_4 h4 bandb0 pd0_4 vdd pmos_rvt l=20n nfin=22 $ as stage 1
Npb1_4 pd1_4 pband vdd vdd pmos_rvt l=40n nfin=44 $ as stage 1
Nps1_4 h4 bandb1 pd1_4 vdd pmos_rvt l=20n nfin=44 $ as stage 1
Npb2_4 pd2_4 pband vdd vdd pmos_rvt l=40n nfin=88 $ as stage 1
Nps2_4 h4 bandb2 pd2_4 vdd pmos_rvt l=20n nfin=88 $ as stage 1
Npvc4 h4 vcp vdd vdd pmos_slvt l=40n nfin=124 $ as stage 1
Nni4_0 p0 p3 t4 vss nmos_rvt l=20n nfin=440 $ as stage 1
Npi4_0 p0 p3 h4 vdd pmos_rvt l=20n nfin=440 $ as stage 1
Nni4_4 p4 p7 t4 vss nmos_rvt l=20n nfin=440 $ as stage 1
Npi4_4 p4 p7 h4 vdd pmos_rvt l=20n nfin=440 $ as stage 1
Nnk4_0 p0 p4 t4 vss nmos_rvt l=20n nfin=64 $ as stage 1
Npk4_0 p0 p4 h4 vdd pmos_rvt l=20n nfin=64 $ as stage 1
Nnk4_4 p4 p0 t4 vss nmos_rvt l=20n nfin=64 $ as stage 1
Npk4_4 p4 p0 h4 vdd pmos_rvt l=20n nfin=64 $ as stage 1
Nnf4_0 p0 p4 vss vss nmos_rvt l=20n nfin=28 $ as stage 1
Npf4_0 p0 p4 vdd vdd pmos_rvt l=20n nfin=28 $ as stage 1
Nnf4_4 p4 p0 vss vss nmos_rvt l=20n nfin=28 $ as stage 1
Npf4_4 p4 p0 vdd vdd pmos_rvt l=20n nfin=28 $ as stage 1
Ct4 t4 vss {0.15f*wscale}
Ch4 h4 vss {0.15f*wscale}

* local wires
Cbb0 bandb0 vss {0.15f*wscale}
Cbb1 bandb1 vss {0.15f*wscale}
Cbb2 bandb2 vss {0.15f*wscale}
Cvcp vcp vss {0.15f*wscale}
Cvcn vcn vss {0.15f*wscale}
Cvref vref vss {0.15f*wscale}
Cvsa vsa vss {0.15f*wscale}
Cvsb vsb vss {0.15f*wscale}
* wire loads of internal nets
Cw_nd0_1 nd0_1 vss {0.15f*wscale}
Cw_nd1_1 nd1_1 vss {0.15f*wscale}
Cw_nd2_1 nd2_1 vss {0.15f*wscale}
Cw_pd0_1 pd0_1 vss {0.15f*wscale}
Cw_pd1_1 pd1_1 vss {0.15f*wscale}
Cw_pd2_1 pd2_1 vss {0.15f*wscale}
Cw_nd0_2 nd0_2 vss {0.15f*wscale}
Cw_nd1_2 nd1_2 vss {0.15f*wscale}
Cw_nd2_2 nd2_2 vss {0.15f*wscale}
Cw_pd0_2 pd0_2 vss {0.15f*wscale}
Cw_pd1_2 pd1_2 vss {0.15f*wscale}
Cw_pd2_2 pd2_2 vss {0.15f*wscale}
Cw_nd0_3 nd0_3 vss {0.15f*wscale}
Cw_nd1_3 nd1_3 vss {0.15f*wscale}
Cw_nd2_3 nd2_3 vss {0.15f*wscale}
Cw_pd0_3 pd0_3 vss {0.15f*wscale}
Cw_pd1_3 pd1_3 vss {0.15f*wscale}
Cw_pd2_3 pd2_3 vss {0.15f*wscale}
Cw_nd0_4 nd0_4 vss {0.15f*wscale}
Cw_nd1_4 nd1_4 vss {0.15f*wscale}
Cw_nd2_4 nd2_4 vss {0.15f*wscale}
Cw_pd0_4 pd0_4 vss {0.15f*wscale}
Cw_pd1_4 pd1_4 vss {0.15f*wscale}
Cw_pd2_4 pd2_4 vss {0.15f*wscale}

.ends sl_vco
