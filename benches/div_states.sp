Feedback divider start states, select changes, reset release and delays
.include analog/sl_div2.sp
.include analog/sl_div68.sp

* Run settings, changed between runs by the control block
.param tck=250p
.param nsa=1 nsb=1 ttog=1u
.param rsthi=0 trel=1u
.param s1=0 s2=1 s3=1 s4=1

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* clock with 20 ps edges, rising crossings at 100 ps + k tck
Vck cksrc 0 pulse(0 {vdd} 90p 20p 20p {tck/2-20p} {tck})
Rck cksrc ck 1k
Rckl cksrc ckl 1k

* select and reset
Vns nssrc 0 pwl(0 {nsa*vdd} {ttog} {nsa*vdd} {ttog+20p} {nsb*vdd})
Rns nssrc nsel 1k
Vrst rstsrc 0 pwl(0 {rsthi*vdd} {trel} {rsthi*vdd} {trel+20p} 0)
Rrst rstsrc rst 1k

* dividers
xdiv2 vdd vss ck rst d2q d2qb sl_div2
xdiv68 vdd vss d2q nsel rst q sl_div68
Cd2q d2q vss {0.15f*wscale}

* retiming flop data pin as the load
xload vss vdd ckl q vdd vdd qn DFFASRHQNx1_ASAP7_75t_R
Cqn qn vss {0.15f*wscale}

* start state of the counter's storage nodes, the 2:1 stage held with q low
.ic v(xdiv2.c)={vdd} v(xdiv68.x1)={s1*vdd} v(xdiv68.x2)={s2*vdd}
+ v(xdiv68.x3)={s3*vdd} v(xdiv68.x4)={s4*vdd}

* The cold corner's operating point needs a shunt on every node (1 GOhm, under a
* nanoampere each). The step cap is the whole-loop deck's 5 ps.
.options klu rshunt=1e9

.control
save v(ck) v(d2q) v(q) v(vdd)
set nbad = 0
set nruns = 0

* Every start state of x1..x4 for both selects, held (kind 0) or with the
* select flipped 40 ps before the first counter clock (kind 1). The clock
* follows the select that applies after the flip, so the output period is
* 4 ns in every case.
foreach kind 0 1
foreach n 1 0
foreach b1 0 1
foreach b2 0 1
foreach b3 0 1
foreach b4 0 1
  alterparam s1=$b1
  alterparam s2=$b2
  alterparam s3=$b3
  alterparam s4=$b4
  alterparam nsa=$n
  alterparam rsthi=0
  if $kind = 0
    alterparam nsb=$n
    alterparam ttog=1u
    set newsel = $n
    set tsetv = 4n
    set tstop = 12.1n
  else
    let flip = 1 - $n
    set newsel = "$&flip"
    alterparam nsb=$newsel
    alterparam ttog=60p
    set tsetv = 4.06n
    set tstop = 12.16n
  end
  if $newsel = 1
    alterparam tck=250p
  else
    alterparam tck=333.333p
  end
  reset
  tran 1p $tstop 0 5p
  let tout = 4n
  let tol = 50p
  let vh = v(vdd)[0] / 2
  let c1 = -1
  let c2 = -1
  let c3 = -1
  let c4 = -1
  meas tran c1 when v(q)=$&vh cross=1 from=$tsetv
  meas tran c2 when v(q)=$&vh cross=2 from=$tsetv
  meas tran c3 when v(q)=$&vh cross=3 from=$tsetv
  meas tran c4 when v(q)=$&vh cross=4 from=$tsetv
  let half = tout / 2
  let ok = (c1 gt 0) and (c1 - $tsetv lt half + tol) and (abs(c2 - c1 - half) lt tol)
  let ok = ok and (abs(c3 - c2 - half) lt tol) and (abs(c4 - c3 - half) lt tol) and (c4 gt 0)
  let runs = $nruns + 1
  set nruns = "$&runs"
  if ok = 0
    let bad = $nbad + 1
    set nbad = "$&bad"
    echo "fail: kind $kind nsel $n start $b1$b2$b3$b4"
  end
  destroy all
end
end
end
end
end
end

* Reset held over running clocks from a state outside both cycles, then
* released in the middle of a clock high phase. The first output edges after
* the release give the period, the duty and the delays from the clock.
foreach n 1 0
  alterparam s1=1
  alterparam s2=1
  alterparam s3=0
  alterparam s4=0
  alterparam nsa=$n
  alterparam nsb=$n
  alterparam ttog=1u
  alterparam rsthi=1
  if $n = 1
    set tcv = 250p
    set trelv = 1.6525n
  else
    set tcv = 333.333p
    set trelv = 2.1733n
  end
  alterparam tck=$tcv
  alterparam trel=$trelv
  reset
  tran 1p 14.3n 0 5p
  let tout = 4n
  let tol = 50p
  let tc = $tcv
  let trel = $trelv
  let vh = v(vdd)[0] / 2
  let lo = -1
  let hi = -1
  meas tran lo min v(q) from=0.5n to=$&trel
  meas tran hi max v(q) from=0.5n to=$&trel
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let c1 = -1
  let c2 = -1
  let c3 = -1
  let c4 = -1
  meas tran c1 when v(q)=$&vh cross=1 from=$&trel
  meas tran c2 when v(q)=$&vh cross=2 from=$&trel
  meas tran c3 when v(q)=$&vh cross=3 from=$&trel
  meas tran c4 when v(q)=$&vh cross=4 from=$&trel
  meas tran r1 when v(q)=$&vh rise=1 from=$&trel
  meas tran r2 when v(q)=$&vh rise=2 from=$&trel
  meas tran f1 when v(q)=$&vh fall=1 from=$&r1

  * Delay from the clock edge that starts an output edge: the counter's clock
  * edge before it, then the divider clock edge before that.
  let tc2 = 2 * tc
  let from1 = r1 - tc2
  let from2 = f1 - tc2
  let kr = -1
  let kf = -1
  let jr = -1
  let jf = -1
  meas tran kr when v(d2q)=$&vh rise=last from=$&from1 to=$&r1
  meas tran kf when v(d2q)=$&vh rise=last from=$&from2 to=$&f1
  let from3 = kr - tc
  let from4 = kf - tc
  meas tran jr when v(ck)=$&vh rise=last from=$&from3 to=$&kr
  meas tran jf when v(ck)=$&vh rise=last from=$&from4 to=$&kf
  let half = tout / 2
  let held = (lo gt 0.9 * v(vdd)[0]) and (hi lt 1.1 * v(vdd)[0])
  let ok = held and (c1 gt 0) and (c1 - trel lt half + tol) and (abs(c2 - c1 - half) lt tol)
  let ok = ok and (abs(c3 - c2 - half) lt tol) and (abs(c4 - c3 - half) lt tol) and (c4 gt 0)
  let runs = $nruns + 1
  set nruns = "$&runs"
  if ok = 0
    let bad = $nbad + 1
    set nbad = "$&bad"
    echo "fail: reset release, nsel $n"
  end
  let period = (r2 - r1) * 1e9
  let duty = (f1 - r1) / (r2 - r1) * 100
  let dr = (r1 - jr) * 1e12
  let df = (f1 - jf) * 1e12
  let d2 = (kr - jr) * 1e12
  if $n = 1
    echo "period_ns_n16 = $&period"
    echo "duty_pct_n16 = $&duty"
    echo "tck_q_rise_ps = $&dr"
    echo "tck_q_fall_ps = $&df"
    echo "div2_ck_q_ps = $&d2"
  else
    echo "period_ns_n12 = $&period"
    echo "duty_pct_n12 = $&duty"
    echo "tck_q_rise_ps_n12 = $&dr"
    echo "tck_q_fall_ps_n12 = $&df"
  end
  destroy all
end

echo "state_runs = $nruns"
echo "bad_states = $nbad"
.endc

.end
