# Block benches

The loop relies on the block benches below. Each was run at tt with
`signoff sim benches/blocks.toml BENCH --corner tt` on the schematic netlists of this commit
(`make blocks CORNER=tt` runs them all one after another). They are kept out of the sign-off
configuration because together they take over an hour of CPU at each corner. ss and ff were run while
the blocks were designed, on earlier netlists, and those figures are not repeated here.

| Bench | What it shows | Figures at tt (schematic) |
|---|---|---|
| vco_tune | tuning curve of every band over vctrl 0.20 to 0.50 V, band legs from sl_bias through its low-pass, each band carried on to vtop, 3 ps step, a run that ngspice stops short repeated at 2 ps, a ring too slow for the 4 ns run timed again over 16 ns | band 0 at 0.20 V 1.82 GHz, band 7 at 0.50 V 5.91 GHz, least overlap 55.3 %, least fine range 2.14 band steps, Kvco 3.00 GHz/V at 4 GHz (band 3, 0.413 V), ring 1.52 mW at 4 GHz, starts 0.34 ns after the supply ramp; band 7 at vtop (0.545 V) 6.02 GHz, so every band's ring / 8 stays within 1 GHz |
| vco_latch | ring started by .ic from the common-mode latch state and from every node at mid-rail, every band at vctrl 0.20 and 0.50 V, 3 ps step, a case not in order repeated at 2 ps | 32 of 32 cases oscillate with the phases in order; the latch state is left within 0.20 ns, and each phase rises within 0.26 ps of its eighth of a period |
| cp_currents | UP and DN currents over the output voltage at codes 30, 27 and 51 (the calibrated codes of ss, tt and ff), the matched window, charge of a 60 ps pulse pair at code 30 | code 27 (from the run's DC table): UP/DN 71.9/69.1 µA at 0.20 V, 70.7/70.8 at 0.35 V, 68.7/71.6 at 0.50 V, worst mismatch 4.1 % (code 30: 4.1 %, code 51: 5.7 %); matched within 10 % from 0.124 to 0.582 V at code 27 (0.128 to 0.580 V at code 30, 0.160 to 0.564 V at code 51), vhi 0.408 V and vtop 0.527 V inside; pair 6.18/6.18 fC, net 0.07 fC |
| cp_charge | net charge of equal 60 ps pairs every 4 ns at vctrl 0.20, 0.35 and 0.50 V at the code the calibration rule gives at the corner, and of the first pair after a 100 ns hold | code 27: +0.27, −0.01 and −0.27 fC a pair (+4.0, −0.1 and −4.0 ps at the PFD); the first pair after the hold within 0.01 fC of the others, dump node within 13 mV of the output |
| preset | preset buffer from a 1 µs supply ramp with C1 at 0 V and at vdd, levels vlo, vhi and vtop in turn, 5 ps step | vctrl and the R–C1 node within 0.47 mV of vlo, 0.62 mV of vhi and 1.25 mV of vtop through each count window; 1.38 nA drawn from vctrl at most with pre low (0.15 to 0.55 V); bias 72.4 µW, buffer 191 µW while pre is high |
| bias_settle | nband and pband from a 100 ns supply ramp with the 256 ns bias wait (64 reference cycles), 1 ns step | +0.074 and −0.152 mV from their operating point 5 ns after fast falls; 72.4 µW with fast low, 530 µW while fast is high (a separate run outside CI of `signoff sim benches/blocks.toml bias_settle --corner tt --out build/keep/bias/bias_settle_tt`) |
| power_down | sl_bias with the band-leg loads and a pump held off on nbias and pbias, started from its operating point with en low, enabled with the 256 ns bias wait (64 reference cycles), powered down for 300 µs and woken with the same wait; at ss and −40 °C the first start only, from a 1 µs supply ramp | operating point with en low converges; in power-down 15.6 nW (the pump 55.6 nW from its own supply); 72.4 µW running; at the first start and on wake nband and pband within 0.5 mV of their running values 138 and 144 ns after en rises, 112 ns before the wait ends, +0.008 and −0.025 mV off 5 ns after fast falls (vhi −0.74 mV from the switch-off kick) |
| div_states | divide-by-2 and 6/8 from every start state by .ic, nsel toggled in each, reset release, 5 ps step | 66 of 66 cases in the used cycle within one output period; 4.000 ns at both N, duty 49.9 %; divider clock to counter output 61.0 ps rising, 55.4 ps falling, of which the divide-by-2 30.2 ps |
| div_toggle | divide-by-2 with the 6/8 counter as its load, 5 to 12 GHz, 5 ps step | 400.05 ps out at 5 GHz; passes up to 12 GHz, the top of the sweep |
| div_presc | prescaler toggling, 5 ps step | 6 GHz in, 1.333 ns out; passes up to 12 GHz; input 0.215 fF |
| bbs | sense-amplifier sampler between REFBUF and FBBUF with their own loads, data edge swept up from a held lag and down from a held lead in 0.5 ps steps, the whole sweep at a 4 ps and at a 2 ps step | the bit turns at −0.04 ps in both directions at 4 ps and at +0.06 ps at 2 ps, so no hysteresis; clock to q 36.8 ps rising, 51.5 ps falling |
| pfd_reset | PFD loaded by sl_cp at code 37, with ref leading by 0, ±5, ±20, ±100 ps, and hold | reset pulse 41.9 ps; UP−DN width follows the offset down to 0 (5.13 ps at +5 ps, −0.09 ps at 0); with hold up and dn stay below 0.01 mV |
| retime_match | REFBUF from the pin (20 ps edge, 100 Ω) and the replica against FBBUF from the spine's last two segments and the retimer | 75.5 ps against 76.3 ps, 0.77 ps apart, of which REFBUF against FBBUF 0.39 ps |
| retime_window | ring phases at 4.0 and 3.0 GHz through sl_spine with the top level's tap dummies, sl_div2 and sl_div68 on tap 1 of p5, the retimer on FBBUF from tap 4 of p0 | divider edge 90.4 ps before the next retimer clock edge and 153.7 ps after the previous one (N = 16), 121.2 ps and 204.9 ps (N = 12); over tt, ss and ff at least 88.4 ps before (ff, N = 16) and 148.7 ps after (ss, N = 16) |
| spine_taps | spine driven by eight phases at 4 GHz with its external loads, each lane load driving its 1.7 fF next stage | input to tap 1 17.8 ps, to tap 4 55.7 ps; slew at tap 1 5.1 ps and at tap 4 4.4 ps; 0.80 mW for all eight phases (fan-out-4 segments of an eight-fin input and a 32-fin driver; two equal eight-fin inverters: 18.5 ps, 67.3 ps, 11.1 ps at tap 4, 0.57 mW). At ss and ff every tap is within 7.1 ps (doc/spacing.md) |

## Phase detector side at every corner

These benches were run on this netlist at all three corners (schematic). The static phase error
budget is built from them. The pump rows come from separate runs outside CI at the codes that the
calibration rule gives in the loop bench (27 at tt, 30 at ss, 51 at ff), made with
`signoff sim benches/blocks.toml cp_currents --corner C --out build/pump-codes/cp_currents_C` and the
same command for cp_charge. The pfd_reset and retime_match rows come from separate runs outside CI
made with `signoff sim benches/blocks.toml pfd_reset --corner C --out build/docs14/pfd_C` and
`signoff sim benches/blocks.toml retime_match --corner C --out build/retime/match_C`, and their tt
figures are the ones in the first table. pfd_reset loads the detector's four outputs with sl_cp held
at code 37 and the top level's wire loads, and retime_match copies the spine's last two segments with
the eight-fin inputs and lane loads of sl_spine.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Worst UP/DN mismatch over 0.20 to 0.50 V, code 27 / 30 / 51 (%) | 4.1 / 4.1 / 5.7 | 5.4 / 5.7 / 10.0 | 5.3 / 5.1 / 4.4 | cp_currents |
| Pump code used, by the calibration rule | 27 | 30 | 51 | cp_charge |
| Net charge of an equal pair at 0.20 / 0.35 / 0.50 V (fC) | +0.27 / −0.01 / −0.27 | +0.42 / +0.07 / −0.43 | +0.46 / +0.02 / −0.41 | cp_charge |
| The same as time at the PFD (ps) | +4.0 / −0.1 / −4.0 | +5.6 / +0.9 / −5.7 | +3.6 / +0.1 / −3.2 | cp_charge |
| Dump node after a 100 ns hold, from the output, at 0.20 / 0.35 / 0.50 V (mV) | +4.0 / −4.2 / −12.9 | +6.4 / −5.0 / −18.5 | +7.2 / −2.5 / −13.6 | cp_charge |
| vctrl step of the first pair after the hold, 4 ns later, at 0.20 / 0.35 / 0.50 V (mV) | +0.11 / 0.00 / −0.10 | +0.18 / +0.03 / −0.18 | +0.15 / +0.02 / −0.11 | cp_charge |
| Reset pulse, the overlap of UP and DN at zero offset (ps) | 41.9 | 54.1 | 33.5 | pfd_reset |
| UP minus DN width at zero offset (ps) | −0.09 | +0.43 | −0.58 | pfd_reset |
| DN after UP at zero offset, rising / falling edge (ps) | 1.2 / 1.3 | 1.9 / 1.5 | 0.6 / 1.2 | pfd_reset |
| Pin edge and spine far-end edge, 20 to 80 % (ps) | 12.0 and 11.1 | 12.0 and 16.3 | 12.0 and 7.5 | retime_match |
| Feedback path minus reference path (ps) | 0.77 | 2.35 | −0.17 | retime_match |
| of which FBBUF minus REFBUF (ps) | 0.39 | 1.38 | −0.14 | retime_match |

dn and dnb drive the pump's switch gates through its pass gates, a heavier load than the inverter
inputs on up and upb, so DN comes 0.6 to 1.9 ps after UP and the reset pulse, timed as the overlap of
the two, is shorter than either pulse by about as much. With two-fin rvt inverters on all four
outputs, as the bench had before, the reset pulse was 43.3, 56.2 and 34.2 ps and UP minus DN −0.16,
−0.14 and −0.30 ps.

## Preset levels at every corner

sl_bias gives the three preset levels, and the preset buffer in sl_lpf drives vctrl and the R–C1 node
to the one that sel1 and sel0 choose (00 vlo, 01 vhi, 1x vtop). The pump's matched window is the span
around 0.35 V where the UP and DN currents agree within 10 %, swept from 0.10 to 0.60 V in 2 mV steps,
and its rows come from the cp_currents runs at the calibrated codes named in the section above.
The rows below come from separate runs outside CI on the flat reference (`signoff sim
benches/blocks.toml BENCH --corner C`, schematic), with vlo on Rl = 76 kΩ. The preset bench judges vlo
and vhi over a 128-cycle span count and vtop over a 64-cycle count. The bias_settle rows are the runs
`signoff sim benches/blocks.toml bias_settle --corner C --out build/keep/bias/bias_settle_C`, which
release fast after the logic's 256 ns wait. At 1.5 µs nband and pband still lie within 0.007 mV of
their offsets at the release, so nearly all of each offset stays long after the release and is not
settling left over from the wait.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| vlo / vhi / vtop (V) | 0.210 / 0.432 / 0.545 | 0.201 / 0.413 / 0.505 | 0.221 / 0.453 / 0.569 | cp_currents |
| Matched window at codes 27 / 30 / 51 (V) | 0.124–0.582 / 0.130–0.580 / 0.160–0.562 | 0.138–0.538 / 0.142–0.534 / 0.176–0.512 | 0.112–0.600 / 0.116–0.600 / 0.148–0.600, the sweep's end | cp_currents |
| vctrl and the R–C1 node from vlo / vhi / vtop through the count window, worst of both starts (mV) | 0.47 / 0.62 / 1.25 | 0.15 / 0.55 / 0.75 | 0.65 / 0.84 / 1.65 | preset |
| Leakage out of vctrl with pre low, 0.15 to 0.55 V, largest (nA) | 1.38 | 3.07 | 1.39 | preset |
| Preset buffer while pre is high (µW) | 191 | 132 | 304 | preset |
| Bias with fast low (µW) | 72.4 | 55.9 | 98.1 | bias_settle |
| Bias while fast is high (µW) | 530 | 396 | 736 | bias_settle |
| nband / pband from the operating point 5 ns after fast falls, 256 ns wait (mV) | +0.074 / −0.152 | −0.116 / −0.257 | +0.062 / −0.114 | bias_settle |

vlo is one pump unit through Rl and vhi the same unit through Rl + Rw, both on the flat reference, so
they hardly move with process or R. vlo sits just inside the 0.20 V edge of the control window rather
than on the pump's lower window edge, because the band rule keeps a lock point a count above vlo and a
lock below 0.20 V would leave the control window. vtop sits where the replica of the pump's UP stack
has lost about 5 % of its current, 29 to 38 mV inside the upper window edge at codes 27 and 30, and vhi
lies 92 to 116 mV under it. The flat reference and the pump's copy branch raise the bias above the
50 µW of the plan.

The power_down bench starts sl_bias from its operating point with en low, with the ring's band-leg
loads and a pump held off on nbias and pbias. en and fast rise together, and fast falls 256 ns later,
which is the logic's 64-cycle bias wait from reset. After an enable the logic raises fast a cycle after
en, so there en leads the release by 260 ns. After 5 µs en falls for 300 µs, long enough for nband and
pband to reach their levels at the operating point, and then rises again with the same wait. For each
start the bench prints when nband and pband last enter 0.5 mV of their running values (taken at 4.9 µs),
counted from en rising, and the part of the wait left after that.

| Corner | nband, pband within 0.5 mV, first start (ns) | The same on wake (ns) | Left of the 256 ns wait (ns) |
|---|---|---|---|
| tt | 137.6, 143.9 | 137.6, 143.9 | 112.1 |
| ss | 210.7, 215.7 | 210.7, 215.7 | 40.3 |
| ff | 86.3, 91.0 | 86.3, 91.0 | 165.0 |
| ss_cold, from a 1 µs supply ramp, gear at 0.1 ns | 178.0, 170.8 | not run | 78.0 |
| ss_cold_rc_high (R and C at 1.2), from a 1 µs supply ramp, trap at 0.1 ns | 225.5, 222.9 | not run | 30.5 |

The tt and ss rows come from `signoff sim benches/blocks.toml power_down --corner C --out
build/wait/power_down_C` and the ff row from `signoff sim benches/blocks.toml power_down --corner ff
--out build/keep/bias/power_down_ff`. The bench integrates with gear at a 1 ns step (failure note
"Power-down bench stopped at the core's start"), and at ff it ran to its end without a stop. With the
earlier 200 ns wait the same bench gave 144, 193 and 91 ns at tt, ss and ff. The figure counts the
last entry into 0.5 mV, and at tt and ff it is unchanged by the longer wait, while at ss it now comes
18 to 23 ns later. The cause has not been looked into.

At ss and −40 °C the operating point with en low does not converge, and the whole 306 µs cannot be run
at a fine step, so there the deck ramps both supplies from 0 V over 1 µs with en low, puts the first
start 100 ns after the ramp and ends at 5 µs (cold_ramp, failure note "Power-down bench stopped at ss
and −40 °C"). Trap at 0.1 ns stops at the core's start at ss_cold, so that row is gear at 0.1 ns. Those
two rows are the runs `signoff sim C power_down --corner ss_cold_rc_high --at trap_step=0.1n --at
cold_ramp=1u` and `signoff sim C power_down --corner ss_cold --at gear_step=0.1n --at cold_ramp=1u`,
with C a configuration that includes benches/crossings.toml and adds the power_down bench. The wake after
a power-down is not shown at either crossing. Every run in this section is a separate run outside CI, on
the schematic.

In power-down the bias draws 15.6 nW at tt, 124.7 nW at ss and 3.19 nW at ff, and the held-off pump
draws 55.6, 408 and 3.34 nW from its own supply. Running, the bias draws 72.4, 55.9 and 98.1 µW. In
the earlier runs every output lay within 0.56 mV of its rail in power-down at the three corners (nband
at ss), and in the ff run with the 256 ns wait within 0.17 mV (pband). The release of fast kicks pbias
up and vlo and vhi down for a few nanoseconds. On wake, 5 ns after fast falls, vhi is still 0.74 mV
low at tt, 2.74 mV low at ss and 0.02 mV low at ff, while nband and pband are within 0.03 mV. One
microsecond after the release nband and pband are within 0.02 mV of their running values.

## Ring at every corner

The ring's tuning was run on this netlist at all three corners (schematic), as separate runs outside CI
of `signoff sim benches/blocks.toml vco_tune --corner C --out build/keep/ring/vco_tune_C` at tt and ff
and of the same command with `--out build/keep/vco_tune_ss` at ss. The ss run was made before two
changes to the bench, the 2 ps repeat described below and a first operating point at vctrl = 0.20 V,
which the bench needs at ss_cold ("Crossings of the specification's ranges"). At tt the bench printed
the same figures, to the last digit, before and after both changes.

The band legs take their current from sl_bias's flat reference, and the fine legs follow a converter
whose tail copies the band-leg bias. The fine legs have 62 fins on the NMOS side and 124 on the PMOS
side in each stage, so a band's fine range is 2.05 to 2.18 band steps and adjacent bands overlap by at
least 53 % at all three corners. They were widened from 41 and 82 fins so that the overlap can take twice
the ring's drift over temperature and supply and a count ("Ring drift over temperature and supply").
Why the band legs have their sizes is told in the failure note "Ring range at the passive pairings".

| Corner | Band 0 at 0.20 V (GHz) | Band 7 at 0.50 V (GHz) | Least overlap (%) | Least fine range (band steps) | Kvco at 4 GHz (GHz/V) | Ring at 4 GHz (mW) | Latch cases in order | Latch left within (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.82 | 5.91 | 55.3 | 2.14 | 3.00 (band 3, 0.413 V) | 1.52 | 32 of 32 | 0.20 |
| ss | 1.81 | 5.13 | 56.0 | 2.18 | 2.90 (band 5, 0.302 V) | 1.19 | 32 of 32 | 0.26 |
| ff | 1.76 | 6.82 | 53.0 | 2.05 | 4.41 (band 3, 0.306 V) | 1.98 | 32 of 32 | 0.17 |

The bench steps at 3 ps and runs a transient that ngspice stops short once more at 2 ps. At ff the 3 ps
run of band 7 at 0.45 V stops 0.28 ns in, as the ring starts, with "Timestep too small" at xbias.enb,
in the 4 ns run and again in the 16 ns run. That node is the output of sl_bias's enable inverter, which
its one-fin NMOS holds about 34 nV above ground, and the bias sits on its own steady rail in this bench.
The point ran through at 3 ps with 1 fF added on that node in a copy of sl_bias (6.666 GHz), and on the
unchanged netlist with gear at 3 ps (6.651 GHz) and with trap at 2 ps (6.668 GHz). We take the stop to
be the solver's at that small node and not the ring's. Those were separate runs outside CI of the ff
deck cut down to that point (`ngspice -b` on copies in build/keep/ring/scratch_ff). The bench now gives
6.668 GHz there from its 2 ps repeat, and at 0.40 and 0.50 V in the same band 2 ps and 3 ps agree
within 2 MHz.

The latch columns come from vco_latch on the same ring, separate runs outside CI (`signoff sim
benches/blocks.toml vco_latch --corner C --out build/keep/ring/vco_latch_C`, schematic). At ff two of
its transients, both from the latch state (band 2 at 0.50 V and band 7 at 0.20 V), stopped with
"Timestep too small" at xbias.enb at 3 ps and oscillated in order when the bench repeated them at
2 ps. Each phase rises within 0.26 ps of its eighth of a period at tt, 0.21 ps at ss and 0.20 ps at ff.

Kvco is the slope of the 50 mV step in which the band whose 4 GHz crossing lies nearest mid-window
crosses 4 GHz. Over the window the slope runs from 2.4 to 4.1 GHz/V at tt, 1.8 to 3.5 at ss and 3.1 to
5.3 at ff, highest between 0.25 and 0.30 V. The band search takes the highest band whose bottom lies
below the target. At ss and ff that is the band in the table. At tt it is band 4, which crosses 4 GHz
at 0.285 V with a slope of 3.68 GHz/V.

| Band | tt, 0.20 V | tt, 0.50 V | ss, 0.20 V | ss, 0.50 V | ff, 0.20 V | ff, 0.50 V |
|---|---|---|---|---|---|---|
| 0 | 1.820 | 2.895 | 1.809 | 2.696 | 1.760 | 3.095 |
| 1 | 2.323 | 3.356 | 2.212 | 3.076 | 2.410 | 3.658 |
| 2 | 2.801 | 3.804 | 2.607 | 3.443 | 3.005 | 4.205 |
| 3 | 3.255 | 4.244 | 2.982 | 3.800 | 3.575 | 4.743 |
| 4 | 3.706 | 4.671 | 3.350 | 4.144 | 4.125 | 5.270 |
| 5 | 4.140 | 5.093 | 3.702 | 4.482 | 4.669 | 5.795 |
| 6 | 4.571 | 5.506 | 4.051 | 4.809 | 5.203 | 6.311 |
| 7 | 4.992 | 5.913 | 4.386 | 5.129 | 5.732 | 6.824 |

Frequencies are in GHz.

The logic counts the ring through the divide-by-8 prescaler, so the ring must stay at or below 8 GHz in
every band at vtop, the top of the preset window. The sweep ends at 0.50 V, and the bench carries each
band's last 50 mV step on to vtop. Band 7 is the fastest band at vtop at every corner and stays below
8 GHz, with 0.96 GHz to spare at ff.

| Corner | vtop (V) | Band 7 at vtop (GHz) | Highest band at or below 8 GHz at vtop |
|---|---|---|---|
| tt | 0.545 | 6.022 | 7 |
| ss | 0.505 | 5.139 | 7 |
| ff | 0.569 | 7.039 | 7 |

## Dividers, prescaler and sampler at every corner

The divide-by-2 and the prescaler are TSPC stages, and the 6/8 counter is built from static
master-slave latches. The divider, prescaler and sampler benches below were run with `signoff sim`
on this netlist at all three corners (schematic). The divider and prescaler benches cap the step at
5 ps, as the whole-loop deck can. bbs runs its whole sweep twice, at the largest steps of the
whole-loop deck (4 ps at tt and ss, 2 ps at ff), and its rows come from separate runs outside CI of
`signoff sim benches/blocks.toml bbs --corner C --out build/keep/sampler/bbs_C`. The retimer window
rows come from separate runs outside CI with the divider on tap 1 of p5, made with
`signoff sim benches/blocks.toml retime_window --corner C --out build/retime/window_C`
while the divide-by-2 was still a static stage, whose clock to q was 15 ps longer at tt. They have
not been run again on the TSPC stage.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Start-state, select and reset cases in the used cycle | 66 of 66 | 66 of 66 | 66 of 66 | div_states |
| Divider clock to counter output, rising / falling, N = 16 (ps) | 45.8 / 40.7 | 59.5 / 52.1 | 36.3 / 32.2 | div_states |
| The same at N = 12 (ps) | 45.8 / 40.6 | 59.4 / 51.9 | 36.3 / 32.1 | div_states |
| Divide-by-2 alone, clock to q (ps) | 15.2 | 18.6 | 12.3 | div_states |
| Output duty at N = 16 (%) | 49.9 | 49.8 | 49.9 | div_states |
| Divide-by-2 output period at 5 GHz (ps) | 400.05 | 400.06 | 400.05 | div_toggle |
| Divide-by-2, highest clock passed (GHz) | 12 | 12 | 12 | div_toggle |
| Prescaler at the ring's top frequency | 6 GHz, 1.333 ns | 6 GHz, 1.333 ns | 8 GHz, 1.000 ns | div_presc |
| Prescaler, highest clock passed (GHz) | 12 | 12 | 12 | div_presc |
| Prescaler input (fF) | 0.215 | 0.191 | 0.263 | div_presc |
| Retimer window, divider edge to the next clock edge at the retimer's pins, N = 16 / N = 12 (ps) | 90.4 / 121.2 | 93.6 / 124.3 | 88.4 / 120.1 | retime_window |
| Retimer window, previous clock edge to the divider edge, N = 16 / N = 12 (ps) | 153.7 / 204.9 | 148.7 / 200.5 | 156.6 / 208.9 | retime_window |
| Sampler, error at which the bit turns to a lead, swept up from a held lag, 4 ps / 2 ps step (ps) | −0.04 / +0.06 | −0.025 / +0.005 | +0.08 / +0.07 | bbs |
| Sampler, error at which the bit turns to a lag, swept down from a held lead, 4 ps / 2 ps step (ps) | −0.04 / +0.06 | −0.025 / +0.005 | +0.08 / +0.07 | bbs |
| Sampler, lean toward the bit held (up minus down threshold) at both steps (ps) | 0.00 | 0.00 | 0.00 | bbs |
| Sampler clock to q, rising / falling, 4 ps step (ps) | 36.8 / 51.5 | 49.5 / 71.0 | 26.7 / 37.5 | bbs |

12 GHz is the top of both frequency sweeps. In reset the divide-by-2 holds q low with ck running or
stopped, and after the release its first q edge comes on the first rising ck edge. A release that
lands on that edge gives a late but full edge, 117 ps after the clock edge at worst among the
release times tried at ss in the sweep of the failure note "TSPC divide-by-2: stopped start-state
runs and a held level after the reset release". The stage's clock pins are two pmos and two nmos of
two lvt fins each, so the phase-equal dummies of four fins each side in sl_pll still match it. With
the counter as its load, its clock node crossed mid-supply within 0.08 ps of a dummy's at tt, ss and
ff (scratch decks outside CI, schematic).

The retimer window is timed at the retimer's own pins (divq and fbb, mid-supply) for the first
falling and rising divider edges after the reset release, and the figures are the worse of the two.
The specification's floor is 60 ps on both sides. On tap 1 of p6 the divider edge came only 59.3 ps
(tt), 61.0 ps (ss) and 57.6 ps (ff) ahead of the next clock edge at N = 16 (schematic, runs named in
the failure note "Retimer window on tap 1 of p6"), so the divider now takes tap 1 of p5.
The sampler's figures are errors between REFBUF's and FBBUF's edges at its pins, positive when FBBUF
leads. sl_bbs is a sense amplifier whose input pair compares FBBUF's edge with REFBUF's own, so it
balances where the two edges cross together. It is precharged while REFBUF is low, and a set-reset
latch behind two buffers holds the bit, so the bit held does not lean the next decision (failure note
"Sampler off its zero by the flop's setup time"). Both sweeps turn between the same two samples at
every corner and both steps. Each threshold is the mid-point of two samples 0.34 to 0.54 ps apart.
These figures have no mismatch. With 10 mV/sqrt(nfin) drawn on every device of sl_bbs for ten fixed
seeds, the turn point spread with a sigma of 0.41 ps at tt, 0.58 ps at ss and 0.27 ps at ff (scratch
decks outside CI at a 2 ps step, schematic, named in the failure note).

## Ring drift at every process

`make drift` runs the ring with sl_bias at a fixed band and vctrl over −40 to 85 °C and 0.665 to
0.735 V at each process (bench ring_drift, schematic). The tables, the sensitivity to the band-leg
current and the proposal for the reference are in doc/drift.md.

| Figure | tt, band 3 | ss, band 3 | ff, band 5 | Bench |
|---|---|---|---|---|
| Frequency at 25 °C and 0.70 V, lock voltage of the process (GHz) | 4.024 | 3.402 | 5.277 | ring_drift |
| Drift over temperature at 0.70 V (%) | +40.9 | +41.1 | +39.8 | ring_drift |
| Drift over supply at 25 °C (%) | −2.4 | −1.0 | −1.2 | ring_drift |
| Worst spread over temperature and supply (MHz, counts) | 1,746, 55.9 | 1,475, 47.2 | 2,208, 70.7 | ring_drift |
| Band-leg reference current, −40 to 85 °C (%) | +44.1 | +43.4 | +44.2 | ring_drift |
| Frequency per band-leg current (%/%) | 0.85 | 0.85 | 0.82 | ring_drift |
