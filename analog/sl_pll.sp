* Scilane eight-phase receive-clock PLL, top level
.subckt sl_pll vdd vss ref en fast band2 band1 band0 nsel icp5 icp4 icp3 icp2 icp1 icp0 pre sel1 sel0 hold
+ divrst presc_q bbs_q ref_logic
+ t1_p0 t1_p1 t1_p2 t1_p3 t1_p4 t1_p5 t1_p6 t1_p7 t2_p0 t2_p1 t2_p2 t2_p3 t2_p4 t2_p5 t2_p6 t2_p7
+ t3_p0 t3_p1 t3_p2 t3_p3 t3_p4 t3_p5 t3_p6 t3_p7 t4_p0 t4_p1 t4_p2 t4_p3 t4_p4 t4_p5 t4_p6 t4_p7

* bias
xbias vdd vss en fast nbias pbias nband pband vlo vhi vtop sl_bias

* reference side: REFBUF and the replica flop
xrefbuf vdd vss ref refb sl_refbuf
xreplica vdd vss refb vdd rn_rep ref_r sl_retime
Nrl1p rl1 refb vdd vdd pmos_rvt l=20n nfin=2 $ logic clock buffer input, as on the feedback side
Nrl1n rl1 refb vss vss nmos_rvt l=20n nfin=2 $ logic clock buffer input, as on the feedback side
Nrl2p ref_logic rl1 vdd vdd pmos_rvt l=20n nfin=4 $ drives the logic's clock tree input
Nrl2n ref_logic rl1 vss vss nmos_rvt l=20n nfin=4 $ drives the logic's clock tree input
Crl1 rl1 vss {0.15f*wscale}

* The replica resets itself through five slow inverters, so rn is released about 4 ns before the next
* reference edge and ref_r stays high long enough to clock the PFD at every corner.
Nrs1p rs1 ref_r vdd vdd pmos_rvt l=40n nfin=1 $ slow stage
Nrs1n rs1 ref_r vss vss nmos_rvt l=40n nfin=1 $ slow stage
Nrs2p rs2 rs1 vdd vdd pmos_rvt l=40n nfin=1 $ slow stage
Nrs2n rs2 rs1 vss vss nmos_rvt l=40n nfin=1 $ slow stage
Nrs3p rs3 rs2 vdd vdd pmos_rvt l=40n nfin=1 $ slow stage
Nrs3n rs3 rs2 vss vss nmos_rvt l=40n nfin=1 $ slow stage
Nrs4p rs4 rs3 vdd vdd pmos_rvt l=40n nfin=1 $ slow stage
Nrs4n rs4 rs3 vss vss nmos_rvt l=40n nfin=1 $ slow stage
Nrs5p rn_rep rs4 vdd vdd pmos_rvt l=20n nfin=2 $ drives the flop's reset pin
Nrs5n rn_rep rs4 vss vss nmos_rvt l=20n nfin=2 $ drives the flop's reset pin
Crs1 rs1 vss {0.15f*wscale}
Crs2 rs2 vss {0.15f*wscale}
Crs3 rs3 vss {0.15f*wscale}
Crs4 rs4 vss {0.15f*wscale}

* feedback side: FBBUF and the retimer, loaded like the reference side
xfbbuf vdd vss t4_p0 fbb sl_refbuf
xretimer vdd vss fbb divq vdd fb_r sl_retime
Nfl1p fl1 fbb vdd vdd pmos_rvt l=20n nfin=2 $ matches the logic clock buffer input
Nfl1n fl1 fbb vss vss nmos_rvt l=20n nfin=2 $ matches the logic clock buffer input
Cfl1 fl1 vss {0.15f*wscale}
xbbs vdd vss refb fbb bbs_q sl_bbs
Crefb refb vss {0.15f*wscale}
Cfbb fbb vss {0.15f*wscale}
Cref_r ref_r vss {0.15f*wscale}
Cfb_r fb_r vss {0.15f*wscale}

* wire loads of the top-level nets
Cw_nbias nbias vss {0.15f*wscale}
Cw_pbias pbias vss {0.15f*wscale}
Cw_vlo vlo vss {0.15f*wscale}
Cw_vhi vhi vss {0.15f*wscale}
Cw_vtop vtop vss {0.15f*wscale}
Cw_up up vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}
Cw_rn_rep rn_rep vss {0.15f*wscale}
Cw_d2qb d2qb vss {0.15f*wscale}
Cw_p0 p0 vss {0.15f*wscale}
Cw_p1 p1 vss {0.15f*wscale}
Cw_p2 p2 vss {0.15f*wscale}
Cw_p3 p3 vss {0.15f*wscale}
Cw_p4 p4 vss {0.15f*wscale}
Cw_p5 p5 vss {0.15f*wscale}
Cw_p6 p6 vss {0.15f*wscale}
Cw_p7 p7 vss {0.15f*wscale}

* phase detector, pump, filter
xpfd vdd vss ref_r fb_r hold up upb dn dnb sl_pfd
xcp vdd vss up upb dn dnb nbias pbias icp5 icp4 icp3 icp2 icp1 icp0 vctrl sl_cp
xlpf vdd vss vctrl pre sel1 sel0 vlo vhi vtop sl_lpf

* ring and spine
xvco vdd vss vctrl band2 band1 band0 nband pband p0 p1 p2 p3 p4 p5 p6 p7 sl_vco
xspine vdd vss p0 p1 p2 p3 p4 p5 p6 p7
+ t1_p0 t1_p1 t1_p2 t1_p3 t1_p4 t1_p5 t1_p6 t1_p7 t2_p0 t2_p1 t2_p2 t2_p3 t2_p4 t2_p5 t2_p6 t2_p7
+ t3_p0 t3_p1 t3_p2 t3_p3 t3_p4 t3_p5 t3_p6 t3_p7 t4_p0 t4_p1 t4_p2 t4_p3 t4_p4 t4_p5 t4_p6 t4_p7 sl_spine

* feedback divider on the first tap of p5
* We take p5 rather than p6, because the eight-fin spine inputs cut about 20 ps from tap 1 to tap 4,
* and on p6 the divider edge came too close to the retimer's next clock edge at ss.
xdiv2 vdd vss t1_p5 divrst d2q d2qb sl_div2
xdiv68 vdd vss d2q nsel divrst divq sl_div68
Cd2q d2q vss {0.15f*wscale}
Cdivq divq vss {0.15f*wscale}

* monitor prescaler on a ring pickoff
xpresc vdd vss p2 presc_q sl_presc

* phase-equal dummies: divider clock input on every other first tap
* The tap dummies are gates only, each drain on its own rail. An inverter output left floating on
* 0.15 fF jumps rail to rail inside one time step of the loop deck and costs Newton iterations at
* every edge. The gate-only form loads its tap within 0.07 ps of the inverter.
Nddp0 vdd t1_p0 vdd vdd pmos_lvt l=20n nfin=4 $ the four pmos fins on the clock of sl_div2
Nddn0 vss t1_p0 vss vss nmos_lvt l=20n nfin=4 $ the four nmos fins on the clock of sl_div2
Nddp1 vdd t1_p1 vdd vdd pmos_lvt l=20n nfin=4 $ the four pmos fins on the clock of sl_div2
Nddn1 vss t1_p1 vss vss nmos_lvt l=20n nfin=4 $ the four nmos fins on the clock of sl_div2
Nddp2 vdd t1_p2 vdd vdd pmos_lvt l=20n nfin=4 $ the four pmos fins on the clock of sl_div2
Nddn2 vss t1_p2 vss vss nmos_lvt l=20n nfin=4 $ the four nmos fins on the clock of sl_div2
Nddp3 vdd t1_p3 vdd vdd pmos_lvt l=20n nfin=4 $ the four pmos fins on the clock of sl_div2
Nddn3 vss t1_p3 vss vss nmos_lvt l=20n nfin=4 $ the four nmos fins on the clock of sl_div2
Nddp4 vdd t1_p4 vdd vdd pmos_lvt l=20n nfin=4 $ the four pmos fins on the clock of sl_div2
Nddn4 vss t1_p4 vss vss nmos_lvt l=20n nfin=4 $ the four nmos fins on the clock of sl_div2
Nddp6 vdd t1_p6 vdd vdd pmos_lvt l=20n nfin=4 $ the four pmos fins on the clock of sl_div2
Nddn6 vss t1_p6 vss vss nmos_lvt l=20n nfin=4 $ the four nmos fins on the clock of sl_div2
Nddp7 vdd t1_p7 vdd vdd pmos_lvt l=20n nfin=4 $ the four pmos fins on the clock of sl_div2
Nddn7 vss t1_p7 vss vss nmos_lvt l=20n nfin=4 $ the four nmos fins on the clock of sl_div2

* prescaler clock input on every other ring phase
* These stay inverters, because the gate-only form moves the ring frequency by 0.12 %.
Ndpp0 dp0 p0 vdd vdd pmos_lvt l=20n nfin=2 $ two single-fin pmos clock gates of sl_presc
Ndpn0 dp0 p0 vss vss nmos_lvt l=20n nfin=2 $ two single-fin nmos clock gates of sl_presc
Cdp0 dp0 vss {0.15f*wscale}
Ndpp1 dp1 p1 vdd vdd pmos_lvt l=20n nfin=2 $ two single-fin pmos clock gates of sl_presc
Ndpn1 dp1 p1 vss vss nmos_lvt l=20n nfin=2 $ two single-fin nmos clock gates of sl_presc
Cdp1 dp1 vss {0.15f*wscale}
Ndpp3 dp3 p3 vdd vdd pmos_lvt l=20n nfin=2 $ two single-fin pmos clock gates of sl_presc
Ndpn3 dp3 p3 vss vss nmos_lvt l=20n nfin=2 $ two single-fin nmos clock gates of sl_presc
Cdp3 dp3 vss {0.15f*wscale}
Ndpp4 dp4 p4 vdd vdd pmos_lvt l=20n nfin=2 $ two single-fin pmos clock gates of sl_presc
Ndpn4 dp4 p4 vss vss nmos_lvt l=20n nfin=2 $ two single-fin nmos clock gates of sl_presc
Cdp4 dp4 vss {0.15f*wscale}
Ndpp5 dp5 p5 vdd vdd pmos_lvt l=20n nfin=2 $ two single-fin pmos clock gates of sl_presc
Ndpn5 dp5 p5 vss vss nmos_lvt l=20n nfin=2 $ two single-fin nmos clock gates of sl_presc
Cdp5 dp5 vss {0.15f*wscale}
Ndpp6 dp6 p6 vdd vdd pmos_lvt l=20n nfin=2 $ two single-fin pmos clock gates of sl_presc
Ndpn6 dp6 p6 vss vss nmos_lvt l=20n nfin=2 $ two single-fin nmos clock gates of sl_presc
Cdp6 dp6 vss {0.15f*wscale}
Ndpp7 dp7 p7 vdd vdd pmos_lvt l=20n nfin=2 $ two single-fin pmos clock gates of sl_presc
Ndpn7 dp7 p7 vss vss nmos_lvt l=20n nfin=2 $ two single-fin nmos clock gates of sl_presc
Cdp7 dp7 vss {0.15f*wscale}

* FBBUF input on the far end of every other phase
Ndfp1 vdd t4_p1 vdd vdd pmos_rvt l=20n nfin=1 $ gates of the sl_refbuf input stage
Ndfn1 vss t4_p1 vss vss nmos_lvt l=20n nfin=3 $ gates of the sl_refbuf input stage
Ndfp2 vdd t4_p2 vdd vdd pmos_rvt l=20n nfin=1 $ gates of the sl_refbuf input stage
Ndfn2 vss t4_p2 vss vss nmos_lvt l=20n nfin=3 $ gates of the sl_refbuf input stage
Ndfp3 vdd t4_p3 vdd vdd pmos_rvt l=20n nfin=1 $ gates of the sl_refbuf input stage
Ndfn3 vss t4_p3 vss vss nmos_lvt l=20n nfin=3 $ gates of the sl_refbuf input stage
Ndfp4 vdd t4_p4 vdd vdd pmos_rvt l=20n nfin=1 $ gates of the sl_refbuf input stage
Ndfn4 vss t4_p4 vss vss nmos_lvt l=20n nfin=3 $ gates of the sl_refbuf input stage
Ndfp5 vdd t4_p5 vdd vdd pmos_rvt l=20n nfin=1 $ gates of the sl_refbuf input stage
Ndfn5 vss t4_p5 vss vss nmos_lvt l=20n nfin=3 $ gates of the sl_refbuf input stage
Ndfp6 vdd t4_p6 vdd vdd pmos_rvt l=20n nfin=1 $ gates of the sl_refbuf input stage
Ndfn6 vss t4_p6 vss vss nmos_lvt l=20n nfin=3 $ gates of the sl_refbuf input stage
Ndfp7 vdd t4_p7 vdd vdd pmos_rvt l=20n nfin=1 $ gates of the sl_refbuf input stage
Ndfn7 vss t4_p7 vss vss nmos_lvt l=20n nfin=3 $ gates of the sl_refbuf input stage
.ends sl_pll
