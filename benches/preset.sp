Preset of the loop filter to vlo and vhi from a supply ramp
.include analog/sl_bias.sp
.include analog/sl_lpf.sp
.include analog/sl_cp.sp

* supplies ramp over 1 us; bias, filter and pump on separate sources
vsb vddb 0 pwl(0 0 1u {vdd})
vsl vddl 0 pwl(0 0 1u {vdd})
vsp vddp 0 pwl(0 0 1u {vdd})

* controls through 1 kohm: fast until 1.2 us, hi from 1.5 us
ren vddb en 1k
vfast fastsrc 0 pwl(0 0 1u {vdd} 1.2u {vdd} 1.22u 0)
rfast fastsrc fast 1k
rpre vddl pre 1k
vhi hisrc 0 pwl(0 0 1.5u 0 1.52u {vdd})
rhi hisrc hi 1k

* two copies, C1 starting at 0 V and at the supply; power figures are per copy
xbias_a vddb 0 en fast nbias_a pbias_a nband_a pband_a vlo_a vhi_a sl_bias
xlpf_a vddl 0 vctrl_a pre hi vlo_a vhi_a sl_lpf
xcp_a vddp 0 0 vddp 0 vddp nbias_a pbias_a vddp 0 0 vddp 0 vddp vctrl_a sl_cp
xbias_b vddb 0 en fast nbias_b pbias_b nband_b pband_b vlo_b vhi_b sl_bias
xlpf_b vddl 0 vctrl_b pre hi vlo_b vhi_b sl_lpf
xcp_b vddp 0 0 vddp 0 vddp nbias_b pbias_b vddp 0 0 vddp 0 vddp vctrl_b sl_cp
.ic v(xlpf_a.mid)=0 v(xlpf_b.mid)=0.7

* band-leg loads, the ring's 85 reference devices on each side
Nla1 0 nband_a 0 0 nmos_rvt l=40n nfin=340
Nla2 vddb pband_a vddb vddb pmos_rvt l=40n nfin=340
Nlb1 0 nband_b 0 0 nmos_rvt l=40n nfin=340
Nlb2 vddb pband_b vddb vddb pmos_rvt l=40n nfin=340

* filter leakage with the preset off, vctrl held at 0.35 V; positive flows into the node
xlpf_c vdd 0 vctrl_c 0 0 vlo_c vhi_c sl_lpf
xlpf_d vdd 0 vctrl_d 0 vdd vlo_c vhi_c sl_lpf
vsupc vdd 0 {vdd}
vlo_c vlo_c 0 0.2
vhi_c vhi_c 0 0.5
vhold_c vctrl_c 0 0.35
vhold_d vctrl_d 0 0.35
rsense sense 0 {4k*rscale}

.control
op
let lk_tot_c = i(vhold_c)*1e9
let lk2 = (v(xlpf_c.mid)-v(vctrl_c))/@rsense[resistance]*1e9
let lk_tot_d = i(vhold_d)*1e9
let lk4 = (v(xlpf_d.mid)-v(vctrl_d))/@rsense[resistance]*1e9
let lk5 = lk_tot_c-lk2
let lk6 = lk_tot_d-lk4
echo "leak_vctrl_na_hilow = $&lk5"
echo "leak_mid_na_hilow = $&lk2"
echo "leak_vctrl_na_hihigh = $&lk6"
echo "leak_mid_na_hihigh = $&lk4"

save v(vddb) v(vctrl_a) v(vctrl_b) v(vlo_a) v(vhi_a) v(xlpf_a.mid) v(nband_a) v(pband_a) v(xbias_a.nraw) v(xbias_a.praw) i(vsb) i(vsl)
tran 1p 2.1u 0 4p
meas tran lo_a_max max v(vctrl_a) from=1.3u to=1.5u
meas tran lo_a_min min v(vctrl_a) from=1.3u to=1.5u
meas tran lo_b_max max v(vctrl_b) from=1.3u to=1.5u
meas tran lo_b_min min v(vctrl_b) from=1.3u to=1.5u
meas tran hi_a_max max v(vctrl_a) from=1.9u to=2.1u
meas tran hi_a_min min v(vctrl_a) from=1.9u to=2.1u
meas tran hi_b_max max v(vctrl_b) from=1.9u to=2.1u
meas tran hi_b_min min v(vctrl_b) from=1.9u to=2.1u
meas tran vlo_val avg v(vlo_a) from=1.3u to=1.5u
meas tran vhi_val avg v(vhi_a) from=1.9u to=2.1u
meas tran vsup avg v(vddb) from=1.9u to=2.1u
meas tran ib avg i(vsb) from=1.9u to=2.1u
meas tran il avg i(vsl) from=1.9u to=2.1u
meas tran nband_val avg v(nband_a) from=1.9u to=2.1u
meas tran pband_val avg v(pband_a) from=1.9u to=2.1u
meas tran nraw_val avg v(xbias_a.nraw) from=1.9u to=2.1u
meas tran praw_val avg v(xbias_a.praw) from=1.9u to=2.1u
let elo = 1000*max(max(abs(lo_a_max-vlo_val), abs(lo_a_min-vlo_val)), max(abs(lo_b_max-vlo_val), abs(lo_b_min-vlo_val)))
let ehi = 1000*max(max(abs(hi_a_max-vhi_val), abs(hi_a_min-vhi_val)), max(abs(hi_b_max-vhi_val), abs(hi_b_min-vhi_val)))
let pb = -ib*vsup*1e6/2
let pl = -il*vsup*1e6/2
let dn = 1000*(nraw_val-nband_val)
let dp = 1000*(pband_val-praw_val)
echo "preset_err_lo_mv = $&elo"
echo "preset_err_hi_mv = $&ehi"
echo "vlo = $&vlo_val"
echo "vhi = $&vhi_val"
echo "nband = $&nband_val"
echo "pband = $&pband_val"
echo "nband_lag_mv = $&dn"
echo "pband_lag_mv = $&dp"
echo "bias_power_uw = $&pb"
echo "preset_power_uw = $&pl"
.endc
.end
