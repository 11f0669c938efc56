REFBUF and replica against FBBUF and retimer
.include analog/sl_refbuf.sp
.include analog/sl_retime.sp
.include analog/sl_bbs.sp
.include analog/sl_pfd.sp

* supplies
Vsup vdd 0 {vdd}
Vss vss 0 0

* The reference pin sees a 250 MHz edge of 20 ps through 100 ohm, as in the loop. FBBUF sees the far
* end of a spine trunk, its last two segments copied from sl_spine and driven at 4 GHz. Both edges
* cross mid-supply near 1 ns and 5 ns, and the second meeting is measured.
Vref refsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref refsrc refpin 100
Cref refpin vss 0.5f
Vfb fbsrc 0 pulse(0 {vdd} 190p 20p 20p 105p 250p)
Rfb fbsrc s2 1k
Cs2 s2 vss {0.15f*wscale}

* last two spine segments
Na3p s3 s2 vdd vdd pmos_rvt l=20n nfin=8 $ segment input, as in sl_spine
Na3n s3 s2 vss vss nmos_rvt l=20n nfin=8 $ segment input, as in sl_spine
Nb3p t3 s3 vdd vdd pmos_rvt l=20n nfin=32 $ segment driver, as in sl_spine
Nb3n t3 s3 vss vss nmos_rvt l=20n nfin=32 $ segment driver, as in sl_spine
Nl3p lane3 t3 vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl3n lane3 t3 vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Na4p s4 t3 vdd vdd pmos_rvt l=20n nfin=8 $ segment input, as in sl_spine
Na4n s4 t3 vss vss nmos_rvt l=20n nfin=8 $ segment input, as in sl_spine
Nb4p fbpin s4 vdd vdd pmos_rvt l=20n nfin=32 $ segment driver, as in sl_spine
Nb4n fbpin s4 vss vss nmos_rvt l=20n nfin=32 $ segment driver, as in sl_spine
Nl4p lane4 fbpin vdd vdd pmos_rvt l=20n nfin=4 $ lane clock buffer input
Nl4n lane4 fbpin vss vss nmos_rvt l=20n nfin=4 $ lane clock buffer input
Cs3 s3 vss {0.15f*wscale}
Cw3 t3 vss {4f*wscale}
Cl3 lane3 vss {0.15f*wscale}
Cn3 lane3 vss {1.7f*cscale}
Cs4 s4 vss {0.15f*wscale}
Cw4 fbpin vss {4f*wscale}
Cl4 lane4 vss {0.15f*wscale}
Cn4 lane4 vss {1.7f*cscale}

* Divider output, rising half a clock period before the measured edge. The replica's reset is
* released 2 ns before it.
Vdiv divsrc 0 pulse(0 {vdd} 875p 20p 20p 1.98n 4n)
Rdiv divsrc div 1k
Cdiv div vss {0.15f*wscale}
Vrn rnsrc 0 pwl(0 {vdd} 2.5n {vdd} 2.52n 0 3n 0 3.02n {vdd})
Rrn rnsrc rn 1k
Crn rn vss {0.15f*wscale}

* reference side
xrefbuf vdd vss refpin refb sl_refbuf
xreplica vdd vss refb vdd rn ref_r sl_retime
Nrsp rs1 ref_r vdd vdd pmos_rvt l=40n nfin=1 $ first stage of the replica's self-reset in sl_pll
Nrsn rs1 ref_r vss vss nmos_rvt l=40n nfin=1 $ first stage of the replica's self-reset in sl_pll
Crs1 rs1 vss {0.15f*wscale}
xreflogic vss vdd refb reflogic BUFx2_ASAP7_75t_R

* feedback side
xfbbuf vdd vss fbpin fbb sl_refbuf
xretimer vdd vss fbb div vdd fb_r sl_retime
xfblogic vss vdd fbb fblogic BUFx2_ASAP7_75t_R

* sampler between them, and the detector as the load of both flops
xbbs vdd vss refb fbb bbs_q sl_bbs
xpfd vdd vss ref_r fb_r vss up upb dn dnb sl_pfd

.options klu rshunt=1e9
.tran 1p 5.6n 0 1p

.control
run
let half = v(vdd)[0]/2
meas tran t_refpin when v(refpin)=$&half rise=1 td=4.5n
meas tran t_fbpin when v(fbpin)=$&half rise=1 td=4.9n
meas tran t_refb when v(refb)=$&half rise=1 td=4.5n
meas tran t_fbb when v(fbb)=$&half rise=1 td=4.9n
meas tran t_ref_r when v(ref_r)=$&half rise=1 td=4.5n
meas tran t_fb_r when v(fb_r)=$&half rise=1 td=4.9n

* edges of both buffers, 20 to 80 %
let lo = v(vdd)[0]*0.2
let hi = v(vdd)[0]*0.8
meas tran rb_lo when v(refb)=$&lo rise=1 td=4.5n
meas tran rb_hi when v(refb)=$&hi rise=1 td=4.5n
meas tran fb_lo when v(fbb)=$&lo rise=1 td=4.9n
meas tran fb_hi when v(fbb)=$&hi rise=1 td=4.9n
meas tran rp_lo when v(refpin)=$&lo rise=1 td=4.5n
meas tran rp_hi when v(refpin)=$&hi rise=1 td=4.5n
meas tran fp_lo when v(fbpin)=$&lo rise=1 td=4.9n
meas tran fp_hi when v(fbpin)=$&hi rise=1 td=4.9n
meas tran rbf_lo when v(refb)=$&lo fall=1 td=2.5n
meas tran rbf_hi when v(refb)=$&hi fall=1 td=2.5n

let refbuf = (t_refb - t_refpin)*1e12
let fbbuf = (t_fbb - t_fbpin)*1e12
let buf_diff = fbbuf - refbuf
let replica = (t_ref_r - t_refpin)*1e12
let retimer = (t_fb_r - t_fbpin)*1e12
let diff = retimer - replica
let flop_diff = diff - buf_diff
let rp_rise = (rp_hi - rp_lo)*1e12
let fp_rise = (fp_hi - fp_lo)*1e12
let rb_rise = (rb_hi - rb_lo)*1e12
let fb_rise = (fb_hi - fb_lo)*1e12
let rb_fall = (rbf_lo - rbf_hi)*1e12
echo "refbuf_ps = $&refbuf"
echo "fbbuf_ps = $&fbbuf"
echo "refbuf_diff_ps = $&buf_diff"
echo "refbuf_rise_ps = $&rb_rise"
echo "refbuf_fall_ps = $&rb_fall"
echo "fbbuf_rise_ps = $&fb_rise"
echo "replica_ps = $&replica"
echo "retimer_ps = $&retimer"
echo "retime_diff_ps = $&diff"
echo "flop_diff_ps = $&flop_diff"
echo "refpin_rise_ps = $&rp_rise"
echo "fbpin_rise_ps = $&fp_rise"
.endc
.end
