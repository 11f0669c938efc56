Bias power-down and wake with the band-leg and pump loads
.include analog/sl_bias.sp
.include analog/sl_cp.sp

* steady supplies, bias and pump on separate sources
vsup vdd 0 {vdd}
vsp vddp 0 {vdd}

* start, 200 ns bias wait from 100 ns, power-down from 5 us, wake at 305 us with the same wait
* Both sources are low at time 0, so op and the transient start from the disabled state.
ven ensrc 0 dc 0 pwl(0 0 100n 0 100.02n {vdd} 5u {vdd} 5.00002u 0 305u 0 305.00002u {vdd})
ren ensrc en 1k
* The corners after each release of fast are breakpoints. They keep the step to a fraction of a
* nanosecond while the switch-off kicks pbias, vlo and vhi, where a 2 ns step misreads vhi by 1.6 mV at
* the 5 ns reading.
vfast fastsrc 0 dc 0 pwl(0 0 100n 0 100.02n {vdd} 300n {vdd} 300.02n 0
+ 300.12n 0 300.22n 0 300.42n 0 300.72n 0 301.02n 0 301.52n 0 302.02n 0 303.02n 0 304.02n 0 305.02n 0 306.02n 0 308.02n 0
+ 305u 0 305.00002u {vdd} 305.2u {vdd} 305.20002u 0
+ 305.20012u 0 305.20022u 0 305.20042u 0 305.20072u 0 305.20102u 0 305.20152u 0 305.20202u 0 305.20302u 0 305.20402u 0 305.20502u 0 305.20602u 0 305.20802u 0)
rfast fastsrc fast 1k

xbias vdd 0 en fast nbias pbias nband pband vlo vhi vtop sl_bias

* band-leg loads, the ring's 85 reference devices on each side
Nln 0 nband 0 0 nmos_rvt l=40n nfin=340
Nlp vdd pband vdd vdd pmos_rvt l=40n nfin=340

* pump held off at code 37 with its output at mid-window, as the bias load
vout out 0 0.35
xcp vddp 0 0 vddp 0 vddp nbias pbias vddp 0 0 vddp 0 vddp out sl_cp

* Trap integration stops with "Timestep too small" where the core starts on the en edge, and gear does at
* ff with a 2 ns step (failure note "Power-down bench stopped at the core's start").
.option method=gear

.control
* disabled operating point
op
let op_rows = 0
let op_rows = length(v(nband))
if op_rows > 0
  echo "op_converged = 1"
  let nbias_off_op = v(nbias)
  let pbias_off_op = v(pbias)
  let nband_off_op = v(nband)
  let pband_off_op = v(pband)
  let vlo_off_op = v(vlo)
  let vhi_off_op = v(vhi)
  let vtop_off_op = v(vtop)
  let power_off_op = -i(vsup)*v(vdd)*1e9
  let pump_off_op = -i(vsp)*v(vdd)*1e9
  echo "nbias_off_op = $&nbias_off_op"
  echo "pbias_off_op = $&pbias_off_op"
  echo "nband_off_op = $&nband_off_op"
  echo "pband_off_op = $&pband_off_op"
  echo "vlo_off_op = $&vlo_off_op"
  echo "vhi_off_op = $&vhi_off_op"
  echo "vtop_off_op = $&vtop_off_op"
  echo "power_off_op_nw = $&power_off_op"
  echo "pump_power_off_op_nw = $&pump_off_op"
else
  echo "op_converged = 0"
end

save v(vdd) v(en) v(fast) v(nbias) v(pbias) v(nband) v(pband) v(vlo) v(vhi) v(vtop) i(vsup) i(vsp)
tran 1n 306.3u 0 1n

* running values and power before power-down
meas tran nbias_run find v(nbias) at=4.9u
meas tran pbias_run find v(pbias) at=4.9u
meas tran nband_run find v(nband) at=4.9u
meas tran pband_run find v(pband) at=4.9u
meas tran vlo_run find v(vlo) at=4.9u
meas tran vhi_run find v(vhi) at=4.9u
meas tran vtop_run find v(vtop) at=4.9u
meas tran isup_on avg i(vsup) from=4u to=4.9u

* power-down levels and power just before the wake, 300 us after en falls
meas tran nbias_down find v(nbias) at=304.9u
meas tran pbias_down find v(pbias) at=304.9u
meas tran nband_down find v(nband) at=304.9u
meas tran pband_down find v(pband) at=304.9u
meas tran vlo_down find v(vlo) at=304.9u
meas tran vhi_down find v(vhi) at=304.9u
meas tran vtop_down find v(vtop) at=304.9u
meas tran isup_down avg i(vsup) from=295u to=304.9u
meas tran isp_down avg i(vsp) from=295u to=304.9u
let vsup_end = v(vdd)[length(v(vdd))-1]
let power_on = -isup_on*vsup_end*1e6
let power_down = -isup_down*vsup_end*1e9
let pump_down = -isp_down*vsup_end*1e9
echo "power_on_uw = $&power_on"
echo "power_down_nw = $&power_down"
echo "pump_power_down_nw = $&pump_down"

* wake, taken 5 ns after fast falls so that the switch-off step is included
meas tran nbias_rel find v(nbias) at=305.205u
meas tran pbias_rel find v(pbias) at=305.205u
meas tran nband_rel find v(nband) at=305.205u
meas tran pband_rel find v(pband) at=305.205u
meas tran vlo_rel find v(vlo) at=305.205u
meas tran vhi_rel find v(vhi) at=305.205u
meas tran vtop_rel find v(vtop) at=305.205u
meas tran nbias_late find v(nbias) at=306.205u
meas tran pbias_late find v(pbias) at=306.205u
meas tran nband_late find v(nband) at=306.205u
meas tran pband_late find v(pband) at=306.205u
meas tran vlo_late find v(vlo) at=306.205u
meas tran vhi_late find v(vhi) at=306.205u
meas tran vtop_late find v(vtop) at=306.205u
let e_nbias_rel = 1000*(nbias_rel-nbias_run)
let e_pbias_rel = 1000*(pbias_rel-pbias_run)
let e_nband_rel = 1000*(nband_rel-nband_run)
let e_pband_rel = 1000*(pband_rel-pband_run)
let e_vlo_rel = 1000*(vlo_rel-vlo_run)
let e_vhi_rel = 1000*(vhi_rel-vhi_run)
let e_vtop_rel = 1000*(vtop_rel-vtop_run)
let e_nbias_late = 1000*(nbias_late-nbias_run)
let e_pbias_late = 1000*(pbias_late-pbias_run)
let e_nband_late = 1000*(nband_late-nband_run)
let e_pband_late = 1000*(pband_late-pband_run)
let e_vlo_late = 1000*(vlo_late-vlo_run)
let e_vhi_late = 1000*(vhi_late-vhi_run)
let e_vtop_late = 1000*(vtop_late-vtop_run)
echo "nbias_err_mv_release = $&e_nbias_rel"
echo "pbias_err_mv_release = $&e_pbias_rel"
echo "nband_err_mv_release = $&e_nband_rel"
echo "pband_err_mv_release = $&e_pband_rel"
echo "vlo_err_mv_release = $&e_vlo_rel"
echo "vhi_err_mv_release = $&e_vhi_rel"
echo "vtop_err_mv_release = $&e_vtop_rel"
echo "nbias_err_mv_1us = $&e_nbias_late"
echo "pbias_err_mv_1us = $&e_pbias_late"
echo "nband_err_mv_1us = $&e_nband_late"
echo "pband_err_mv_1us = $&e_pband_late"
echo "vlo_err_mv_1us = $&e_vlo_late"
echo "vhi_err_mv_1us = $&e_vhi_late"
echo "vtop_err_mv_1us = $&e_vtop_late"

* time from the wake edge to the last entry into 0.5 mV of the running value
* A node that is still outside at the end of the run prints failed, which voids the figure.
let nband_off = abs(v(nband)-nband_run)
let pband_off = abs(v(pband)-pband_run)
meas tran nband_in when nband_off=0.5m fall=last from=305u
meas tran pband_in when pband_off=0.5m fall=last from=305u
let nband_wake = 1e9*(nband_in-305u)
let pband_wake = 1e9*(pband_in-305u)
let band_wake = max(nband_wake, pband_wake)
let nband_end = 1000*nband_off[length(nband_off)-1]
let pband_end = 1000*pband_off[length(pband_off)-1]
if nband_end lt 0.5 and nband_wake gt 0
  echo "nband_within_0p5mv_ns = $&nband_wake"
else
  echo "nband_within_0p5mv_ns = failed"
end
if pband_end lt 0.5 and pband_wake gt 0
  echo "pband_within_0p5mv_ns = $&pband_wake"
else
  echo "pband_within_0p5mv_ns = failed"
end
if nband_end lt 0.5 and pband_end lt 0.5 and nband_wake gt 0 and pband_wake gt 0
  echo "band_within_0p5mv_ns = $&band_wake"
else
  echo "band_within_0p5mv_ns = failed"
end
.endc
.end
