Bang-bang sampler resolution and clock-to-output delay
.include analog/sl_refbuf.sp
.include analog/sl_retime.sp
.include analog/sl_bbs.sp

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* The spine end runs at 4 GHz. Every 2 ns a reference edge is placed against one of its rising
* edges, with the data edge leading (20, 16, 14, 12, 10, 8, 7, 6 ps) and lagging (20, 10, 5, 3, 2,
* 1, 0.5, 0.2 ps) in turn, so a sampler that resolves flips its output at every sample.
Vfb fbsrc 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
Rfb fbsrc fbpin 1k
Cfbpin fbpin vss {0.15f*wscale}
Vref refsrc 0 pwl(0 0
+ 2020p 0 2040p {vdd} 3020p {vdd} 3040p 0
+ 3980p 0 4000p {vdd} 4980p {vdd} 5000p 0
+ 6016p 0 6036p {vdd} 7016p {vdd} 7036p 0
+ 7990p 0 8010p {vdd} 8990p {vdd} 9010p 0
+ 10014p 0 10034p {vdd} 11014p {vdd} 11034p 0
+ 11995p 0 12015p {vdd} 12995p {vdd} 13015p 0
+ 14012p 0 14032p {vdd} 15012p {vdd} 15032p 0
+ 15997p 0 16017p {vdd} 16997p {vdd} 17017p 0
+ 18010p 0 18030p {vdd} 19010p {vdd} 19030p 0
+ 19998p 0 20018p {vdd} 20998p {vdd} 21018p 0
+ 22008p 0 22028p {vdd} 23008p {vdd} 23028p 0
+ 23999p 0 24019p {vdd} 24999p {vdd} 25019p 0
+ 26007p 0 26027p {vdd} 27007p {vdd} 27027p 0
+ 27999.5p 0 28019.5p {vdd} 28999.5p {vdd} 29019.5p 0
+ 30006p 0 30026p {vdd} 31006p {vdd} 31026p 0
+ 31999.8p 0 32019.8p {vdd} 32999.8p {vdd} 33019.8p 0)
Rref refsrc refpin 1k
Crefpin refpin vss {0.15f*wscale}

* REFBUF with the replica and the logic clock buffer as its loads
xrefbuf vdd vss refpin refb sl_refbuf
xreplica vdd vss refb vdd vdd ref_r sl_retime
Nrlp rl refb vdd vdd pmos_rvt l=20n nfin=2 $ logic clock buffer input
Nrln rl refb vss vss nmos_rvt l=20n nfin=2 $ logic clock buffer input
Crefb refb vss {0.15f*wscale}
Crl rl vss {0.15f*wscale}
Cref_r ref_r vss {0.15f*wscale}

* FBBUF with the retimer and the matching buffer input as its loads
xfbbuf vdd vss fbpin fbb sl_refbuf
xretimer vdd vss fbb vdd vdd fb_r sl_retime
Nflp fl fbb vdd vdd pmos_rvt l=20n nfin=2 $ matches the logic clock buffer input
Nfln fl fbb vss vss nmos_rvt l=20n nfin=2 $ matches the logic clock buffer input
Cfbb fbb vss {0.15f*wscale}
Cfl fl vss {0.15f*wscale}
Cfb_r fb_r vss {0.15f*wscale}

* sampler, loaded by the synchroniser's input
xbbs vdd vss refb fbb q sl_bbs
xsync vss vdd q qsync INVx1_ASAP7_75t_R
Cqsync qsync vss {0.15f*wscale}

.options klu rshunt=1e9
.tran 1p 34n 0 1p

.control
run
let vh = v(vdd)[0] / 2
set minlead = -1
set minlag = -1
set leadok = 1
set lagok = 1

* Sample k: the pin offset is measured at the sampler, positive when d leads.
* The output must sit on the right rail 1.2 ns after the clock edge.
let k = 1
while k le 16
  meas tran tck when v(refb)=$&vh rise=$&k
  let from = tck - 125p
  let to = tck + 125p
  meas tran tfb when v(fbb)=$&vh rise=1 from=$&from to=$&to
  let off = (tck - tfb) * 1e12
  let tchk = tck + 1.2n
  meas tran qv find v(q) at=$&tchk
  let aoff = abs(off)
  if off gt 0
    let ok = qv gt 0.8 * v(vdd)[0]
    if ok = 0
      set leadok = 0
    end
    if $leadok = 1
      set minlead = "$&aoff"
    end
  else
    let ok = qv lt 0.2 * v(vdd)[0]
    if ok = 0
      set lagok = 0
    end
    if $lagok = 1
      set minlag = "$&aoff"
    end
  end
  echo "sample $&k offset $&off ps output $&qv"
  if k = 1
    meas tran tqr when v(q)=$&vh rise=1 from=$&tck
    let dr = (tqr - tck) * 1e12
    echo "bbs_ck_q_rise_ps = $&dr"
  end
  if k = 2
    meas tran tqf when v(q)=$&vh fall=1 from=$&tck
    let df = (tqf - tck) * 1e12
    echo "bbs_ck_q_fall_ps = $&df"
  end
  let k = k + 1
end
echo "bbs_min_lead_ps = $minlead"
echo "bbs_min_lag_ps = $minlag"
.endc

.end
