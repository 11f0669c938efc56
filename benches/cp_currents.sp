Charge pump currents against output voltage, and charge per pulse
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

* static levels
vhigh on 0 {vdd}
vlow off 0 0

* DC pumps, UP only and DN only, at codes 30, 27 and 51
xup30 vdd 0 on off off on nbias pbias off on on on on off o1 sl_cp
xdn30 vdd 0 off on on off nbias pbias off on on on on off o2 sl_cp
xup51 vdd 0 on off off on nbias pbias on on off off on on o3 sl_cp
xdn51 vdd 0 off on on off nbias pbias on on off off on on o4 sl_cp
xup27 vdd 0 on off off on nbias pbias off on on off on on o5 sl_cp
xdn27 vdd 0 off on on off nbias pbias off on on off on on o6 sl_cp
vm1 o1 vout 0
vm2 vout o2 0
vm3 o3 vout 0
vm4 vout o4 0
vm5 o5 vout 0
vm6 vout o6 0

* the same at any code, for example --at pump_code=44,47
.param pump_code = 37
.csparam pump_code = {pump_code}
vcx5 cx5 0 {vdd*floor(pump_code/32)}
vcx4 cx4 0 {vdd*(floor(pump_code/16) - 2*floor(pump_code/32))}
vcx3 cx3 0 {vdd*(floor(pump_code/8) - 2*floor(pump_code/16))}
vcx2 cx2 0 {vdd*(floor(pump_code/4) - 2*floor(pump_code/8))}
vcx1 cx1 0 {vdd*(floor(pump_code/2) - 2*floor(pump_code/4))}
vcx0 cx0 0 {vdd*(pump_code - 2*floor(pump_code/2))}
xupx vdd 0 on off off on nbias pbias cx5 cx4 cx3 cx2 cx1 cx0 o7 sl_cp
xdnx vdd 0 off on on off nbias pbias cx5 cx4 cx3 cx2 cx1 cx0 o8 sl_cp
vm7 o7 vout 0
vm8 vout o8 0
vout vout 0 0.35

* PFD drive: 20 ps edges through 1 kohm, 60 ps pulses
vup upsrc 0 pulse(0 {vdd} 2n 20p 20p 60p 20n)
vupb upbsrc 0 pulse({vdd} 0 2n 20p 20p 60p 20n)
vdn dnsrc 0 pulse(0 {vdd} 2n 20p 20p 60p 20n)
vdnb dnbsrc 0 pulse({vdd} 0 2n 20p 20p 60p 20n)

* UP pulse alone, DN pulse alone, and the pair
xt1 vdd 0 u1 ub1 off on nbias pbias off on on on on off t1 sl_cp
xt2 vdd 0 off on d2 db2 nbias pbias off on on on on off t2 sl_cp
xt3 vdd 0 u3 ub3 d3 db3 nbias pbias off on on on on off t3 sl_cp
ru1 upsrc u1 1k
rub1 upbsrc ub1 1k
rd2 dnsrc d2 1k
rdb2 dnbsrc db2 1k
ru3 upsrc u3 1k
rub3 upbsrc ub3 1k
rd3 dnsrc d3 1k
rdb3 dnbsrc db3 1k

* filter capacitor at 0.35 V, current sensed on the way in
vt1 t1 c1 0
vt2 t2 c2 0
vt3 t3 c3 0
cf1 c1 0 41p ic=0.35
cf2 c2 0 41p ic=0.35
cf3 c3 0 41p ic=0.35
rh1 c1 vout 100k
rh2 c2 vout 100k
rh3 c3 vout 100k

.control
dc vout 0.1 0.6 0.002
let iu30 = i(vm1)*1e6
let id30 = i(vm2)*1e6
let iu51 = i(vm3)*1e6
let id51 = i(vm4)*1e6
let mm30 = 200*(iu30-id30)/(iu30+id30)
let mm51 = 200*(iu51-id51)/(iu51+id51)
let iu27 = i(vm5)*1e6
let id27 = i(vm6)*1e6
let mm27 = 200*(iu27-id27)/(iu27+id27)
let w30 = abs(mm30[50,200])
let w51 = abs(mm51[50,200])
let mx30 = vecmax(w30)
let mx51 = vecmax(w51)
let w27 = abs(mm27[50,200])
let mx27 = vecmax(w27)
let mxall = max(max(mx30, mx51), mx27)
let iup_ua_020 = iu30[50]
echo "iup_ua_020 = $&iup_ua_020"
let idn_ua_020 = id30[50]
echo "idn_ua_020 = $&idn_ua_020"
let mismatch_pct_020 = mm30[50]
echo "mismatch_pct_020 = $&mismatch_pct_020"
let iup_ua_035 = iu30[125]
echo "iup_ua_035 = $&iup_ua_035"
let idn_ua_035 = id30[125]
echo "idn_ua_035 = $&idn_ua_035"
let mismatch_pct_035 = mm30[125]
echo "mismatch_pct_035 = $&mismatch_pct_035"
let iup_ua_050 = iu30[200]
echo "iup_ua_050 = $&iup_ua_050"
let idn_ua_050 = id30[200]
echo "idn_ua_050 = $&idn_ua_050"
let mismatch_pct_050 = mm30[200]
echo "mismatch_pct_050 = $&mismatch_pct_050"
let c51_iup_ua_020 = iu51[50]
echo "c51_iup_ua_020 = $&c51_iup_ua_020"
let c51_idn_ua_020 = id51[50]
echo "c51_idn_ua_020 = $&c51_idn_ua_020"
let c51_iup_ua_035 = iu51[125]
echo "c51_iup_ua_035 = $&c51_iup_ua_035"
let c51_idn_ua_035 = id51[125]
echo "c51_idn_ua_035 = $&c51_idn_ua_035"
let c51_iup_ua_050 = iu51[200]
echo "c51_iup_ua_050 = $&c51_iup_ua_050"
let c51_idn_ua_050 = id51[200]
echo "c51_idn_ua_050 = $&c51_idn_ua_050"
echo "c51_mismatch_pct_max = $&mx51"
echo "c30_mismatch_pct_max = $&mx30"
echo "c27_mismatch_pct_max = $&mx27"
echo "mismatch_pct_max = $&mxall"
let iux = i(vm7)*1e6
let idx = i(vm8)*1e6
let mmx = 200*(iux-idx)/(iux+idx)
let wx = abs(mmx[50,200])
let mxx = vecmax(wx)
echo "cx_code = $&pump_code"
echo "cx_mismatch_pct_max = $&mxx"
let cx_iup_ua_020 = iux[50]
echo "cx_iup_ua_020 = $&cx_iup_ua_020"
let cx_idn_ua_020 = idx[50]
echo "cx_idn_ua_020 = $&cx_idn_ua_020"
let cx_iup_ua_050 = iux[200]
echo "cx_iup_ua_050 = $&cx_iup_ua_050"
let cx_idn_ua_050 = idx[200]
echo "cx_idn_ua_050 = $&cx_idn_ua_050"
print v(vout) iu30 id30 mm30 iu27 id27 mm27 iu51 id51 mm51 iux idx mmx > cp_dc_table.txt

* matched window: the span around 0.35 V where UP and DN agree within 10 %
let vo = v(vout)
foreach code 30 27 51 x
let mm = abs(mm$code)
let k = 125
while k > 0
if mm[k-1] > 10
break
end
let k = k - 1
end
let w_lo = vo[k]
let k = 125
while k < length(vo) - 1
if mm[k+1] > 10
break
end
let k = k + 1
end
let w_hi = vo[k]
echo "window_lo_c$code = $&w_lo"
echo "window_hi_c$code = $&w_hi"
end

op
echo "vlo = $&v(vlo)"
echo "vhi = $&v(vhi)"
echo "vtop = $&v(vtop)"
echo "nband = $&v(nband)"
echo "pband = $&v(pband)"

tran 1p 6n 0 4p
meas tran base1 avg i(vt1) from=1.0n to=1.9n
meas tran base2 avg i(vt2) from=1.0n to=1.9n
meas tran base3 avg i(vt3) from=1.0n to=1.9n
meas tran int1 integ i(vt1) from=1.9n to=5.9n
meas tran int2 integ i(vt2) from=1.9n to=5.9n
meas tran int3 integ i(vt3) from=1.9n to=5.9n
let qup = (int1 - base1*4n)*1e15
let qdn = (base2*4n - int2)*1e15
let qpair = (int3 - base3*4n)*1e15
let qratio = 100*(qup-qdn)/(0.5*(qup+qdn))
echo "q_up_fc = $&qup"
echo "q_dn_fc = $&qdn"
echo "q_pair_net_fc = $&qpair"
echo "q_mismatch_pct = $&qratio"
.endc
.end
