Pump net charge of an equal pulse pair, and the first pair after a hold
.include analog/sl_bias.sp
.include analog/sl_cp.sp

* supply and bias
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vfast fast 0 0
xbias vdd 0 en fast nbias pbias nband pband vlo vhi vtop sl_bias

* band-leg loads, the ring's 85 reference devices on each side
Nlb1 0 nband 0 0 nmos_rvt l=40n nfin=340
Nlb2 vdd pband vdd vdd pmos_rvt l=40n nfin=340

* The pump code is the one the calibration rule gives in the loop bench at each corner (27 tt, 30 ss,
* 51 ff), as a part would be set. The corner is told apart by the supply.
.param code = {vdd > 0.72 ? 51 : (vdd < 0.68 ? 30 : 27)}
.param c5 = {floor(code/32)}
.param c4 = {floor(code/16) - 2*floor(code/32)}
.param c3 = {floor(code/8) - 2*floor(code/16)}
.param c2 = {floor(code/4) - 2*floor(code/8)}
.param c1 = {floor(code/2) - 2*floor(code/4)}
.param c0 = {code - 2*floor(code/2)}
vc5 icp5 0 {c5*vdd}
vc4 icp4 0 {c4*vdd}
vc3 icp3 0 {c3*vdd}
vc2 icp2 0 {c2*vdd}
vc1 icp1 0 {c1*vdd}
vc0 icp0 0 {c0*vdd}

* Eight pairs every 4 ns from 1 ns, a 100 ns hold, then one more pair at 129 ns. UP and DN are
* equal 60 ps pulses with 20 ps edges through 1 kohm.
vup1 up1 0 pulse(0 {vdd} 1n 20p 20p 60p 4n 8)
vup2 upsrc up1 pulse(0 {vdd} 129n 20p 20p 60p 4n 1)
vub1 ub1 0 pulse({vdd} 0 1n 20p 20p 60p 4n 8)
vub2 upbsrc ub1 pulse(0 {-vdd} 129n 20p 20p 60p 4n 1)
rup upsrc up 1k
rupb upbsrc upb 1k
rdn upsrc dn 1k
rdnb upbsrc dnb 1k
Cup up 0 {0.15f*wscale}
Cupb upb 0 {0.15f*wscale}
Cdn dn 0 {0.15f*wscale}
Cdnb dnb 0 {0.15f*wscale}

* pumps at 0.20, 0.35 and 0.50 V, each into the loop filter through a current probe
xcp1 vdd 0 up upb dn dnb nbias pbias icp5 icp4 icp3 icp2 icp1 icp0 o1 sl_cp
xcp2 vdd 0 up upb dn dnb nbias pbias icp5 icp4 icp3 icp2 icp1 icp0 o2 sl_cp
xcp3 vdd 0 up upb dn dnb nbias pbias icp5 icp4 icp3 icp2 icp1 icp0 o3 sl_cp
vs1 o1 v1 0
vs2 o2 v2 0
vs3 o3 v3 0
Rz1 v1 m1 {4k*rscale}
C11 m1 0 {40p*cscale}
C21 v1 0 {1p*cscale}
Rz2 v2 m2 {4k*rscale}
C12 m2 0 {40p*cscale}
C22 v2 0 {1p*cscale}
Rz3 v3 m3 {4k*rscale}
C13 m3 0 {40p*cscale}
C23 v3 0 {1p*cscale}
.ic v(v1)=0.20 v(m1)=0.20 v(v2)=0.35 v(m2)=0.35 v(v3)=0.50 v(m3)=0.50

.options klu rshunt=1e9
.tran 1p 133n 0 20p

.control
run
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code = code + weight*floor(v(icp$bit)[0]/v(vdd)[0] + 0.5)
  let weight = 2*weight
end
let icp = code*2.5e-6
echo "code = $&code"

* net charge a cycle over the last three pairs before the hold, and over the first pair after it
meas tran qs_020 integ i(vs1) from=16.9n to=28.9n
meas tran qh_020 integ i(vs1) from=128.9n to=132.9n
meas tran va_020 find v(v1) at=128.9n
meas tran vb_020 find v(v1) at=132.9n
meas tran vd_020 find v(xcp1.dump) at=128.9n
let q_net_fc_020 = qs_020/3*1e15
let spe_ps_020 = qs_020/3/icp*1e12
let hold_q_fc_020 = qh_020*1e15
let hold_step_mv_020 = (vb_020 - va_020)*1e3
let hold_dump_mv_020 = (vd_020 - va_020)*1e3
echo "q_net_fc_020 = $&q_net_fc_020"
echo "spe_ps_020 = $&spe_ps_020"
echo "hold_q_fc_020 = $&hold_q_fc_020"
echo "hold_step_mv_020 = $&hold_step_mv_020"
echo "hold_dump_mv_020 = $&hold_dump_mv_020"
meas tran qs_035 integ i(vs2) from=16.9n to=28.9n
meas tran qh_035 integ i(vs2) from=128.9n to=132.9n
meas tran va_035 find v(v2) at=128.9n
meas tran vb_035 find v(v2) at=132.9n
meas tran vd_035 find v(xcp2.dump) at=128.9n
let q_net_fc_035 = qs_035/3*1e15
let spe_ps_035 = qs_035/3/icp*1e12
let hold_q_fc_035 = qh_035*1e15
let hold_step_mv_035 = (vb_035 - va_035)*1e3
let hold_dump_mv_035 = (vd_035 - va_035)*1e3
echo "q_net_fc_035 = $&q_net_fc_035"
echo "spe_ps_035 = $&spe_ps_035"
echo "hold_q_fc_035 = $&hold_q_fc_035"
echo "hold_step_mv_035 = $&hold_step_mv_035"
echo "hold_dump_mv_035 = $&hold_dump_mv_035"
meas tran qs_050 integ i(vs3) from=16.9n to=28.9n
meas tran qh_050 integ i(vs3) from=128.9n to=132.9n
meas tran va_050 find v(v3) at=128.9n
meas tran vb_050 find v(v3) at=132.9n
meas tran vd_050 find v(xcp3.dump) at=128.9n
let q_net_fc_050 = qs_050/3*1e15
let spe_ps_050 = qs_050/3/icp*1e12
let hold_q_fc_050 = qh_050*1e15
let hold_step_mv_050 = (vb_050 - va_050)*1e3
let hold_dump_mv_050 = (vd_050 - va_050)*1e3
echo "q_net_fc_050 = $&q_net_fc_050"
echo "spe_ps_050 = $&spe_ps_050"
echo "hold_q_fc_050 = $&hold_q_fc_050"
echo "hold_step_mv_050 = $&hold_step_mv_050"
echo "hold_dump_mv_050 = $&hold_dump_mv_050"
.endc
.end
