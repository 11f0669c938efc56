Design review
=============

The findings below come from one round of review of the plan, held before any circuit was designed,
with only the requirements and the plan to work from. Each finding came with a failing case worked
through the plan. The plan was fixed as shown, no limit was eased, and the last column names the bench or run that covers the finding
now, or the part of the project that will cover it once it is built. Later rounds, after the first loop
was started, after it landed, after the model, logic and flow landed and after calibration landed,
follow in tables of their own.
A figure names its bench and run, because the logic bench around the model, bench model and the loop
bench each print their own lock times and the figures of different runs differ.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lock waited for the bang-bang bit to change sign. A settled noiseless loop repeats one cycle and
       the sampler sits a few ps off its zero, so the bit never toggles and lock is never declared.
     - High
     - Lock is declared from the phase accumulator alone (64 cycles with \|acc\| ≤ 1). The sampler's bit
       goes to status and BIST.
     - Logic bench (tb/logic_bench.py, around the model) with the sampler offset at +10 ps and −10 ps
       at both N: lock at 2.27 µs (N = 12) and 2.20 µs (N = 16) with the bit held at 1, then at 0, in
       the logic bench's run on commit 80cc78e. The four cases passed again in the sign-off run of
       commit 359f8cf.
   * - R2
     - The search kept the highest band below the target with the preset at mid-window, where a band
       reaches only 0.6 step up. At tt, N = 16, band 3 topped out at 3.95 GHz and calibration failed
       although band 4 holds 4.0 GHz.
     - High
     - Preset at the window's lower edge (vlo), 64-cycle counts, a bit is kept only a count below the
       target, and every band's fine range is at least 1.25 steps at every corner.
     - Band overlap and fine range from benches/vco_tune.sp and bench model at every corner; logic
       bench with references at 0.05, 0.45, 0.55, 0.7 and 0.95 of a step and on a band edge at both N
       on the tt, ss and ff loops. In the sign-off run of commit 359f8cf (logic bench around the
       model) 33 of the 36 locked inside the window, and three at ss raised cal_fail:
       ss_n12_band0_edge, ss_n12_band0_step0.95 and ss_n16_band3_step0.05, because vlo to vtop
       spanned only 0.24 V at ss and at N = 12 the band-0 rule also asks for a count to spare. With
       vlo and vtop moved toward the window's edges, the logic bench has no failed check in its 98
       cases in the clean-clone sign-off of commit 71bda10. What stays open of the levels is listed
       as preset_levels.
   * - R3
     - The loop-gain spreads multiply to 2.5× against 2.33× allowed. At ff, −40 °C the bandwidth reached
       15.6 MHz and the margin fell to 51°.
     - High
     - fc/fz ≈ 6 and C1/C2 = 40 (R = 4 kΩ, C1 = 40 pF, C2 = 1 pF in sl_lpf), bandwidth centred at
       9.1 MHz, and the loop calibrates its own gain from the counted span between vlo and vhi.
     - Bench model at tt, ss and ff for both N, with the band and icp of the calibration rule, worst
       over R and C at 0.8 and 1.2 (doc/model.md).
   * - R4
     - The preset came straight from the 50 µW bias and could not charge C1 against the pump's leakage,
       so the search ran with the ring 450 MHz low.
     - High
     - A preset buffer in sl_lpf, on only while pre is high, drives vctrl and the R–C1 node with at least
       150 µA. The PFD is held in reset while pre is high.
     - benches/preset.sp: supply ramp with C1 at 0 V and at vdd, vctrl error from vlo and vhi.
   * - R5
     - The divide-by-6/8 counter had no reset and unused states, so the loop could run at the wrong ratio
       with nothing reporting it.
     - High
     - sl_div68 is held in reset until the preset is released and is self-starting from every state.
     - benches/div_states.sp: every start state by .ic and nsel toggled in each state.
   * - R6
     - A 100 ps start left a 5.9 ps tail over the judged cycles and biased the static phase error.
     - Medium
     - The settling run starts within 20 ps, with vctrl and the R–C1 node within 0.5 mV of the lock
       voltage measured open-loop on the same netlist at that corner.
     - benches/loop.py logs the open-loop fit, the start state and the start error. After the fits
       it runs the model from the intended start and stops before any closed deck when the model
       leaves more than 2 ps over the judged cycles (0.37 ps at tt in a separate run outside CI of
       ``signoff sim signoff/scilane.toml loop --corner tt`` on commit 80cc78e); the model is run
       again from the identical starts for agree_phase.
   * - R7
     - The band legs mirror a 20 µA reference about 85×, keeping its noise: 10 to 14 ps rms at ss.
     - High
     - nband and pband pass a low-pass of about 1 MΩ and 30 pF in sl_bias, bypassed while fast is high.
     - The noise budget at ss (model/noise.py in bench model, doc/noise.md): the band-leg bias adds
       0.14 ps of the 1.37 ps rms estimate at ss (bench model at ss on commit 3e7121f, model estimate
       from the schematic blocks, BSIM-CMG default noise parameters). The sign-off run of commit
       359f8cf printed 1.38 ps.
   * - R8
     - Counting edges in each reference window reads 17 when the aligned edge crosses the window
       boundary during settling.
     - Medium
     - Oscillator cycles per reference cycle come from the interpolated phase.
     - ``count_err`` in benches/measure.py and its tests in tests/test_measure.py (a phase sweep across
       the boundary gives 0, a missing edge gives 1, garbled input fails).
   * - R9
     - About 1,500 BSIM-CMG instances and 240,000 time points made one loop deck 33 to 50 minutes.
     - High
     - Lane loads are raw-device inverters, dummies are input stages only, and the first loop measures
       its CPU time per reference cycle.
     - benches/loop.py logs the CPU time of every ngspice run and prints ``ngspice_cpu_s``;
       doc/cpu_time.md records each bench's critical path.
   * - R10
     - The prescaled ring reached 560 MHz at tt on the top band, above the rate the counter was to be
       timed for.
     - Medium
     - The ring stays below 8 GHz at ff and the logic's ring clock is timed at 1 GHz.
     - vco_tune prints the top band at ff (5.27 GHz at 0.50 V, schematic netlists of commit 383d391)
       and bench model 5.30 GHz at the window's upper edge (sign-off run of commit 359f8cf). The flow
       times the ring clock divided by 8 at 1.0 ns at the slow and fast corners, with 0.5365 ns of
       setup slack (sign-off run of commit 359f8cf, routed layout).

Second round
------------

These cases were found by reading the plan and the specification once the first loop had started. Each
was checked against what is built now. Where the part is not built yet, the rule that fixes the case is
kept with its row in signoff/pending, so that the part is built to it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band-leg filter (30 pF behind 1 MΩ on nband and on pband) was charged only by the 20 µA
       reference branch, so it needed about 1 µs, against a 0.2 µs bias wait. The rest then arrives with
       a 30 µs time constant while the loop is already calibrated, and the ring drifts out of its window.
     - High
     - While fast is high, sl_bias switches in sixteen copies of each reference branch at the same
       current density, which charge both caps in well under the wait. The low-pass stays in place when
       fast is low.
     - benches/bias_settle.sp: nband and pband within 0.22 mV of their operating point when fast falls,
       at tt, ss and ff (block bench bias_settle, schematic, doc/blocks.md). A model run around the
       logic held lock for 100 µs after power-up with the band-leg settling modelled, at both N
       (model/power_up.py on commit 80cc78e, doc/model_runs.md).
   * - S2
     - Calibration judges a band's reach at vhi = vlo + I·R, but I·R moves with temperature, mobility and
       the resistor, while the pump's window does not. At ff, −40 °C, R −20 % a band spans only 1.0 to
       1.1 steps between the presets, and a good part reports cal_fail.
     - Medium
     - Judge reach at a preset on the upper edge of the pump's window, and use vhi only to measure the
       gain span. At ss, vhi already sits at 0.54 V, above the pump's matched range.
     - Built: sl_bias gives vtop and the logic judges reach there, using vhi only for the span.
       The logic bench at ss raised cal_fail for three references just above a band's bottom
       while vlo to vtop spanned only 0.24 V there. With vlo and vtop at 0.201 and 0.505 V at ss
       (cp_currents, a separate run outside CI, schematic) it has no failed check in the clean-clone
       sign-off of commit 71bda10, and the levels are listed as preset_levels.
   * - S3
     - The search can leave the loop 20 mV above vlo. A part that warms up after lock moves the ring by a
       few percent, vctrl leaves the pump's matched range and the loop can lose lock, while every bench
       holds temperature and supply constant.
     - Medium
     - Compensate the band-leg current so that drift over temperature and supply fits the window,
       choose the band with margin on both sides, and ramp temperature and supply in lock in the model.
     - A band-leg reference that follows the supply cut the ring's drift to 1.3 to 2.2 %, but in its
       first installation the closed ring ran 2.5 to 4.5 MHz below its open-loop curve and the ff step
       run lost its correction, so it was taken out. It is now installed again as the flat reference.
       On it the ring with fine legs of 41 and 82 fins drifted 1.54 to 6.62 % at the six lock points,
       too much for the band overlap at ss band 5 and ff band 1. The fine legs are now 62 and 124
       fins and the band choice keeps a margin of 9 counts, and at the new lock points twice the worst
       drift and a count fits the least overlap at all six, ff band 1 closest at 559 against 695 MHz
       (``python3 benches/ring_drift.py --case CASE`` for each case, separate runs outside CI,
       schematic, doc/drift.md). The model's 24 ramps in lock on those tables pass every check
       (doc/model_runs.md).
   * - S4
     - The monitor's accumulator keeps the offset it had when acquisition ended. With acc resting at +1 a
       1 % slow ring needs 267 cycles to reach −3 at N = 12, over the 256 allowed, and a one-cycle slip
       can leave acc offset so far that lock is never declared.
     - Medium
     - While acquiring, clear acc and restart the 64-cycle count whenever \|acc\| exceeds 1, and clear it
       again when lock is declared. Test detection from every starting phase and both error signs.
     - Built in sl_monitor. The logic bench starts a 1 % error of each sign from every prescaler phase
       and from acc at ±1 count: at 3 counts four N = 12 cases took 261 to 271 cycles, because acc
       moves by up to a count in lock, so the flag now rises at 2.5 counts; the worst case is 238
       cycles, with no flag in 16,272 locked cycles (logic bench around the model, sign-off run of
       commit 359f8cf; doc/failures/logic-monitor-detect-n12.md).

Review of the amended plan
--------------------------

The plan was amended after the first loop (three preset levels, band choice with drift margin,
lock-detect clearing, the pump's dump node, the CPU shape of the sign-off) and read again for faults,
with the failing cases below worked by arithmetic against what the first loop measured.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With only the 20 µA reference branch, the 30 pF band-leg capacitors need about 0.45 µs to slew
       0.3 V against a 0.2 µs bias wait, and the reach count alone is 0.26 µs against 0.2 µs budgeted.
     - Medium
     - Sixteen copies of each reference branch charge both capacitors while fast is high (built in the
       first loop). The lock budget is recounted at 0.3 µs a count: 3.5 µs, 3.8 µs with band 0.
     - benches/bias_settle.sp at tt, ss and ff. bench model prints model.lock_us from power-up with
       the band-leg settling modelled: 2.27, 2.57 and 2.27 µs at tt, ss and ff, worse of both N
       (sign-off run of commit 359f8cf, model fitted on the schematic blocks).
   * - T2
     - When the search keeps no bit, band 0 is never counted, so the span and icp come out about twice
       too high and a reference below band 0 never raises cal_fail.
     - Medium
     - Band 0 is counted at vlo when no bit is kept, and cal_fail is raised unless it lies a count below
       the target.
     - Logic bench cases with the reference inside band 0 (locks, 3.81 µs at worst in the logic
       bench's run on commit 80cc78e) and below band 0 (cal_fail) at both N.
   * - T3
     - A margin m on both sides of the lock point needs an overlap of 2m, about 40 MHz at ss, while a
       ring at fixed leg current moves about 200 MHz for 5 % supply.
     - Medium
     - The band-leg current tracks supply and temperature, or the overlap is widened to twice the
       measured drift plus one count.
     - A model run ramping supply and temperature in lock (model/power_up.py on commit 80cc78e,
       doc/model_runs.md): lock held, but at N = 16 vctrl left the window at every loop, so the case
       stays open (listed). The ring's own drift runs are recorded in doc/drift.md, and the reference
       tried against it in doc/failures/ring-drift-reference.md.
   * - T4
     - 60 settling and 21 step cycles at 23 to 34 CPU s a cycle are about 140 CPU minutes a corner set,
       and the fits and lock search come first, so the slowest corner passes 30 minutes.
     - High
     - Each bench is budgeted by its critical path. The loop bench fits only the locked band (from its
       own open-loop runs) and the pump at its code, beside the transistor decks. tt keeps the whole
       settling run. ss and ff take the fallback settling run with the event-driven ring and dividers.
       Floating dummy and lane outputs, which cost Newton iterations, were loaded.
     - .ci/run prints its wall time and total CPU, and doc/cpu_time.md records each bench's critical
       path. The budget is not met on this machine (listed, with the figures).
   * - T5
     - The settling run starts within 20 ps, so 20 % agreement leaves 4 ps. A model without the pump's
       net charge of an equal pulse pair or the PFD's input skew is off by more before any dynamics.
     - Medium
     - The model carries the pump's net pair charge and UP and DN currents against vctrl, and the PFD's
       reset, all fitted at the corner by the loop bench, and the net charge through sl_pfd and sl_cp
       at the loop's code and lock voltage, which sets the short pulses' charge and the skew.
     - agree_phase of the loop bench at every corner: 11.6, 12.1 and 14.7 % at tt, ss and ff in the
       clean-clone sign-off of commit d3259a3, settled errors within 0.5 ps of the transistors';
       tests/test_run_model.py (a known static offset from a pair charge and a skew),
       tests/test_compare.py (settled values 1.5 ps apart) and tests/test_fit.py (the charge run).

Repairs after the first loop
----------------------------

The first loop's review found the faults below in what was built. Each was worked with a run, and the
last column names the run that shows the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Fault
     - Repair
     - Shown by
   * - a
     - Correction at ff was 14.4 % against 20 %. The pump's floating dump node sat up to 190 mV from
       vctrl after a hold, so the first pulse pairs after the release stepped vctrl (−0.09 mV at ff)
       and the high Kvco turned that into a frequency error that only the integral path removed.
     - A follower inside sl_cp holds the dump node at the output.
     - cp_charge at tt, ss and ff: the first pair after a 100 ns hold within 0.01 fC of the steady
       pairs. The loop bench's correction at ff (run step, first ten cycles on transistors).
   * - b
     - vhi sat at 0.543 V at ss, above the pump's matched window.
     - Three preset levels: a vtop from a replica of the pump's UP stack and vhi on an 80 kΩ replica
       resistor, driven by one buffer in sl_lpf behind a two-bit level select whose output stage
       leaks through rvt devices only. The earlier two-follower buffer stopped ngspice at a select
       edge because a tail switched on while the select crossed mid-rail
       (doc/failures/lpf-select-edge-abort.md).
     - preset and cp_currents at tt, ss and ff (schematic netlists of commit 80cc78e): vlo/vhi/vtop
       0.205/0.408/0.527, 0.237/0.472/0.477 and 0.167/0.333/0.554 V inside the matched windows, held
       within 1.47 mV, leakage 3.1 nA or less. At ss vlo to vtop spanned only 0.24 V of the window,
       and vlo and vtop have since moved to 0.201 and 0.505 V there (cp_currents at ss, a separate
       run outside CI, schematic, listed as preset_levels).
   * - c
     - A band's fine range was 1.14 band steps at ss against 1.25.
     - The fine legs follow a converter whose tail copies the band-leg bias, so the fine range tracks
       the band step over corners.
     - vco_tune at tt, ss and ff (schematic netlists of commit f8444e5): 1.30, 1.30 and 1.33 steps,
       least overlap 23 to 25 %.
   * - d
     - Static phase error was 15.7 ps at ss and had no budget by source.
     - The dump-node follower and a REFBUF input stage that switches low, so the spine's slower edge
       moves FBBUF less.
     - doc/spe_budget.md (cp_charge, pfd_reset, retime_match at every corner) and the loop bench's
       spe at every corner. With the three-level sl_lpf, whose buffer leaks 3 nA or less (it leaked
       189 nA at ss), the sign-off run of commit 80cc78e gave 3.28, 7.46 and 2.06 ps at tt, ss and ff.
   * - e
     - Series-stack nodes carried 0.05 fF.
     - Every local net carries 0.15 fF × wscale.
     - A search of analog/ finds no 0.05 fF load left; the stack nodes of the pump, PFD, buffers,
       ring and dividers were checked net by net.
   * - f
     - The dynamic dividers forced a 2 ps step at ff and div_states never completed there.
     - Static master-slave latches in sl_div2 and sl_div68, and a one-fin output inverter on sl_div68
       so the retimer's kit flop is not met by a sharp edge.
     - div_states, 66 of 66 cases at a 5 ps step at tt, ss and ff. The loop deck at ff still needs
       3 ps on the kit flops. The divide-by-2 was later made TSPC again with a reset that drives every
       storage node (66 of 66 cases at tt, ss and ff, and at 4 ps at ss and 2 ps at ff, separate runs
       outside CI, schematic, doc/failures/div-tspc-reset.md).
   * - g
     - The ring's common-mode latch check lived on scratch decks, and sl_bbs had no bench.
     - Bench decks for both.
     - vco_latch (32 of 32 cases at every corner) and bbs (smallest lead and lag resolved, clock to
       output) at tt, ss and ff.
   * - h
     - make loop ignored signoff's exit code.
     - make loop runs the whole 60-cycle loop through signoff sim and exits with its code.
     - The Makefile.

Review of the amendment after the model, logic and flow landed
---------------------------------------------------------------

The plan was amended again once the model, the logic and the flow had landed (the loop bench's start,
a band-leg reference of its own, a wider coarse range, preset levels at the window's edges, the named
topology and the random part of the static phase error). It was then read for faults once more, with
the failing cases below worked by arithmetic from the measured figures. U1, U3, U4 and U5 are covered by the
runs named, U2 in part. An open part has its row in signoff/pending under the name given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With the band legs on a flat reference, the pump's unit current still follows the constant-gm
       law and rises about 40 % from −40 to 85 °C. A part calibrated cold at 12.8 MHz reaches about 17
       to 18 MHz hot, and one calibrated hot at 7.6 MHz falls to about 5.4 MHz cold.
     - High
     - The pump's unit current and the vhi replica come from the same flat reference, through a copy
       branch of their own.
     - sl_bias's nbias and pbias come from a copy branch on the flat reference. The model runs
       (`python3 model/power_up.py <params.json> --ramp` on fit runs of the schematic blocks at tt,
       ss and ff, with the ring's drift from the make drift run of the installed reference at each
       corner's lock point) calibrate at −40 °C and ramp to 85 °C and back at both N: lock held in
       all 12, no new search, vctrl inside the window, and the bandwidth at the ends 7.40 to 10.85 MHz;
       the 12 ramps across the supply range as well hold lock within 6.88 to 11.93 MHz
       (doc/model_runs.md). The model's ring runs on the fitted tables' pieces, so its code lies
       within one of bench model's rule.
   * - U2
     - With a band-leg current near vdd/R the range is set by the other passive pairing. At ss with R
       at 1.2, band 7 tops out at about 3.9 to 4.2 GHz, so reach fails at N = 16. At ff with R at 0.8,
       band 0 starts at 2.7 to 3.2 GHz, and band 7 reaches 8.1 to 9.7 GHz, a prescaled clock of 1.0 to
       1.2 GHz against the logic's 1 GHz.
     - High
     - The range is sized and checked at all four passive pairings. The prescaled clock stays within
       1 GHz in every band that the search, the self-test or the override can select, and the
       self-test and the override stop below a band that would pass it.
     - In part. The ring's legs were resized for the flat reference, and vco_tune meets the range
       rows at tt, ss and ff and at all four crossings. At ss_cold the points at 0.35 and 0.40 V
       could not be timed, and band 0 at 0.20 V at ff with R and C at 1.2 stops (ring_band0_stop; doc/crossings.md,
       separate runs outside CI, schematic). Rail keepers that follow the band kept band 0 running
       there but moved ss's calibration into band 6 at 0.226 V and were taken out (failure note "Ring
       range at the passive pairings"). On the ring with fine legs of 62 and 124 fins the same holds,
       with band 0 at 0.20 V at most 2.54 GHz and band 7 at 0.50 V at least 4.76 GHz (bands 1 to 7 at
       ff_rc_high). Band 7 reaches 7.04 GHz at vtop at ff, so the prescaled clock
       stays under 1 GHz in every band and no band stop was needed. Listed as
       review_u2_range_pairings.
   * - U3
     - One 64-cycle count is 31 MHz. With vlo and vhi at most 0.33 V apart the span is 17 to 20
       counts at ss and 12 to 17 at ff, a quantum of 6 to 8.5 %, and a higher Kvco moves it into
       icp's 2.5 µA step at N = 12. A 192-cycle count costs about 1.3 µs of the 4 µs lock budget.
     - Medium
     - The bandwidth rows carry one count either way and icp's step in their worst case, and the
       logic resolves the span more finely (a longer count within the lock budget, or the prescaler's
       residue) wherever that worst case leaves the 6 to 14 MHz window.
     - The span is counted over 128 cycles at vlo and vhi, and bench model's bandwidth rows take
       the span one count and the code one step either way. With k at 25.0 the fit runs at tt, ss and
       ff give 7.06 to 12.07 MHz (model, `make logic-loops`), and the logic bench's lock cases from
       power-up lock in 3.05 to 3.15 µs.
   * - U4
     - With the first loop's 15.7 ps of static phase error at ss, three sigma of the pump's random
       mismatch alone (2 to 3 ps of sigma with a 60 ps reset overlap) passes 20 ps.
     - Medium
     - The budget takes the systematic part measured now (6.77 ps at ss, loop bench, run
       settle_event, sign-off run of commit 359f8cf), keeps the reset overlap short, and sizes up the
       reference devices only where that is not enough.
     - `make spe-random`, fixed-seed runs at ss over 16 seeds of the pump's pulse-pair charge at code 19
       and 0.33 V, the replica against the retimer, and REFBUF against FBBUF (build/spe_random/run03,
       a separate run outside CI, schematic): 4.90 ps of sigma in root-sum-square, so the loop bench's
       2.10 ps at ss plus three sigma is 16.79 ps against 20 ps (doc/spe_budget.md). No reference
       device needed sizing up. Mismatch in the PFD and in sl_bias is not in the bench.
   * - U5
     - R·C1·C2/(C1+C2) is 3.9 ns, so the supply ramp's −12 mV kick on vctrl at tt takes about 21 ns
       to fall to 0.05 mV, and the ring creeps for about 50 ns. Holding every deck until then would
       cost the tt deck 5 to 13 reference cycles.
     - Medium
     - The whole deck has no operating point that ngspice finds, so each deck keeps the ramp and two
       short decks at its own voltage measure the kicks on both filter nodes, nband and pband, which
       are taken out of its initial conditions (doc/failures/loop-start-operating-point.md). The
       model starts from each deck's measured vctrl and R–C1 node at the release.
     - The loop bench's log prints each deck's start frequency error from the ring's edges beside
       the model's from its curve, and the drift of the judged cycles (README, loop results).
       doc/cpu_time.md records the decks' cost.

Review of the landed design after calibration
---------------------------------------------

Once calibration had landed, the netlists, benches and records were read against the runs, with short
DC, AC and transient runs of copies of the block decks outside CI (schematic, not kept) and the CPU of
the sign-off's own decks measured on copies of them. V1 to V5 are faults of the design and its records.
The plan was then amended ("Amendment after calibration landed"), and W1 to W5 are faults of that
amendment's first form, found by reading it against the specification and the rest of the plan. No
limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The loop bench chose between the whole settling deck and the fallback by timing its own
       open-loop decks against 30 CPU minutes. On a machine 1.8 times faster the ss settling run
       would go whole (about 28 minutes by estimate), where on this machine it takes the event-driven
       ring, so one commit gave two sets of figures.
     - High
     - The run plan is fixed by corner and never by a measured time. At tt, ss and ff the bench runs
       the settling run on the event-driven ring and dividers and the whole-transistor run from the
       lock point.
     - The loop bench's log names the same runs at each corner on any machine. The bench no longer
       times a deck to choose a run: at tt, ss and ff it made settle_event (35, 38 and 57 cycles, the
       count set by the model from the deck's own start) and whole in the clean-clone sign-off of
       commit e74d9dd, and make loop at tt gave the same run whole to the last digit.
   * - V2
     - sl_vco's fine-leg converter compares vctrl with vref, which a resistor divider sets at vdd/2,
       so at a fixed vctrl the fine legs' current moves with the supply. At ff in band 1 at 0.405 V
       the ring falls 167 MHz from 0.665 to 0.735 V (drift bench, doc/drift.md), and 94 MHz with
       vref held at 0.35 V, so the divider makes 73 MHz of the drift listed as review_s3_drift.
     - High
     - vref comes from a level that is flat over supply, or the rail keepers' supply term is removed.
       The flat reference's supply slope is then set against what remains, and the band overlap is
       widened where one slope cannot serve both ss band 5 and ff band 1.
     - make drift (benches/ring_drift.py) at all six lock points, doc/drift.md. Before the fix the
       ring drifted 1.54 to 3.61 % at four of them, 4.63 % at ss band 5 and 6.62 % at ff band 1
       (``python3 benches/ring_drift.py --out build/keep/drift_final``, a separate run outside CI,
       schematic). A diode vref flat over supply, tried in separate runs outside CI (schematic,
       doc/failures/ring-vref-supply.md), left ss band 5 and ff band 1 at 183 and 215 MHz and made
       ss band 3 fail, so it was not installed. The overlap was widened instead: fine legs of 62
       and 124 fins give about 2.2 band steps of fine range, and the band choice's margin of 9
       counts keeps each lock point at least 11 counts above vlo and 13 under vtop. At those lock
       points the worst drift is 264 MHz (ff band 1) and twice the worst and a count fits the
       least overlap at all six (``python3 benches/ring_drift.py --case CASE``, separate runs
       outside CI, schematic), so review_s3_drift has left the pending list. Kvco rose about 1.65
       times, and k moved to 22.0 to hold the bandwidth rows (doc/model.md).
   * - V3
     - model/loopcalc.py scaled vhi − vlo with R, as on the old constant-gm pump. On the flat
       reference vhi − vlo is 0.2119 V at ss and 0.2127 V at ss with R and C at 0.8, while code 31
       gives 64.6 and 97.2 µA, so the unit current goes as 1/R. The spread of the bandwidth rows and
       the code 51 of doc/crossings.md at ss_rc_low were artefacts of the old law.
     - Medium
     - The model's passive spread scales the unit current by 1/R and holds vhi − vlo, and it takes
       the ring's tables at R and C of 0.8 and 1.2 from vco_tune runs at those pairings.
     - Bench model's bandwidth rows at tt, ss and ff, and cp_currents at the codes that the rule
       gives at the pairings (doc/crossings.md). With k at 25.0 the new rule gave 5.72 MHz at N = 12
       at ss with R at 0.8 and C at 1.2 (doc/failures/model-spread-bw12-ss.md), so k moved to 27.0,
       which gives 6.48 to 11.73 MHz at N = 12 and 7.75 to 11.12 MHz at N = 16 on the same fits.
       The clean-clone sign-off of commit e74d9dd gave the same bounds, with margins of at least
       64.1°. After the fine legs were widened (V2), k = 22.0 with the band choice's margin gives
       6.75 to 12.27 MHz at N = 12 and 6.99 to 12.01 MHz at N = 16 on fits of that ring (doc/model.md).
       The pump's UP and DN stay within 6.2 % over 0.20 to 0.50 V at every code that the rule gives
       at ss, ss_rc_low, ff and ff_rc_high, against the 13.5 % at code 51 before (separate runs
       outside CI, model and schematic).
   * - V4
     - At ss, −40 °C, R and C at 1.2 and 0.665 V, inside the specification's ranges, nband and pband
       come within 0.5 mV of their end 195.7 ns after en rises, against the 200 ns bias wait. The
       power_down bench stops at ss_cold under gear.
     - High
     - A 64-cycle bias wait (about 60 ns to spare for 56 ns more lock time) or a faster slew of the
       reference's amplifier while fast is high, and the bench run under trap at a 0.1 ns step.
     - The power_down bench at ss, −40 °C, R and C at 1.2 and 0.665 V (trap, 0.1 ns) and at
       ss_cold. With the wait at 64 cycles (256 ns) nband and pband come within 0.5 mV 30.5 ns
       before the wait ends at ss, −40 °C, R and C at 1.2 and 0.665 V (trap, 0.1 ns) and 78.0 ns
       before at ss_cold (gear, 0.1 ns, because trap stops there), both from a 1 µs supply ramp
       with the first start judged only, and 40.3 ns before at ss (separate runs outside CI,
       schematic, doc/blocks.md). The wake after power-down at the cold corners is listed as
       bias_wake_cold. Lock from power-up on the model stays at 3.11 to 3.20 µs.
   * - V5
     - The specification names a self-biased constant-gm reference. The band legs and the pump run
       from a flat reference of about vdd/R that the constant-gm core only biases, and neither
       signoff/pending nor the block table said so.
     - Medium
     - The departure is written down in signoff/pending and in the README's block table, with the
       ring's drift on the constant-gm current that made the change.
     - signoff/pending row bias_topology and sl_bias's row in the README's block table. Both state
       the departure with the ring's drift of 39.8 to 43.8 % from −40 to 85 °C at a fixed band and
       vctrl on the constant-gm current (``make drift`` on the constant-gm sl_bias of commit
       80cc78e, a separate run outside CI, schematic, doc/drift.md).
   * - W1
     - The amendment's first budget of 150 CPU minutes could not be met. Outside the loop bench the
       sign-off costs 99 to 111 CPU minutes on this machine, the two loop runs about 4,000 CPU s a
       corner, and a linear loop from a 10 ps start comes within 0.5 ps of settled only after 51 to
       72 cycles, so ending the settling run early saves little.
     - High
     - The settling run ends early only where the model from the deck's own start shows it settled.
       The fallback deck keeps only what the loop sees, each fault is aimed at the shortest bench
       that catches it, and the flow's settings are trimmed. The budget is 45 minutes of wall time
       and 200 CPU minutes on this 8-core machine, with 30 and 100 as the aim.
     - .ci/run prints its wall time and total CPU, and doc/cpu_time.md names each bench's critical
       path. Before these changes the clean-clone sign-off of commit 71bda10 took 4,595 s and
       21,357 CPU s. The clean-clone sign-off of commit e74d9dd took 3,654 s and 17,960 CPU s,
       still over the budget, with three attempts recorded in doc/cpu_time.md. On the present
       machine the clean-clone sign-off of commit 81c211a took 2,594 s and 11,293 CPU s, within
       the budget but not the aim and with two minutes to spare (listed as cpu_budget).
   * - W2
     - A 5 ps step cap was judged on short stretches. Whole decks stopped at 5 ps (tt after 47 ns,
       and at ss the fallback deck wrote a repeated time point that the waveform reader refuses),
       and a stopped run repeated at the finer step costs 1.45 times its 4 ps cost.
     - Medium
     - 5 ps only at a corner where two full-length runs at that step hold, a refused waveform counts
       as a stop, and ff stays at 3 ps.
     - The loop bench's log prints the step of every run. The step stays fixed by corner, 4 ps at tt
       and ss and 3 ps at ff, and no run of the clean-clone sign-off of commit e74d9dd stopped. A 5 ps
       cap was not taken, because two full-length runs at 5 ps have not been made at any corner.
       After the ring's fine legs were widened the whole deck at ff went to 2 ps, because at 3 ps
       run whole strayed 20.7 % from the model after the phase step (6.0 % at 2 ps), while the
       event-driven deck keeps 3 ps there (doc/failures/loop-ff-step-noise.md).
   * - W3
     - The middle of vlo and vhi is no flat vref. It moves 31 mV from 0.665 to 0.735 V against the
       divider's 35 mV, so it removes only about 8 of ff band 1's 73 MHz. ff band 1 wants a
       reference supply slope of 11 % or more and ss band 5 about 4 %, against the flat reference's
       8.2 %.
     - Medium
     - vref comes from a level that is flat over supply, or the rail keepers' supply term is
       removed. Otherwise the band overlap widens.
     - make drift (benches/ring_drift.py) at all six lock points, doc/drift.md. The middle of vlo
       and vhi was not built. The diode vref moved 5.6 mV over the supply range but did not help,
       because the two ends want opposite supply terms (doc/failures/ring-vref-supply.md), so the
       overlap was widened instead (see V2), and twice the worst drift and a count now fits it at all
       six lock points (doc/drift.md).
   * - W4
     - Band 0 stops at 0.20 V at ff with R and C at 1.2, so vco_tune withholds its figures there and
       the fit refuses a band with too few periods. With the ring's tables taken at the pairings,
       bench model would fail at ff.
     - High
     - The table at that pairing holds the bands that the search can keep there and marks the rest
       as stopped, and a stopped band does not fail bench model.
     - Bench model at ff. With the tables at R and C of 1.2, band 0 is marked stopped at 0.093 to
       0.409 V and band 1 at 0.198 V, the search ends in band 4 at N = 12 and band 7 at N = 16, and
       bench model passes at ff (``signoff sim signoff/scilane.toml model --corner ff``, a separate
       run outside CI, model on the schematic blocks).
   * - W5
     - The transistor step run started 10 ps off and stepped the reference after ten cycles while
       the error was still 1.1 ps, so the locked cycles that the power and spur rows name did not
       exist, and at tt the static phase error would have moved onto the event-driven ring.
     - High
     - The whole-transistor run starts at the lock point: ten locked cycles give the static phase
       error, power and spur, a 10 ps reference phase step gives the count, the correction and the
       phase agreement over ten cycles, and a 1 % frequency step then gives the frequency agreement.
     - The loop bench's whole-transistor run at tt, ss and ff (clean-clone sign-off of commit
       e74d9dd, schematic). Its ten locked cycles spanned 1.03, 0.56 and 1.84 ps at the PFD and gave a
       static phase error of 1.09, 1.99 and 0.13 ps, a power of 2.29 mW and a spur of −73.6 dBc at tt.
       After the phase step the correction was 87.3, 81.8 and 87.6 % and the phase agreement 9.3,
       7.2 and 8.1 %, and after the frequency step the agreement was 2.2, 0.6 and 1.7 %. The locked
       cycles still recover from a start up to 0.5 ps off (start_frequency_timing).
