PFD reset pulse, dead zone and hold
.include analog/sl_pfd.sp
.include analog/sl_cp.sp

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* hold from a logic gate, released for the seven lead cases and set again for the last cycle
Vholdn holdn 0 pwl(0 0 400p 0 420p {vdd} 7500p {vdd} 7520p 0)
Nhp hold holdn vdd vdd pmos_rvt l=20n nfin=2 $ logic output stage
Nhn hold holdn vss vss nmos_rvt l=20n nfin=2 $ logic output stage
Chold hold vss {0.15f*wscale}

* Reference edges come every nanosecond. The feedback edge of cycle k follows by the offset
* of case k: 0 ps, 5 ps, -5 ps, 20 ps, -20 ps, 100 ps, -100 ps, then 0 ps held.
Vref refsrc 0 pulse(0 {vdd} 1n 20p 20p 460p 1n)
Rref refsrc ref 1k
Vfb fbsrc 0 pwl(0 0
+ 1000p 0 1020p {vdd} 1480p {vdd} 1500p 0
+ 2005p 0 2025p {vdd} 2485p {vdd} 2505p 0
+ 2995p 0 3015p {vdd} 3475p {vdd} 3495p 0
+ 4020p 0 4040p {vdd} 4500p {vdd} 4520p 0
+ 4980p 0 5000p {vdd} 5460p {vdd} 5480p 0
+ 6100p 0 6120p {vdd} 6580p {vdd} 6600p 0
+ 6900p 0 6920p {vdd} 7380p {vdd} 7400p 0
+ 8000p 0 8020p {vdd} 8480p {vdd} 8500p 0
+ )
Rfb fbsrc fb 1k

* detector, loaded by the pump and the top level's wire loads as in sl_pll
xpfd vdd vss ref fb hold up upb dn dnb sl_pfd
xcp vdd vss up upb dn dnb nbias pbias icp5 icp4 icp3 icp2 icp1 icp0 vctrl sl_cp
Cw_up up vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}

* pump bias, code and output
* The bias is 5 uA into eight-fin diodes, the density that sl_bias gives, so the deck needs no bias
* cell. The code is held at 37 at every corner and supply, since it sets the stacks' current and leaves
* the switch drives alone.
Inb vdd nbias 5u
Nnb nbias nbias vss vss nmos_lvt l=40n nfin=8
Ipb pbias vss 5u
Npb pbias pbias vdd vdd pmos_lvt l=40n nfin=8
Vc5 icp5 0 {vdd}
Vc4 icp4 0 0
Vc3 icp3 0 0
Vc2 icp2 0 {vdd}
Vc1 icp1 0 0
Vc0 icp0 0 {vdd}
Vctrl vctrl 0 0.35

.options klu rshunt=1e9
.tran 1p 8.8n 0 1p

.control
run
let half = v(vdd)[0]/2

* widths and overlap, one window a case
let k = 0
foreach c z p5 m5 p20 m20 p100 m100
  let t0 = (k + 1)*1n - 200p
  let t1 = (k + 1)*1n + 700p
  meas tran tur_$c when v(up)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tuf_$c when v(up)=$&half fall=1 from=$&t0 to=$&t1
  meas tran tdr_$c when v(dn)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tdf_$c when v(dn)=$&half fall=1 from=$&t0 to=$&t1
  let upw = (tuf_$c - tur_$c)*1e12
  let dnw = (tdf_$c - tdr_$c)*1e12
  let diff = upw - dnw
  let first = tuf_$c
  if tdf_$c < tuf_$c
    let first = tdf_$c
  end
  let last = tur_$c
  if tdr_$c > tur_$c
    let last = tdr_$c
  end
  let overlap = (first - last)*1e12
  echo "up_ps_$c = $&upw"
  echo "dn_ps_$c = $&dnw"
  echo "updn_ps_$c = $&diff"
  echo "overlap_ps_$c = $&overlap"
  if k = 0
    echo "reset_ps = $&overlap"
  end
  let k = k + 1
end

* held cycle
meas tran hold_up max v(up) from=7.6n to=8.8n
meas tran hold_dn max v(dn) from=7.6n to=8.8n
let hu = hold_up*1e3
let hd = hold_dn*1e3
echo "hold_up_max_mv = $&hu"
echo "hold_dn_max_mv = $&hd"
.endc
.end
