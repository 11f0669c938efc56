Retimer sampling window on the divider output, ring phases through the spine
.include analog/sl_spine.sp
.include analog/sl_div2.sp
.include analog/sl_div68.sp
.include analog/sl_refbuf.sp
.include analog/sl_retime.sp
.include analog/sl_bbs.sp
.include analog/sl_pfd.sp

* run settings, changed by the control block
.param period=250p nselv=1
.param t0=100p
.param trel={t0+2*period+10p}

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* Eight ring phases with 30 ps edges through 1 kOhm, as in spine_taps. Phase k crosses mid-supply
* k eighths of a period after phase 0.
Vp0 ps0 0 pulse(0 {vdd} {t0-15p} 30p 30p {period/2-30p} {period})
Vp1 ps1 0 pulse(0 {vdd} {t0-15p+period/8} 30p 30p {period/2-30p} {period})
Vp2 ps2 0 pulse(0 {vdd} {t0-15p+2*period/8} 30p 30p {period/2-30p} {period})
Vp3 ps3 0 pulse(0 {vdd} {t0-15p+3*period/8} 30p 30p {period/2-30p} {period})
Vp4 ps4 0 pulse(0 {vdd} {t0-15p+4*period/8} 30p 30p {period/2-30p} {period})
Vp5 ps5 0 pulse(0 {vdd} {t0-15p+5*period/8} 30p 30p {period/2-30p} {period})
Vp6 ps6 0 pulse(0 {vdd} {t0-15p+6*period/8} 30p 30p {period/2-30p} {period})
Vp7 ps7 0 pulse(0 {vdd} {t0-15p+7*period/8} 30p 30p {period/2-30p} {period})
Rp0 ps0 p0 1k
Rp1 ps1 p1 1k
Rp2 ps2 p2 1k
Rp3 ps3 p3 1k
Rp4 ps4 p4 1k
Rp5 ps5 p5 1k
Rp6 ps6 p6 1k
Rp7 ps7 p7 1k

* divider select and reset, released while the divider's clock is high
* The select starts high in both runs and takes its level inside the reset, because at ff the
* operating point with nsel low does not converge.
Vns nssrc 0 pwl(0 {vdd} {t0} {vdd} {t0+20p} {nselv*vdd})
Rns nssrc nsel 1k
Vrst rstsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rrst rstsrc divrst 1k
Cnsel nsel vss {0.15f*wscale}
Cdivrst divrst vss {0.15f*wscale}

* spine
xspine vdd vss p0 p1 p2 p3 p4 p5 p6 p7
+ t1_p0 t1_p1 t1_p2 t1_p3 t1_p4 t1_p5 t1_p6 t1_p7 t2_p0 t2_p1 t2_p2 t2_p3 t2_p4 t2_p5 t2_p6 t2_p7
+ t3_p0 t3_p1 t3_p2 t3_p3 t3_p4 t3_p5 t3_p6 t3_p7 t4_p0 t4_p1 t4_p2 t4_p3 t4_p4 t4_p5 t4_p6 t4_p7 sl_spine

* feedback divider on the first tap of p5
xdiv2 vdd vss t1_p5 divrst d2q d2qb sl_div2
xdiv68 vdd vss d2q nsel divrst divq sl_div68
Cd2q d2q vss {0.15f*wscale}
Cd2qb d2qb vss {0.15f*wscale}
Cdivq divq vss {0.15f*wscale}

* FBBUF on the far end of p0 and its loads in sl_pll
xfbbuf vdd vss t4_p0 fbb sl_refbuf
xretimer vdd vss fbb divq vdd fb_r sl_retime
Nfl1p fl1 fbb vdd vdd pmos_rvt l=20n nfin=2 $ matching logic buffer input, as in sl_pll
Nfl1n fl1 fbb vss vss nmos_rvt l=20n nfin=2 $ matching logic buffer input, as in sl_pll
Cfl1 fl1 vss {0.15f*wscale}
Cfbb fbb vss {0.15f*wscale}
Cfb_r fb_r vss {0.15f*wscale}

* The sampler's clock is held low, because only its data pin loads fbb here.
xbbs vdd vss vss fbb bbs_q sl_bbs
Cbbs_q bbs_q vss {1f*cscale}

* detector as the retimer's load, held in reset
xpfd vdd vss vss fb_r vdd up upb dn dnb sl_pfd
Cup up vss {0.15f*wscale}
Cupb upb vss {0.15f*wscale}
Cdn dn vss {0.15f*wscale}
Cdnb dnb vss {0.15f*wscale}

* ring-phase loads of sl_pll, the prescaler on p2 taken as its dummy
Cw_p0 p0 vss {0.15f*wscale}
Cw_p1 p1 vss {0.15f*wscale}
Cw_p2 p2 vss {0.15f*wscale}
Cw_p3 p3 vss {0.15f*wscale}
Cw_p4 p4 vss {0.15f*wscale}
Cw_p5 p5 vss {0.15f*wscale}
Cw_p6 p6 vss {0.15f*wscale}
Cw_p7 p7 vss {0.15f*wscale}
Ndpp0 dp0 p0 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn0 dp0 p0 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpp1 dp1 p1 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn1 dp1 p1 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpp2 dp2 p2 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn2 dp2 p2 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpp3 dp3 p3 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn3 dp3 p3 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpp4 dp4 p4 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn4 dp4 p4 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpp5 dp5 p5 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn5 dp5 p5 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpp6 dp6 p6 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn6 dp6 p6 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpp7 dp7 p7 vdd vdd pmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Ndpn7 dp7 p7 vss vss nmos_lvt l=20n nfin=2 $ prescaler clock dummy, as in sl_pll
Cdp0 dp0 vss {0.15f*wscale}
Cdp1 dp1 vss {0.15f*wscale}
Cdp2 dp2 vss {0.15f*wscale}
Cdp3 dp3 vss {0.15f*wscale}
Cdp4 dp4 vss {0.15f*wscale}
Cdp5 dp5 vss {0.15f*wscale}
Cdp6 dp6 vss {0.15f*wscale}
Cdp7 dp7 vss {0.15f*wscale}

* divider clock dummies on the other first taps, gates only as in sl_pll
Nddp0 vdd t1_p0 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddn0 vss t1_p0 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddp1 vdd t1_p1 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddn1 vss t1_p1 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddp2 vdd t1_p2 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddn2 vss t1_p2 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddp3 vdd t1_p3 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddn3 vss t1_p3 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddp4 vdd t1_p4 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddn4 vss t1_p4 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddp6 vdd t1_p6 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddn6 vss t1_p6 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddp7 vdd t1_p7 vdd vdd pmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll
Nddn7 vss t1_p7 vss vss nmos_lvt l=20n nfin=4 $ divider clock dummy, as in sl_pll

* FBBUF input dummies on the other far ends, as in sl_pll
Ndfp1 vdd t4_p1 vdd vdd pmos_rvt l=20n nfin=1 $ FBBUF input dummy, as in sl_pll
Ndfn1 vss t4_p1 vss vss nmos_lvt l=20n nfin=3 $ FBBUF input dummy, as in sl_pll
Ndfp2 vdd t4_p2 vdd vdd pmos_rvt l=20n nfin=1 $ FBBUF input dummy, as in sl_pll
Ndfn2 vss t4_p2 vss vss nmos_lvt l=20n nfin=3 $ FBBUF input dummy, as in sl_pll
Ndfp3 vdd t4_p3 vdd vdd pmos_rvt l=20n nfin=1 $ FBBUF input dummy, as in sl_pll
Ndfn3 vss t4_p3 vss vss nmos_lvt l=20n nfin=3 $ FBBUF input dummy, as in sl_pll
Ndfp4 vdd t4_p4 vdd vdd pmos_rvt l=20n nfin=1 $ FBBUF input dummy, as in sl_pll
Ndfn4 vss t4_p4 vss vss nmos_lvt l=20n nfin=3 $ FBBUF input dummy, as in sl_pll
Ndfp5 vdd t4_p5 vdd vdd pmos_rvt l=20n nfin=1 $ FBBUF input dummy, as in sl_pll
Ndfn5 vss t4_p5 vss vss nmos_lvt l=20n nfin=3 $ FBBUF input dummy, as in sl_pll
Ndfp6 vdd t4_p6 vdd vdd pmos_rvt l=20n nfin=1 $ FBBUF input dummy, as in sl_pll
Ndfn6 vss t4_p6 vss vss nmos_lvt l=20n nfin=3 $ FBBUF input dummy, as in sl_pll
Ndfp7 vdd t4_p7 vdd vdd pmos_rvt l=20n nfin=1 $ FBBUF input dummy, as in sl_pll
Ndfn7 vss t4_p7 vss vss nmos_lvt l=20n nfin=3 $ FBBUF input dummy, as in sl_pll

.options klu rshunt=1e9

.control
save v(vdd) v(fbb) v(divq) v(fb_r) v(t1_p5) v(t4_p0) v(d2q)
set worst_setup = 1e3
set worst_hold = 1e3

* The first two divider edges after the release, one of each sense, are timed at the retimer's pins
* against the last clock edge before each (hold side) and the first after it (setup side).
foreach n 16 12
  if $n = 16
    alterparam period=250p
    alterparam nselv=1
    set per = 250p
  else
    alterparam period=333.333p
    alterparam nselv=0
    set per = 333.333p
  end
  reset
  let tper = $per
  let trelv = 100p + 2 * tper + 10p
  let tstop = trelv + 3.5n + tper
  tran 1p $&tstop 0 1p
  let vh = v(vdd)[0] / 2
  let setup_n = 1e3
  let hold_n = 1e3
  foreach k 1 2
    let td = -1
    meas tran td when v(divq)=$&vh cross=$k from=$&trelv
    let tb = -1
    let ta = -1
    let lo = td - tper
    let hi = td + tper
    meas tran tb when v(fbb)=$&vh rise=1 from=$&lo to=$&td
    meas tran ta when v(fbb)=$&vh rise=1 from=$&td to=$&hi
    let setup = (ta - td) * 1e12
    let hold = (td - tb) * 1e12
    if td lt 0 or ta lt 0 or tb lt 0
      let setup = -1
      let hold = -1
    end
    echo "divider edge $k, N = $n: setup $&setup ps, hold $&hold ps"
    if setup lt setup_n
      let setup_n = setup
    end
    if hold lt hold_n
      let hold_n = hold
    end
  end

* the retimer must pass the divider's rising edge on the next clock edge
  let tr = -1
  meas tran tr when v(divq)=$&vh rise=1 from=$&trelv
  let hi = tr + tper
  let tc = -1
  meas tran tc when v(fbb)=$&vh rise=1 from=$&tr to=$&hi
  let tq = -1
  meas tran tq when v(fb_r)=$&vh rise=1 from=$&trelv
  let ckq = (tq - tc) * 1e12
  if $n = 16
    set setup16 = "$&setup_n"
    set hold16 = "$&hold_n"
    set ckq16 = "$&ckq"
  else
    set setup12 = "$&setup_n"
    set hold12 = "$&hold_n"
    set ckq12 = "$&ckq"
  end
  if setup_n lt $worst_setup
    set worst_setup = "$&setup_n"
  end
  if hold_n lt $worst_hold
    set worst_hold = "$&hold_n"
  end
  destroy all
end
echo "retime_setup_n16_ps = $setup16"
echo "retime_hold_n16_ps = $hold16"
echo "retime_ck_q_n16_ps = $ckq16"
echo "retime_setup_n12_ps = $setup12"
echo "retime_hold_n12_ps = $hold12"
echo "retime_ck_q_n12_ps = $ckq12"
echo "retime_setup_ps = $worst_setup"
echo "retime_hold_ps = $worst_hold"
.endc
.end
