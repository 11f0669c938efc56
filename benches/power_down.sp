Bias power-down and wake with the band-leg and pump loads
.include analog/sl_bias.sp
.include analog/sl_cp.sp

* Where the operating point with en low does not converge (ss at -40 C), cold_ramp (s) above zero ramps
* both supplies from 0 V over that time with en low, moves the first start to 100 ns after the ramp and
* ends the run at 5 us, so only the first start is judged. That run can afford trap at 0.1 ns, which the
* whole 306 us cannot.
.param cold_ramp = 0
.csparam cold_ramp = {cold_ramp}

* supplies, bias and pump on separate sources
vsup vdd 0 dc {vdd} pwl(0 {vdd*(cold_ramp<=0)} {cold_ramp+1p} {vdd})
vsp vddp 0 dc {vdd} pwl(0 {vdd*(cold_ramp<=0)} {cold_ramp+1p} {vdd})

* start, 256 ns bias wait from 100 ns, power-down from 5 us, wake at 305 us with the same wait
* The logic holds fast for 64 reference cycles from reset with en already high. After an enable it raises
* fast a cycle after en, so there en leads the fall of fast by 260 ns and this wait is the shorter one.
* Both sources are low at time 0, so op and the transient start from the disabled state.
ven ensrc 0 dc 0 pwl(0 0 {cold_ramp+100n} 0 {cold_ramp+100.02n} {vdd} 5u {vdd} 5.00002u 0 305u 0 305.00002u {vdd})
ren ensrc en 1k
* The corners after each release of fast are breakpoints. They keep the step to a fraction of a
* nanosecond while the switch-off kicks pbias, vlo and vhi, where a 2 ns step misreads vhi by 1.6 mV at
* the 5 ns reading.
vfast fastsrc 0 dc 0 pwl(0 0 {cold_ramp+100n} 0 {cold_ramp+100.02n} {vdd} {cold_ramp+356n} {vdd} {cold_ramp+356.02n} 0
+ {cold_ramp+356.12n} 0 {cold_ramp+356.22n} 0 {cold_ramp+356.42n} 0 {cold_ramp+356.72n} 0 {cold_ramp+357.02n} 0
+ {cold_ramp+357.52n} 0 {cold_ramp+358.02n} 0 {cold_ramp+359.02n} 0 {cold_ramp+360.02n} 0 {cold_ramp+361.02n} 0
+ {cold_ramp+362.02n} 0 {cold_ramp+364.02n} 0
+ 305u 0 305.00002u {vdd} 305.256u {vdd} 305.25602u 0
+ 305.25612u 0 305.25622u 0 305.25642u 0 305.25672u 0 305.25702u 0 305.25752u 0 305.25802u 0 305.25902u 0 305.26002u 0 305.26102u 0 305.26202u 0 305.26402u 0)
rfast fastsrc fast 1k

xbias vdd 0 en fast nbias pbias nband pband vlo vhi vtop sl_bias

* band-leg loads, the ring's 85 reference devices on each side
Nln 0 nband 0 0 nmos_rvt l=40n nfin=340
Nlp vdd pband vdd vdd pmos_rvt l=40n nfin=340

* pump held off at code 37 with its output at mid-window, as the bias load
vout out 0 0.35
xcp vddp 0 0 vddp 0 vddp nbias pbias vddp 0 0 vddp 0 vddp out sl_cp

* Trap integration stops with "Timestep too small" where the core starts on the en edge, and gear does at
* ff with a 2 ns step (failure note "Power-down bench stopped at the core's start"). A run can ask for
* trap at a finer cap with trap_step (s), for example --at trap_step=0.1n, or for gear at a finer cap with
* gear_step; at 0 both leave gear at 1 ns.
.option method=gear
.param trap_step = 0 gear_step = 0
.csparam trap_step = {trap_step}
.csparam gear_step = {gear_step}

.control
* disabled operating point
if cold_ramp > 0
  echo "operating point with en low not run, the supplies ramp from 0 V"
else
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
end

* integration and step cap
let step_cap = 1n
if trap_step > 0
  option method=trap
  let step_cap = trap_step
  let step_ns = 1e9*step_cap
  echo "trap_step_ns = $&step_ns"
end
if gear_step > 0
  let step_cap = gear_step
  let step_ns = 1e9*step_cap
  echo "gear_step_ns = $&step_ns"
end

save v(vdd) v(ensrc) v(fastsrc) v(en) v(fast) v(nbias) v(pbias) v(nband) v(pband) v(vlo) v(vhi) v(vtop) i(vsup) i(vsp)
* The ramped start takes a 1 Tohm shunt on every node, without which trap at 0.1 ns stops 30 ps after
* the en edge at ss and -40 C, where the core starts.
let stop_time = 306.3u
if cold_ramp > 0
  option rshunt=1e12
  let stop_time = 5u
end
tran 1n $&stop_time 0 $&step_cap

* running values and power before power-down
meas tran nbias_run find v(nbias) at=4.9u
meas tran pbias_run find v(pbias) at=4.9u
meas tran nband_run find v(nband) at=4.9u
meas tran pband_run find v(pband) at=4.9u
meas tran vlo_run find v(vlo) at=4.9u
meas tran vhi_run find v(vhi) at=4.9u
meas tran vtop_run find v(vtop) at=4.9u
meas tran isup_on avg i(vsup) from=4u to=4.9u

* time from each en edge to the last entry into 0.5 mV of the running value, and what the wait leaves
* A node still outside at the end of its window prints failed, which voids its figures.
let nband_off = abs(v(nband)-nband_run)
let pband_off = abs(v(pband)-pband_run)
let half = v(vdd)[length(v(vdd))-1]/2
meas tran en_rise_start when v(ensrc)=$&half rise=1 to=4.9u
meas tran fast_fall_start when v(fastsrc)=$&half fall=1 to=4.9u
let wait_start = 1e9*(fast_fall_start-en_rise_start)
echo "bias_wait_start_ns = $&wait_start"
* A failed search leaves its figure at -1, because a failed meas or let keeps the old value.
let nband_start = -1
let pband_start = -1
meas tran nband_in_start when nband_off=0.5m fall=last from=$&en_rise_start to=4.9u
meas tran pband_in_start when pband_off=0.5m fall=last from=$&en_rise_start to=4.9u
let nband_start = 1e9*(nband_in_start-en_rise_start)
let pband_start = 1e9*(pband_in_start-en_rise_start)
let nband_start_margin = wait_start-nband_start
let pband_start_margin = wait_start-pband_start
let band_margin = min(nband_start_margin, pband_start_margin)
let band_ok = nband_start gt 0 and pband_start gt 0
if nband_start gt 0
  echo "nband_start_within_0p5mv_ns = $&nband_start"
  echo "nband_start_margin_ns = $&nband_start_margin"
else
  echo "nband_start_within_0p5mv_ns = failed"
end
if pband_start gt 0
  echo "pband_start_within_0p5mv_ns = $&pband_start"
  echo "pband_start_margin_ns = $&pband_start_margin"
else
  echo "pband_start_within_0p5mv_ns = failed"
end

if cold_ramp > 0
  echo "power-down and wake not run, the run ends at 5 us"
else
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
  meas tran nbias_rel find v(nbias) at=305.261u
  meas tran pbias_rel find v(pbias) at=305.261u
  meas tran nband_rel find v(nband) at=305.261u
  meas tran pband_rel find v(pband) at=305.261u
  meas tran vlo_rel find v(vlo) at=305.261u
  meas tran vhi_rel find v(vhi) at=305.261u
  meas tran vtop_rel find v(vtop) at=305.261u
  meas tran nbias_late find v(nbias) at=306.261u
  meas tran pbias_late find v(pbias) at=306.261u
  meas tran nband_late find v(nband) at=306.261u
  meas tran pband_late find v(pband) at=306.261u
  meas tran vlo_late find v(vlo) at=306.261u
  meas tran vhi_late find v(vhi) at=306.261u
  meas tran vtop_late find v(vtop) at=306.261u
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

* the wait at the wake, en rising to fast falling
  meas tran en_rise_wake when v(ensrc)=$&half rise=1 from=300u
  meas tran fast_fall_wake when v(fastsrc)=$&half fall=1 from=300u
  let wait_wake = 1e9*(fast_fall_wake-en_rise_wake)
  echo "bias_wait_wake_ns = $&wait_wake"

  let nband_wake = -1
  let pband_wake = -1
  meas tran nband_in when nband_off=0.5m fall=last from=$&en_rise_wake
  meas tran pband_in when pband_off=0.5m fall=last from=$&en_rise_wake
  let nband_wake = 1e9*(nband_in-en_rise_wake)
  let pband_wake = 1e9*(pband_in-en_rise_wake)
  let band_wake = max(nband_wake, pband_wake)
  let nband_end = 1000*nband_off[length(nband_off)-1]
  let pband_end = 1000*pband_off[length(pband_off)-1]
  let nband_wake_ok = nband_end lt 0.5 and nband_wake gt 0
  let pband_wake_ok = pband_end lt 0.5 and pband_wake gt 0
  let nband_wake_margin = wait_wake-nband_wake
  let pband_wake_margin = wait_wake-pband_wake
  let band_margin = min(band_margin, min(nband_wake_margin, pband_wake_margin))
  let band_ok = band_ok and nband_wake_ok and pband_wake_ok
  if nband_wake_ok
    echo "nband_within_0p5mv_ns = $&nband_wake"
    echo "nband_margin_ns = $&nband_wake_margin"
  else
    echo "nband_within_0p5mv_ns = failed"
  end
  if pband_wake_ok
    echo "pband_within_0p5mv_ns = $&pband_wake"
    echo "pband_margin_ns = $&pband_wake_margin"
  else
    echo "pband_within_0p5mv_ns = failed"
  end
  if band_ok
    echo "band_within_0p5mv_ns = $&band_wake"
  else
    echo "band_within_0p5mv_ns = failed"
  end
end
if band_ok
  echo "band_margin_ns = $&band_margin"
else
  echo "band_margin_ns = failed"
end
.endc
.end
