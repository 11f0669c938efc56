* Two-phase top level for the spacing bench's pruning
.subckt sl_pll vdd vss ref en
+ t1_p0 t1_p1

xbias vdd vss en fast nbias pbias nband pband vlo vhi vtop sl_bias
xrefbuf vdd vss ref refb sl_refbuf
Nrs1p rs1 refb vdd vdd pmos_rvt l=40n nfin=1 $ slow stage
Crs1 rs1 vss {0.15f*wscale}
xfbbuf vdd vss t1_p0 fbb sl_refbuf
Nfl1p fl1 fbb vdd vdd pmos_rvt l=20n nfin=2 $ logic clock buffer input
Cfbb fbb vss {0.15f*wscale}
Cw_up up vss {0.15f*wscale}
Cw_p1 p1 vss {0.15f*wscale}
xpfd vdd vss refb fbb hold up upb dn dnb sl_pfd
xcp vdd vss up upb dn dnb nbias pbias vctrl sl_cp
xlpf vdd vss vctrl sl_lpf
xvco vdd vss vctrl nband pband p0 p1 sl_vco
xspine vdd vss p0 p1
+ t1_p0 t1_p1 sl_spine
xdiv2 vdd vss t1_p1 divrst d2q d2qb sl_div2
xdiv68 vdd vss d2q divrst divq sl_div68
xpresc vdd vss p0 presc_q sl_presc
Nddp0 vdd t1_p0 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy
Nddn0 vss t1_p0 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy
Ndpp1 dp1 p1 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy
Cdp1 dp1 vss {0.15f*wscale}
.ends sl_pll
