Ring start from common-mode states, each band at both window edges
.include analog/sl_vco.sp
.include analog/sl_bias.sp

* start state
* Pair levels as fractions of vdd: (p0 p4) and (p2 p6) at lev0, (p1 p5) and (p3 p7) at lev1. The
* second node of each pair starts 5 mV lower so that the split has a sign to grow from.
.param lev0=1 lev1=0
.ic v(p0)={lev0*vdd} v(p4)={lev0*vdd-0.005} v(p2)={lev0*vdd} v(p6)={lev0*vdd-0.005}
+ v(p1)={lev1*vdd} v(p5)={lev1*vdd-0.005} v(p3)={lev1*vdd} v(p7)={lev1*vdd-0.005}

* supplies, steady
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* band-leg bias, low-pass in place
xbias vdd 0 vdd 0 nbias pbias nband pband vlo vhi vtop sl_bias

* control inputs
vvc vcs 0 0.2
rvc vcs vctrl 1k
vb0 b0s 0 0
rb0 b0s band0 1k
vb1 b1s 0 0
rb1 b1s band1 1k
vb2 b2s 0 0
rb2 b2s band2 1k

xvco vdd 0 vctrl band2 band1 band0 nband pband p0 p1 p2 p3 p4 p5 p6 p7 sl_vco

* next stages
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

.save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)

.control
op
let vbias = v(vdd)
setplot const
let vfull = op1.vbias
let vhalf = vfull/2
let escape_ns = vector(32)*0
let ring_ghz = vector(32)*0
let in_order = vector(32)*0
let spacing_ps = vector(32)*0

* start states: alternating pair levels (the latch), then every node at mid-rail
let state = 0
while state < 2
  if state = 0
    alterparam lev0 = 1
    alterparam lev1 = 0
  else
    alterparam lev0 = 0.5
    alterparam lev1 = 0.5
  end
  reset
  let code = 0
  while code < 8
    let bit0 = vfull*(code - 2*floor(code/2))
    let bit1 = vfull*(floor(code/2) - 2*floor(code/4))
    let bit2 = vfull*floor(code/4)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    let vi = 20
    while vi < 51
      let vc = vi/100
      alter vvc dc = $&vc
      * A case that does not oscillate in order, as when ngspice stops with "Timestep too small" at ff,
      * is run once more at a 2 ps step.
      set tries = 0
      set again = 1
      while $again > 0
        if $tries = 0
          tran 1p 3.5n 0 3p
        else
          tran 1p 3.5n 0 2p
        end

        * escape from the forced state, then one period of p0 and the other seven rising edges
        let tesc = 3.5e-9
        let t0 = 0
        let t1 = 0
        let t2 = 0
        let t3 = 0
        let t4 = 0
        let t5 = 0
        let t6 = 0
        let t7 = 0
        let tp = 0
        let split = abs(v(p0) - v(p4))
        meas tran tesc when split=$&vhalf rise=1
        meas tran t0 when v(p0)=$&vhalf rise=1 td=1n
        meas tran tp when v(p0)=$&vhalf rise=2 td=1n
        meas tran t1 when v(p1)=$&vhalf rise=1 td=$&t0
        meas tran t2 when v(p2)=$&vhalf rise=1 td=$&t0
        meas tran t3 when v(p3)=$&vhalf rise=1 td=$&t0
        meas tran t4 when v(p4)=$&vhalf rise=1 td=$&t0
        meas tran t5 when v(p5)=$&vhalf rise=1 td=$&t0
        meas tran t6 when v(p6)=$&vhalf rise=1 td=$&t0
        meas tran t7 when v(p7)=$&vhalf rise=1 td=$&t0

        * phase order: the k-th phase rises k eighths of a period after p0
        let period = tp - t0
        let edges = vector(8)
        let edges[1] = t1 - t0
        let edges[2] = t2 - t0
        let edges[3] = t3 - t0
        let edges[4] = t4 - t0
        let edges[5] = t5 - t0
        let edges[6] = t6 - t0
        let edges[7] = t7 - t0
        let ordered = 1
        let spacing = 0
        if t0 = 0
          let ordered = 0
        end
        if period <= 0
          let ordered = 0
        end
        let k = 1
        while k < 8
          if edges[k] <= edges[k - 1]
            let ordered = 0
          end
          if edges[k] >= period
            let ordered = 0
          end
          let miss = abs(edges[k] - k*period/8)
          if miss > spacing
            let spacing = miss
          end
          let k = k + 1
        end
        let fring = 0
        if period > 0
          let fring = 1/period/1e9
        end

        set again = 0
        if ordered = 0
          if $tries = 0
            set again = 1
          end
        end
        set tries = 1
      end

      let idx = 16*state + 2*code + (vi - 20)/30
      let escape_ns[idx] = tesc*1e9
      let ring_ghz[idx] = fring
      let in_order[idx] = ordered
      let spacing_ps[idx] = spacing*1e12
      let esc = tesc*1e9
      echo "latch_s{$&state}_b{$&code}_v0{$&vi}_escape_ns = $&esc"
      echo "latch_s{$&state}_b{$&code}_v0{$&vi}_f_ghz = $&fring"
      echo "latch_s{$&state}_b{$&code}_v0{$&vi}_ordered = $&ordered"
      setplot const
      destroy all
      let vi = vi + 30
    end
    let code = code + 1
  end
  let state = state + 1
end

* summary
let cases = length(in_order)
let good = mean(in_order)*cases
let escape_worst_ns = vecmax(escape_ns)
let spacing_worst_ps = vecmax(spacing_ps)
let f_slowest_ghz = vecmin(ring_ghz)
echo "cases = $&cases"
echo "cases_oscillating_in_order = $&good"
echo "escape_worst_ns = $&escape_worst_ns"
echo "phase_spacing_worst_ps = $&spacing_worst_ps"
echo "f_slowest_ghz = $&f_slowest_ghz"
.endc
.end
