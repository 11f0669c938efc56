Monitor prescaler at the ring's top frequency, frequency sweep and input load
.include analog/sl_presc.sp

.param tck=166.667p

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* Ring-like clock with 35 ps edges behind a stage's output resistance. A second,
* identical source drives the reference inverter for the input load comparison.
Vck cksrc 0 pulse(0 {vdd} 50p 35p 35p {tck/2-35p} {tck})
Rck cksrc ck 1k
Vref refsrc 0 pulse(0 {vdd} 50p 35p 35p {tck/2-35p} {tck})
Rref refsrc refin 1k

* prescaler, loaded by a logic input
xpresc vdd vss ck q sl_presc
xload vss vdd q qload INVx1_ASAP7_75t_R
Cqload qload vss {0.15f*wscale}

* reference inverter of two fins each side
Nrp refout refin vdd vdd pmos_lvt l=20n nfin=2 $ reference load only
Nrn refout refin vss vss nmos_lvt l=20n nfin=2 $ reference load only
Crefout refout vss {0.15f*wscale}

* Start state of the three stages. Every dynamic node is set, because a floating one
* leaves the operating point without a solution at the cold corner.
.ic v(xpresc.a1)={vdd} v(xpresc.b1)={vdd} v(xpresc.c1)=0
+ v(xpresc.a2)=0 v(xpresc.b2)={vdd} v(xpresc.c2)=0
+ v(xpresc.a3)=0 v(xpresc.b3)={vdd} v(xpresc.c3)=0

.control
save v(ck) v(q) v(vdd) i(vck) i(vref)
set fmax = 0

foreach f 6 7 8 9 10 11 12
  let tc = 1 / ($f * 1e9)
  set tcv = "$&tc"
  alterparam tck=$tcv
  reset
  tran 1p 7n 0 5p
  let vh = v(vdd)[0] / 2

  * The top frequency follows the corner: 8 GHz at the fast corner, recognised by
  * its supply, and 6 GHz at the others.
  if $f = 6
    let top = 6
    if v(vdd)[0] gt 0.72
      let top = 8
    end
    set topv = "$&top"
  end
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  meas tran r1 when v(q)=$&vh rise=1 from=2n
  meas tran r2 when v(q)=$&vh rise=2 from=2n
  meas tran r3 when v(q)=$&vh rise=3 from=2n
  meas tran r4 when v(q)=$&vh rise=4 from=2n
  let tout = 8 * $tcv
  let tol = 0.05 * tout
  let ok = (r1 gt 0) and (r4 gt 0) and (abs(r2 - r1 - tout) lt tol)
  let ok = ok and (abs(r3 - r2 - tout) lt tol) and (abs(r4 - r3 - tout) lt tol)
  if ok = 1
    if $fmax = $f - 1
      set fmax = $f
    end
    if $f = 6
      set fmax = 6
    end
  end
  if $f = $topv
    let period = (r4 - r1) / 3 * 1e9
    echo "top_ghz = $topv"
    echo "period_ns = $&period"
    echo "top_ok = $&ok"

    * input load from the charge of one rising edge, against the reference inverter
    let t1 = 50p + 2 * $tcv - 5p
    let t2 = t1 + 0.5 * $tcv
    meas tran qck integ i(vck) from=$&t1 to=$&t2
    meas tran qref integ i(vref) from=$&t1 to=$&t2
    let cin = -qck / v(vdd)[0] * 1e15
    let cref = -qref / v(vdd)[0] * 1e15
    echo "cin_ff = $&cin"
    echo "cin_ref_ff = $&cref"
  end
  destroy all
end

echo "fmax_ghz = $fmax"
.endc

.end
