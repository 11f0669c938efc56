Band-leg bias settling within the bias wait
.include analog/sl_bias.sp

* supply ramps over 100 ns with en tied to it, fast falls 256 ns after the ramp ends (the logic's 64-cycle
* wait); op uses the dc values, so fast is low there
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vfast fastsrc 0 dc 0 pwl(0 0 100n {vdd} 356n {vdd} 356.02n 0)
rfast fastsrc fast 1k

xbias vdd 0 vdd fast nbias pbias nband pband vlo vhi vtop sl_bias

* band-leg loads, the ring's 85 reference devices on each side
Nln 0 nband 0 0 nmos_rvt l=40n nfin=340
Nlp vdd pband vdd vdd pmos_rvt l=40n nfin=340

.control
op
let nband_op = v(nband)
let pband_op = v(pband)
let power_op = -i(vsup)*v(vdd)*1e6
let nraw_op = v(xbias.nraw)
let praw_op = v(xbias.praw)
let drop_n = 1e6*(v(xbias.nraw)-v(nband))
let drop_p = 1e6*(v(pband)-v(xbias.praw))
let leak_n = @n.xbias.nq1[ids]*1e9
let leak_nx = @n.xbias.nx2[ids]*1e9
let leak_p = @n.xbias.nq3[ids]*1e9
let leak_px = @n.xbias.nx4[ids]*1e9
echo "nband_op = $&nband_op"
echo "pband_op = $&pband_op"
echo "nraw_op = $&nraw_op"
echo "praw_op = $&praw_op"
echo "nband_lowpass_drop_uv = $&drop_n"
echo "pband_lowpass_drop_uv = $&drop_p"
echo "boost_off_nsource_na = $&leak_n"
echo "boost_off_ndiode_na = $&leak_nx"
echo "boost_off_psink_na = $&leak_p"
echo "boost_off_pdiode_na = $&leak_px"
echo "power_uw = $&power_op"

* The fast_end figures are taken 5 ns after fast falls so that the switch-off step is included.
save v(vdd) v(fast) v(nband) v(pband) v(xbias.nraw) v(xbias.praw) i(vsup)
tran 0.1n 1.5u 0 1n
meas tran nband_fe find v(nband) at=361n
meas tran pband_fe find v(pband) at=361n
meas tran nband_end find v(nband) at=1.5u
meas tran pband_end find v(pband) at=1.5u
meas tran nraw_fe find v(xbias.nraw) at=355n
meas tran ifast avg i(vsup) from=200n to=290n
meas tran islow avg i(vsup) from=1.4u to=1.5u
let e1 = 1000*(nband_fe-op1.nband_op)
let e2 = 1000*(pband_fe-op1.pband_op)
let e3 = 1000*(nband_end-op1.nband_op)
let e4 = 1000*(pband_end-op1.pband_op)
let pf = -ifast*v(vdd)[length(v(vdd))-1]*1e6
let ps = -islow*v(vdd)[length(v(vdd))-1]*1e6
echo "nband_err_mv_fast_end = $&e1"
echo "pband_err_mv_fast_end = $&e2"
echo "nband_err_mv_end = $&e3"
echo "pband_err_mv_end = $&e4"
echo "power_fast_uw = $&pf"
echo "power_tran_end_uw = $&ps"
wrdata settle.txt v(nband) v(pband) v(xbias.nraw) v(xbias.praw) v(fast)
.endc
.end
