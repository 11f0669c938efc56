Ring oscillator tuning over band code and vctrl, band legs from sl_bias
.include analog/sl_vco.sp
.include analog/sl_bias.sp

* supplies
* The ring and its loads ramp from 0 V in 200 ps, and the band bits ramp with them so that no gate sits
* above an unpowered ring at the operating point (the ff operating point fails otherwise). The bias
* block stays on its own steady rail, so the operating point charges its 30 pF band-leg filters.
vsup vdd 0 pwl(0 0 200p {vdd})
vload vddl 0 pwl(0 0 200p {vdd})
vbias vddb 0 {vdd}

* band-leg bias, low-pass in place
xbias vddb 0 vddb 0 nbias pbias nband pband vlo vhi vtop sl_bias

* control inputs
* vctrl starts at 0.20 V, where the first operating point (vdd and vtop) converges at ss and -40 C.
* With vctrl at 0.35 V it fails there, and the bench then times no point at all.
vvc vcs 0 0.2
rvc vcs vctrl 1k
vb0 b0s 0 pwl(0 0 200p 0)
rb0 b0s band0 1k
vb1 b1s 0 pwl(0 0 200p 0)
rb1 b1s band1 1k
vb2 b2s 0 pwl(0 0 200p 0)
rb2 b2s band2 1k

xvco vdd 0 vctrl band2 band1 band0 nband pband p0 p1 p2 p3 p4 p5 p6 p7 sl_vco

* next stages
* The load outputs carry their own wire so that no node is left without capacitance.
.subckt vco_load vdd vss a
Nns ys a vss vss nmos_rvt l=20n nfin=8 $ spine input inverter
Nps ys a vdd vdd pmos_rvt l=20n nfin=8 $ spine input inverter
Nnt yt ys vss vss nmos_rvt l=20n nfin=32 $ spine segment driver
Npt yt ys vdd vdd pmos_rvt l=20n nfin=32 $ spine segment driver
Nnd yd a vss vss nmos_rvt l=20n nfin=2 $ prescaler input dummy
Npd yd a vdd vdd pmos_rvt l=20n nfin=2 $ prescaler input dummy
Cwa a vss {0.15f*wscale}
Cws ys vss {0.15f*wscale}
Cwt yt vss {4f*wscale}
Cwd yd vss {0.15f*wscale}
.ends vco_load
xl0 vddl 0 p0 vco_load
xl1 vddl 0 p1 vco_load
xl2 vddl 0 p2 vco_load
xl3 vddl 0 p3 vco_load
xl4 vddl 0 p4 vco_load
xl5 vddl 0 p5 vco_load
xl6 vddl 0 p6 vco_load
xl7 vddl 0 p7 vco_load

.save v(p0) v(p4) v(vddb) v(vtop) i(vsup)

.control
op
let vbias = v(vddb)
let vtopop = v(vtop)
setplot const
let vfull = op1.vbias
let vtop_v = op1.vtopop
let vhalf = vfull/2
let fgrid = vector(56)*0

* sweep
let code = 0
while code < 8
  let bit0 = vfull*(code - 2*floor(code/2))
  let bit1 = vfull*(floor(code/2) - 2*floor(code/4))
  let bit2 = vfull*floor(code/4)
  alter @vb0[pwl] = [ 0 0 200p $&bit0 ]
  alter @vb1[pwl] = [ 0 0 200p $&bit1 ]
  alter @vb2[pwl] = [ 0 0 200p $&bit2 ]
  let vi = 20
  while vi < 51
    let vc = vi/100
    alter vvc dc = $&vc
    * A run that ngspice stops short is run once more at 2 ps, as in vco_latch. At ff the ring's start
    * can stop the 3 ps run with "Timestep too small" at xbias.enb, the bias block's enable.
    tran 1p 4n 0 3p
    let tend = time[length(time) - 1]
    if tend < 3.99n
      destroy all
      tran 1p 4n 0 2p
    end
    let ta = 0
    let tb = 0
    meas tran ta when v(p0)=$&vhalf rise=1 td=1.5n
    meas tran tb when v(p0)=$&vhalf rise=4 td=1.5n
    let fg = -1
    if tb > ta
      let fg = 3/(tb - ta)/1e9
    else
      * a ring under about 1.2 GHz: again over 16 ns, three periods after 4 ns, down to about 0.25 GHz
      destroy all
      tran 1p 16n 0 3p
      let tend = time[length(time) - 1]
      if tend < 15.99n
        destroy all
        tran 1p 16n 0 2p
      end
      let fg = -1
      let ta = 0
      let tb = 0
      meas tran ta when v(p0)=$&vhalf rise=1 td=4n
      meas tran tb when v(p0)=$&vhalf rise=4 td=4n
      if tb > ta
        let fg = 3/(tb - ta)/1e9
      end
    end
    let idx = code*7 + (vi - 20)/5
    let fgrid[idx] = fg
    echo "f_b{$&code}_v0{$&vi} = $&fg"
    setplot const
    destroy all
    let vi = vi + 5
  end
  let code = code + 1
end

* summary
* A band's fine range is its span over the window divided by the step to the next band at 0.20 V.
* A point that could not be timed holds -1 (a ring stopped or under about 0.25 GHz). Then the range
* figures below are not printed, so that a reader of them fails, and points_missed says how many.
let missed = 0
let k = 0
while k < 56
  if fgrid[k] <= 0
    let missed = missed + 1
  end
  let k = k + 1
end
let fmin_ghz = fgrid[0]
let fmax_ghz = fgrid[55]
let overlap_pct = 1000
let fine_steps = 1000
let k = 0
while k < 7
  let span_lo = fgrid[7*k + 6] - fgrid[7*k]
  let span_hi = fgrid[7*k + 13] - fgrid[7*k + 7]
  let narrow = span_lo
  if span_hi < span_lo
    let narrow = span_hi
  end
  let share = 100*(fgrid[7*k + 6] - fgrid[7*k + 7])/narrow
  if share < overlap_pct
    let overlap_pct = share
  end
  let steps = span_lo/(fgrid[7*k + 7] - fgrid[7*k])
  if steps < fine_steps
    let fine_steps = steps
  end
  let k = k + 1
end

* 4.0 GHz point: the band whose crossing lies nearest mid-window
let lock_band = -1
let lock_vctrl = 0
let kvco_ghz_per_v = 0
let k = 0
while k < 8
  let j = 0
  while j < 6
    let f1 = fgrid[7*k + j]
    let f2 = fgrid[7*k + j + 1]
    if f1 <= 4.0
      if f2 > 4.0
        let vx = 0.20 + 0.05*j + 0.05*(4.0 - f1)/(f2 - f1)
        if abs(vx - 0.35) < abs(lock_vctrl - 0.35)
          let lock_band = k
          let lock_vctrl = vx
          let kvco_ghz_per_v = (f2 - f1)/0.05
        end
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

* rerun at the 4.0 GHz point for power, edge and start-up
let bit0 = vfull*(lock_band - 2*floor(lock_band/2))
let bit1 = vfull*(floor(lock_band/2) - 2*floor(lock_band/4))
let bit2 = vfull*floor(lock_band/4)
alter @vb0[pwl] = [ 0 0 200p $&bit0 ]
alter @vb1[pwl] = [ 0 0 200p $&bit1 ]
alter @vb2[pwl] = [ 0 0 200p $&bit2 ]
alter vvc dc = $&lock_vctrl
tran 1p 4n 0 3p
let tend = time[length(time) - 1]
if tend < 3.99n
  destroy all
  tran 1p 4n 0 2p
end
let ta = 0
let tb = 0
let iring = 0
let t20 = 0
let t80 = 0
let tstart = 0
meas tran ta when v(p0)=$&vhalf rise=1 td=1.5n
meas tran tb when v(p0)=$&vhalf rise=4 td=1.5n
meas tran iring avg i(vsup) from=$&ta to=$&tb
let lo20 = 0.2*vfull
let hi80 = 0.8*vfull
meas tran t20 when v(p0)=$&lo20 rise=1 td=2n
meas tran t80 when v(p0)=$&hi80 rise=1 td=$&t20
let split = abs(v(p0) - v(p4))
meas tran tstart when split=$&vhalf rise=1
let f_lock_ghz = 3/(tb - ta)/1e9
let power_mw = -iring*vfull*1e3
let slew_p0_ps = (t80 - t20)*1e12
let start_ns = tstart*1e9

if missed = 0
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_pct = $&overlap_pct"
  echo "fine_range_steps = $&fine_steps"
else
  echo "range figures not printed: $&missed points could not be timed"
end
echo "lock_band = $&lock_band"
echo "lock_vctrl = $&lock_vctrl"
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
echo "f_lock_ghz = $&f_lock_ghz"
echo "power_mw = $&power_mw"
echo "slew_p0_ps = $&slew_p0_ps"
echo "start_ns = $&start_ns"

* prescaled clock at vtop
* Each band's last 50 mV step is carried on to vtop, which mostly lies above the sweep. The top band is the
* highest whose ring stays at or below 8 GHz there, so ring / 8 stays within the logic's 1 GHz. A band
* that lost either point before the count ends sets the top band to -1, because it cannot be told then.
setplot const
let top_band_8ghz = -1
let counting = 1
let k = 0
while k < 8
  let f5 = fgrid[7*k + 5]
  let f6 = fgrid[7*k + 6]
  let f_top = f6 + (vtop_v - 0.50)*(f6 - f5)/0.05
  if f5 <= 0 | f6 <= 0
    let f_top = 0
    if counting > 0
      let top_band_8ghz = -1
      let counting = 0
    end
  end
  if counting > 0
    if f_top <= 8.0
      let top_band_8ghz = k
    else
      let counting = 0
    end
  end
  echo "f_vtop_b{$&k}_ghz = $&f_top"
  let k = k + 1
end
echo "vtop_v = $&vtop_v"
echo "top_band_8ghz = $&top_band_8ghz"
echo "points_missed = $&missed"
.endc
.end
