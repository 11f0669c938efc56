Clock spine taps, slews, spacing and power at 4 GHz
.include analog/sl_spine.sp
.include analog/sl_refbuf.sp

* supplies, the spine on its own for the power figure
Vsup vdd 0 {vdd}
Vspine vsp 0 {vdd}
Vss vss 0 0

* eight ring phases 31.25 ps apart, 30 ps edges
Vp0 ps0 0 pulse(0 {vdd} 100.0p 30p 30p 95p 250p)
Rp0 ps0 p0 1k
Vp1 ps1 0 pulse(0 {vdd} 131.25p 30p 30p 95p 250p)
Rp1 ps1 p1 1k
Vp2 ps2 0 pulse(0 {vdd} 162.5p 30p 30p 95p 250p)
Rp2 ps2 p2 1k
Vp3 ps3 0 pulse(0 {vdd} 193.75p 30p 30p 95p 250p)
Rp3 ps3 p3 1k
Vp4 ps4 0 pulse(0 {vdd} 225.0p 30p 30p 95p 250p)
Rp4 ps4 p4 1k
Vp5 ps5 0 pulse(0 {vdd} 256.25p 30p 30p 95p 250p)
Rp5 ps5 p5 1k
Vp6 ps6 0 pulse(0 {vdd} 287.5p 30p 30p 95p 250p)
Rp6 ps6 p6 1k
Vp7 ps7 0 pulse(0 {vdd} 318.75p 30p 30p 95p 250p)
Rp7 ps7 p7 1k

xspine vsp vss p0 p1 p2 p3 p4 p5 p6 p7 t1_p0 t1_p1 t1_p2 t1_p3 t1_p4 t1_p5 t1_p6 t1_p7
+ t2_p0 t2_p1 t2_p2 t2_p3 t2_p4 t2_p5 t2_p6 t2_p7 t3_p0 t3_p1 t3_p2 t3_p3 t3_p4 t3_p5 t3_p6 t3_p7
+ t4_p0 t4_p1 t4_p2 t4_p3 t4_p4 t4_p5 t4_p6 t4_p7 sl_spine

* divider clock input on the first tap of every phase, three gate loads
Ndp0_0 dv0_0 t1_p0 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn0_0 dv0_0 t1_p0 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp0_1 dv0_1 t1_p0 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn0_1 dv0_1 t1_p0 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp0_2 dv0_2 t1_p0 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn0_2 dv0_2 t1_p0 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp1_0 dv1_0 t1_p1 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn1_0 dv1_0 t1_p1 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp1_1 dv1_1 t1_p1 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn1_1 dv1_1 t1_p1 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp1_2 dv1_2 t1_p1 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn1_2 dv1_2 t1_p1 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp2_0 dv2_0 t1_p2 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn2_0 dv2_0 t1_p2 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp2_1 dv2_1 t1_p2 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn2_1 dv2_1 t1_p2 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp2_2 dv2_2 t1_p2 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn2_2 dv2_2 t1_p2 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp3_0 dv3_0 t1_p3 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn3_0 dv3_0 t1_p3 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp3_1 dv3_1 t1_p3 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn3_1 dv3_1 t1_p3 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp3_2 dv3_2 t1_p3 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn3_2 dv3_2 t1_p3 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp4_0 dv4_0 t1_p4 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn4_0 dv4_0 t1_p4 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp4_1 dv4_1 t1_p4 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn4_1 dv4_1 t1_p4 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp4_2 dv4_2 t1_p4 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn4_2 dv4_2 t1_p4 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp5_0 dv5_0 t1_p5 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn5_0 dv5_0 t1_p5 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp5_1 dv5_1 t1_p5 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn5_1 dv5_1 t1_p5 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp5_2 dv5_2 t1_p5 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn5_2 dv5_2 t1_p5 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp6_0 dv6_0 t1_p6 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn6_0 dv6_0 t1_p6 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp6_1 dv6_1 t1_p6 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn6_1 dv6_1 t1_p6 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp6_2 dv6_2 t1_p6 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn6_2 dv6_2 t1_p6 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp7_0 dv7_0 t1_p7 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn7_0 dv7_0 t1_p7 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp7_1 dv7_1 t1_p7 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn7_1 dv7_1 t1_p7 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load
Ndp7_2 dv7_2 t1_p7 vdd vdd pmos_rvt l=20n nfin=2 $ divider clock gate load
Ndn7_2 dv7_2 t1_p7 vss vss nmos_rvt l=20n nfin=2 $ divider clock gate load

* feedback buffer input on the far tap of every phase
xfb0 vdd vss t4_p0 fbb0 sl_refbuf
xfb1 vdd vss t4_p1 fbb1 sl_refbuf
xfb2 vdd vss t4_p2 fbb2 sl_refbuf
xfb3 vdd vss t4_p3 fbb3 sl_refbuf
xfb4 vdd vss t4_p4 fbb4 sl_refbuf
xfb5 vdd vss t4_p5 fbb5 sl_refbuf
xfb6 vdd vss t4_p6 fbb6 sl_refbuf
xfb7 vdd vss t4_p7 fbb7 sl_refbuf

.options klu rshunt=1e9
.tran 1p 1.6n 0 1p

.control
run
let half = v(vdd)[0]/2
let lo = v(vdd)[0]*0.2
let hi = v(vdd)[0]*0.8

* delays of phase 0 from its input
meas tran t_in when v(p0)=$&half rise=1 td=1.05n
meas tran t_tap1 when v(t1_p0)=$&half rise=1 td=1.05n
meas tran t_tap2 when v(t2_p0)=$&half rise=1 td=1.05n
meas tran t_tap3 when v(t3_p0)=$&half rise=1 td=1.05n
meas tran t_tap4 when v(t4_p0)=$&half rise=1 td=1.05n
let d1 = (t_tap1 - t_in)*1e12
echo "delay_t1_ps = $&d1"
let d2 = (t_tap2 - t_in)*1e12
echo "delay_t2_ps = $&d2"
let d3 = (t_tap3 - t_in)*1e12
echo "delay_t3_ps = $&d3"
let d4 = (t_tap4 - t_in)*1e12
echo "delay_t4_ps = $&d4"

* slews of phase 0, 20 to 80 %, the slower edge
meas tran r_lo1 when v(t1_p0)=$&lo rise=1 td=1.05n
meas tran r_hi1 when v(t1_p0)=$&hi rise=1 td=1.05n
meas tran f_hi1 when v(t1_p0)=$&hi fall=1 td=1.05n
meas tran f_lo1 when v(t1_p0)=$&lo fall=1 td=1.05n
let slew1 = (r_hi1 - r_lo1)*1e12
if (f_lo1 - f_hi1)*1e12 > slew1
  let slew1 = (f_lo1 - f_hi1)*1e12
end
echo "slew_t1_ps = $&slew1"
meas tran r_lo2 when v(t2_p0)=$&lo rise=1 td=1.05n
meas tran r_hi2 when v(t2_p0)=$&hi rise=1 td=1.05n
meas tran f_hi2 when v(t2_p0)=$&hi fall=1 td=1.05n
meas tran f_lo2 when v(t2_p0)=$&lo fall=1 td=1.05n
let slew2 = (r_hi2 - r_lo2)*1e12
if (f_lo2 - f_hi2)*1e12 > slew2
  let slew2 = (f_lo2 - f_hi2)*1e12
end
echo "slew_t2_ps = $&slew2"
meas tran r_lo3 when v(t3_p0)=$&lo rise=1 td=1.05n
meas tran r_hi3 when v(t3_p0)=$&hi rise=1 td=1.05n
meas tran f_hi3 when v(t3_p0)=$&hi fall=1 td=1.05n
meas tran f_lo3 when v(t3_p0)=$&lo fall=1 td=1.05n
let slew3 = (r_hi3 - r_lo3)*1e12
if (f_lo3 - f_hi3)*1e12 > slew3
  let slew3 = (f_lo3 - f_hi3)*1e12
end
echo "slew_t3_ps = $&slew3"
meas tran r_lo4 when v(t4_p0)=$&lo rise=1 td=1.05n
meas tran r_hi4 when v(t4_p0)=$&hi rise=1 td=1.05n
meas tran f_hi4 when v(t4_p0)=$&hi fall=1 td=1.05n
meas tran f_lo4 when v(t4_p0)=$&lo fall=1 td=1.05n
let slew4 = (r_hi4 - r_lo4)*1e12
if (f_lo4 - f_hi4)*1e12 > slew4
  let slew4 = (f_lo4 - f_hi4)*1e12
end
echo "slew_t4_ps = $&slew4"

* spacing of adjacent phases at the far tap, each timed from its own input edge
meas tran t4_0 when v(t4_p0)=$&half rise=1 td=1100.0p
meas tran t4_1 when v(t4_p1)=$&half rise=1 td=1131.25p
meas tran t4_2 when v(t4_p2)=$&half rise=1 td=1162.5p
meas tran t4_3 when v(t4_p3)=$&half rise=1 td=1193.75p
meas tran t4_4 when v(t4_p4)=$&half rise=1 td=1225.0p
meas tran t4_5 when v(t4_p5)=$&half rise=1 td=1256.25p
meas tran t4_6 when v(t4_p6)=$&half rise=1 td=1287.5p
meas tran t4_7 when v(t4_p7)=$&half rise=1 td=1318.75p
let worst = 0
let err0 = (t4_1 - t4_0 - 31.25p)*1e12
echo "spacing_err_01_ps = $&err0"
if abs(err0) > worst
  let worst = abs(err0)
end
let err1 = (t4_2 - t4_1 - 31.25p)*1e12
echo "spacing_err_12_ps = $&err1"
if abs(err1) > worst
  let worst = abs(err1)
end
let err2 = (t4_3 - t4_2 - 31.25p)*1e12
echo "spacing_err_23_ps = $&err2"
if abs(err2) > worst
  let worst = abs(err2)
end
let err3 = (t4_4 - t4_3 - 31.25p)*1e12
echo "spacing_err_34_ps = $&err3"
if abs(err3) > worst
  let worst = abs(err3)
end
let err4 = (t4_5 - t4_4 - 31.25p)*1e12
echo "spacing_err_45_ps = $&err4"
if abs(err4) > worst
  let worst = abs(err4)
end
let err5 = (t4_6 - t4_5 - 31.25p)*1e12
echo "spacing_err_56_ps = $&err5"
if abs(err5) > worst
  let worst = abs(err5)
end
let err6 = (t4_7 - t4_6 - 31.25p)*1e12
echo "spacing_err_67_ps = $&err6"
if abs(err6) > worst
  let worst = abs(err6)
end
let err7 = (t4_0 + 250p - t4_7 - 31.25p)*1e12
echo "spacing_err_70_ps = $&err7"
if abs(err7) > worst
  let worst = abs(err7)
end
echo "spacing_err_max_ps = $&worst"

* spine supply power over four clock periods
meas tran i_spine avg i(Vspine) from=0.6n to=1.6n
let power = -i_spine*v(vdd)[0]*1e3
echo "power_mw = $&power"
.endc
.end
