Bang-bang sampler resolution and clock-to-output delay
.include analog/sl_refbuf.sp
.include analog/sl_retime.sp
.include analog/sl_bbs.sp

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* The spine end runs at 4 GHz. Every 1 ns a reference edge is placed against one of its rising
* edges. The error is swept up from a clear lag (-20 ps) to +5 ps, in 0.5 ps steps from -3 to +3 ps,
* and then down from a clear lead. A step up thus meets a held lag and a step down a held lead. These
* are the two cases in which a sampler that leans toward the bit it holds turns late.
Vfb fbsrc 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
Rfb fbsrc fbpin 1k
Cfbpin fbpin vss {0.15f*wscale}
Vref refsrc 0 pwl(0 0
+ 1980p 0 2000p {vdd} 2480p {vdd} 2500p 0
+ 2995p 0 3015p {vdd} 3495p {vdd} 3515p 0
+ 3997p 0 4017p {vdd} 4497p {vdd} 4517p 0
+ 4997.5p 0 5017.5p {vdd} 5497.5p {vdd} 5517.5p 0
+ 5998p 0 6018p {vdd} 6498p {vdd} 6518p 0
+ 6998.5p 0 7018.5p {vdd} 7498.5p {vdd} 7518.5p 0
+ 7999p 0 8019p {vdd} 8499p {vdd} 8519p 0
+ 8999.5p 0 9019.5p {vdd} 9499.5p {vdd} 9519.5p 0
+ 10000p 0 10020p {vdd} 10500p {vdd} 10520p 0
+ 11000.5p 0 11020.5p {vdd} 11500.5p {vdd} 11520.5p 0
+ 12001p 0 12021p {vdd} 12501p {vdd} 12521p 0
+ 13001.5p 0 13021.5p {vdd} 13501.5p {vdd} 13521.5p 0
+ 14002p 0 14022p {vdd} 14502p {vdd} 14522p 0
+ 15002.5p 0 15022.5p {vdd} 15502.5p {vdd} 15522.5p 0
+ 16003p 0 16023p {vdd} 16503p {vdd} 16523p 0
+ 17005p 0 17025p {vdd} 17505p {vdd} 17525p 0
+ 17980p 0 18000p {vdd} 18480p {vdd} 18500p 0
+ 19020p 0 19040p {vdd} 19520p {vdd} 19540p 0
+ 20005p 0 20025p {vdd} 20505p {vdd} 20525p 0
+ 21003p 0 21023p {vdd} 21503p {vdd} 21523p 0
+ 22002.5p 0 22022.5p {vdd} 22502.5p {vdd} 22522.5p 0
+ 23002p 0 23022p {vdd} 23502p {vdd} 23522p 0
+ 24001.5p 0 24021.5p {vdd} 24501.5p {vdd} 24521.5p 0
+ 25001p 0 25021p {vdd} 25501p {vdd} 25521p 0
+ 26000.5p 0 26020.5p {vdd} 26500.5p {vdd} 26520.5p 0
+ 27000p 0 27020p {vdd} 27500p {vdd} 27520p 0
+ 27999.5p 0 28019.5p {vdd} 28499.5p {vdd} 28519.5p 0
+ 28999p 0 29019p {vdd} 29499p {vdd} 29519p 0
+ 29998.5p 0 30018.5p {vdd} 30498.5p {vdd} 30518.5p 0
+ 30998p 0 31018p {vdd} 31498p {vdd} 31518p 0
+ 31997.5p 0 32017.5p {vdd} 32497.5p {vdd} 32517.5p 0
+ 32997p 0 33017p {vdd} 33497p {vdd} 33517p 0
+ 33995p 0 34015p {vdd} 34495p {vdd} 34515p 0)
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

.options klu rshunt=1e9 method=trap

.control
* The whole sweep runs at each of the loop deck's largest steps, 4 ps (tt and ss) and 2 ps (ff).
* Figure names carry the step (bbs_4p_up_ps). ngspice would read $step_up_ps as one variable, so
* echo -n joins the two halves of each name.
foreach step 4p 2p
  tran 1p 35n 0 $step
  let vh = v(vdd)[0] / 2
  let up = 1e3
  let down = 1e3
  let unresolved = 0
  let misread = 0
  let prev = 0

  * Sample k: the pin offset is measured at the sampler, positive when d leads, and the output is
  * read 0.6 ns after the clock edge. Samples 2 to 16 sweep up from a lag, 19 to 33 down from a lead.
  * A sweep's threshold is the mid-point between the last sample read as before and the first read
  * as after. Misread counts a clear lag (1, 17) or lead (18) read the other way, and any sample read
  * as before after its sweep has turned. Samples 17 and 18 give the clock-to-output delays.
  let k = 1
  while k le 33
    meas tran tck when v(refb)=$&vh rise=$&k
    let from = tck - 125p
    let to = tck + 125p
    meas tran tfb when v(fbb)=$&vh rise=1 from=$&from to=$&to
    let off = (tck - tfb) * 1e12
    let tchk = tck + 0.6n
    meas tran qv find v(q) at=$&tchk
    let lead = qv gt 0.8 * v(vdd)[0]
    let lag = qv lt 0.2 * v(vdd)[0]
    if lead = 0 and lag = 0
      let unresolved = unresolved + 1
    end
    if (k = 1 or k = 17) and lead
      let misread = misread + 1
    end
    if k = 18 and lag
      let misread = misread + 1
    end
    if k ge 2 and k le 16 and lag and up lt 999
      let misread = misread + 1
    end
    if k ge 19 and lead and down lt 999
      let misread = misread + 1
    end
    if k ge 2 and k le 16 and lead and up gt 999
      let up = (off + prev) / 2
    end
    if k ge 19 and lag and down gt 999
      let down = (off + prev) / 2
    end
    echo "step $step sample $&k offset $&off ps output $&qv"
    if k = 17
      meas tran tqf when v(q)=$&vh fall=1 from=$&tck
      let df = (tqf - tck) * 1e12
      echo -n "bbs_$step"
      echo "_ck_q_fall_ps = $&df"
    end
    if k = 18
      meas tran tqr when v(q)=$&vh rise=1 from=$&tck
      let dr = (tqr - tck) * 1e12
      echo -n "bbs_$step"
      echo "_ck_q_rise_ps = $&dr"
    end
    let prev = off
    let k = k + 1
  end

  * thresholds of both sweeps, their mid-point and the band between them
  let centre = (up + down) / 2
  let band = up - down
  echo -n "bbs_$step"
  echo "_up_ps = $&up"
  echo -n "bbs_$step"
  echo "_down_ps = $&down"
  echo -n "bbs_$step"
  echo "_centre_ps = $&centre"
  echo -n "bbs_$step"
  echo "_hysteresis_ps = $&band"
  echo -n "bbs_$step"
  echo "_unresolved = $&unresolved"
  echo -n "bbs_$step"
  echo "_misread = $&misread"
end
.endc

.end
