Divide-by-2 toggle frequency with the 6/8 counter as its load
.include analog/sl_div2.sp
.include analog/sl_div68.sp

.param tck=200p

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* spine-like clock with 20 ps edges
Vck cksrc 0 pulse(0 {vdd} 90p 20p 20p {tck/2-20p} {tck})
Rck cksrc ck 1k

* dividers, counter dividing by 8
Vns nsel 0 {vdd}
Vrst rst 0 0
xdiv2 vdd vss ck rst d2q d2qb sl_div2
xdiv68 vdd vss d2q nsel rst q sl_div68
Cd2q d2q vss {0.15f*wscale}

.ic v(xdiv2.c)={vdd} v(xdiv68.x1)=0 v(xdiv68.x2)={vdd} v(xdiv68.x3)={vdd} v(xdiv68.x4)={vdd}
.options klu rshunt=1e9

.control
save v(d2q) v(vdd)
set fmax = 0

* The 2:1 stage passes at a frequency when four successive periods of d2q are
* each twice the clock period.
foreach f 5 6 7 8 9 10 11 12
  let tc = 1 / ($f * 1e9)
  set tcv = "$&tc"
  alterparam tck=$tcv
  reset
  tran 1p 3n 0 5p
  let vh = v(vdd)[0] / 2
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let r5 = -1
  meas tran r1 when v(d2q)=$&vh rise=1 from=1n
  meas tran r2 when v(d2q)=$&vh rise=2 from=1n
  meas tran r3 when v(d2q)=$&vh rise=3 from=1n
  meas tran r4 when v(d2q)=$&vh rise=4 from=1n
  meas tran r5 when v(d2q)=$&vh rise=5 from=1n
  let tout = 2 * $tcv
  let tol = 0.05 * tout
  let ok = (r1 gt 0) and (r5 gt 0) and (abs(r2 - r1 - tout) lt tol) and (abs(r3 - r2 - tout) lt tol)
  let ok = ok and (abs(r4 - r3 - tout) lt tol) and (abs(r5 - r4 - tout) lt tol)
  if ok = 1
    if $fmax = $f - 1
      set fmax = $f
    end
    if $f = 5
      set fmax = 5
    end
  end
  if $f = 5
    let period = (r5 - r1) / 4 * 1e12
    echo "period_ps_5g = $&period"
    echo "ok_5g = $&ok"
  end
  destroy all
end

echo "fmax_ghz = $fmax"
.endc

.end
