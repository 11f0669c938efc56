Preset of the loop filter to vlo, vhi and vtop from a supply ramp
.include analog/sl_bias.sp
.include analog/sl_lpf.sp
.include analog/sl_cp.sp

* supplies ramp over 1 us; bias, filters and pumps on separate sources
vsb vddb 0 pwl(0 0 1u {vdd})
vsl vddl 0 pwl(0 0 1u {vdd})
vsp vddp 0 pwl(0 0 1u {vdd})

* controls through 1 kohm: fast until 1.2 us, then vlo, vhi from 1.76 us and vtop from 2.38 us
ren vddb en 1k
vfast fastsrc 0 pwl(0 0 1u {vdd} 1.2u {vdd} 1.20002u 0)
rfast fastsrc fast 1k
rpre vddl pre 1k
vsel1 sel1src 0 pwl(0 0 2.38u 0 2.40u {vdd})
rsel1 sel1src sel1 1k
vsel0 sel0src 0 pwl(0 0 1.76u 0 1.78u {vdd} 2.38u {vdd} 2.40u 0)
rsel0 sel0src sel0 1k

* one bias, two filters with C1 starting at 0 V and at the supply, each loaded by a held-off pump
xbias vddb 0 en fast nbias pbias nband pband vlo vhi vtop sl_bias
xlpf_a vddl 0 vctrl_a pre sel1 sel0 vlo vhi vtop sl_lpf
xcp_a vddp 0 0 vddp 0 vddp nbias pbias vddp 0 0 vddp 0 vddp vctrl_a sl_cp
xlpf_b vddl 0 vctrl_b pre sel1 sel0 vlo vhi vtop sl_lpf
xcp_b vddp 0 0 vddp 0 vddp nbias pbias vddp 0 0 vddp 0 vddp vctrl_b sl_cp
.ic v(xlpf_a.mid)=0 v(vctrl_a)=0 v(xlpf_b.mid)={vdd} v(vctrl_b)={vdd}

* band-leg loads, the ring's 85 reference devices on each side
Nln 0 nband 0 0 nmos_rvt l=40n nfin=340
Nlp vddb pband vddb vddb pmos_rvt l=40n nfin=340

* leakage copy: preset off at the loop's select, vctrl held; positive current flows into vctrl
vsupk vddk 0 {vdd}
vlok lok 0 0.2
vhik hik 0 0.45
vtopk topk 0 0.52
xlpf_k vddk 0 vctrl_k 0 0 0 lok hik topk sl_lpf
vhold vctrl_k 0 0.35

.control
* The DC sweep solves the leakage copy alone, because every ramped source is at 0 V there.
dc vhold 0.15 0.55 0.05
let leak = i(vhold)*1e9
let leak_max = vecmax(abs(leak))
let leak_015 = leak[0]
let leak_035 = leak[4]
let leak_055 = leak[8]
echo "leak_na_015 = $&leak_015"
echo "leak_na_035 = $&leak_035"
echo "leak_na_055 = $&leak_055"
echo "leak_na_max = $&leak_max"

* vlo and vhi are judged over one 128-cycle span count and vtop over one 64-cycle count, each after
* the sequence's settle time (8 cycles at vlo, 24 at vhi and vtop). The run starts from rest like the supplies, so no operating point is solved.
save v(vddb) v(vctrl_a) v(vctrl_b) v(xlpf_a.mid) v(xlpf_b.mid) v(vlo) v(vhi) v(vtop) i(vsb) i(vsl)
tran 1p 2.74u 0 5p uic
let ea = v(vctrl_a)
let eb = v(vctrl_b)
let ma = v(xlpf_a.mid)
let mb = v(xlpf_b.mid)
meas tran lvl_lo avg v(vlo) from=1.232u to=1.744u
meas tran ea_max_lo max ea from=1.232u to=1.744u
meas tran ea_min_lo min ea from=1.232u to=1.744u
meas tran eb_max_lo max eb from=1.232u to=1.744u
meas tran eb_min_lo min eb from=1.232u to=1.744u
meas tran ma_max_lo max ma from=1.232u to=1.744u
meas tran ma_min_lo min ma from=1.232u to=1.744u
meas tran mb_max_lo max mb from=1.232u to=1.744u
meas tran mb_min_lo min mb from=1.232u to=1.744u
meas tran lvl_hi avg v(vhi) from=1.856u to=2.368u
meas tran ea_max_hi max ea from=1.856u to=2.368u
meas tran ea_min_hi min ea from=1.856u to=2.368u
meas tran eb_max_hi max eb from=1.856u to=2.368u
meas tran eb_min_hi min eb from=1.856u to=2.368u
meas tran ma_max_hi max ma from=1.856u to=2.368u
meas tran ma_min_hi min ma from=1.856u to=2.368u
meas tran mb_max_hi max mb from=1.856u to=2.368u
meas tran mb_min_hi min mb from=1.856u to=2.368u
meas tran lvl_top avg v(vtop) from=2.476u to=2.732u
meas tran ea_max_top max ea from=2.476u to=2.732u
meas tran ea_min_top min ea from=2.476u to=2.732u
meas tran eb_max_top max eb from=2.476u to=2.732u
meas tran eb_min_top min eb from=2.476u to=2.732u
meas tran ma_max_top max ma from=2.476u to=2.732u
meas tran ma_min_top min ma from=2.476u to=2.732u
meas tran mb_max_top max mb from=2.476u to=2.732u
meas tran mb_min_top min mb from=2.476u to=2.732u
let elo = 1000*max(max(max(abs(ea_max_lo-lvl_lo), abs(ea_min_lo-lvl_lo)), max(abs(eb_max_lo-lvl_lo), abs(eb_min_lo-lvl_lo))), max(max(abs(ma_max_lo-lvl_lo), abs(ma_min_lo-lvl_lo)), max(abs(mb_max_lo-lvl_lo), abs(mb_min_lo-lvl_lo))))
let ehi = 1000*max(max(max(abs(ea_max_hi-lvl_hi), abs(ea_min_hi-lvl_hi)), max(abs(eb_max_hi-lvl_hi), abs(eb_min_hi-lvl_hi))), max(max(abs(ma_max_hi-lvl_hi), abs(ma_min_hi-lvl_hi)), max(abs(mb_max_hi-lvl_hi), abs(mb_min_hi-lvl_hi))))
let etop = 1000*max(max(max(abs(ea_max_top-lvl_top), abs(ea_min_top-lvl_top)), max(abs(eb_max_top-lvl_top), abs(eb_min_top-lvl_top))), max(max(abs(ma_max_top-lvl_top), abs(ma_min_top-lvl_top)), max(abs(mb_max_top-lvl_top), abs(mb_min_top-lvl_top))))
meas tran vsup avg v(vddb) from=2.476u to=2.732u
meas tran ib avg i(vsb) from=2.476u to=2.732u
meas tran il avg i(vsl) from=2.476u to=2.732u
let pb = -ib*vsup*1e6
let pl = -il*vsup*1e6/2
echo "vlo = $&lvl_lo"
echo "vhi = $&lvl_hi"
echo "vtop = $&lvl_top"
echo "preset_err_lo_mv = $&elo"
echo "preset_err_hi_mv = $&ehi"
echo "preset_err_top_mv = $&etop"
echo "bias_power_uw = $&pb"
echo "preset_power_uw = $&pl"
wrdata preset_wave.txt v(vctrl_a) v(vctrl_b) v(xlpf_a.mid) v(xlpf_b.mid) v(vlo) v(vhi) v(vtop)
.endc
.end
