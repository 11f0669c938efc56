# Whole-loop runs at every corner

`make loop CORNER=…` runs the loop bench with the settling run on the whole transistor deck for all 60
reference cycles (run settle, bench loop_whole of benches/blocks.toml), beside the same
whole-transistor run from the lock point that the sign-off makes (run whole). The sign-off's settling
run takes the event-driven ring and dividers at every corner (run settle_event), so the whole 60-cycle
deck is recorded here.

## tt on the netlists of commit 6b9bf8e

The run below is `signoff sim benches/blocks.toml loop_whole --corner tt --out build/keep/make_loop_tt`
(the command of `make loop CORNER=tt`), a separate run outside CI on the schematic netlists of commit
6b9bf8e (fine legs of 62 and 124 fins, k at 22.0, the band choice's margin of 9 counts), with the pump
at code 14. It took 2,577 CPU s of ngspice, 1,470 of them in run settle (247.8 ns at a 4 ps cap) and
803 in run whole. Beside it are the sign-off's two runs at tt from the clean-clone `bash .ci/run` of
commit 81c211a, whose netlists and benches are the same.

| Figure | Limit | make loop, settle | make loop, whole | sign-off, settle_event | sign-off, whole |
|---|---|---|---|---|---|
| Lock, peak-to-peak at the PFD over the last 20 cycles (ps) | ≤ 5 | 0.187 | | 0.301 | |
| Cycles run | | 60 | 31 | 38 | 31 |
| Count error (cycles) | 0 | | 0 | | 0 |
| Correction within 10 cycles (%) | ≥ 20 | | 79.2 | | 79.2 |
| Static phase error, pin to last tap (ps) | ≤ 20 | 0.50 | 0.55 | | 0.55 |
| Model agreement, phase step (%) | ≤ 20 | 19.5 (settling) | 2.5 | 6.6 (settling) | 2.5 |
| Model agreement, frequency step (%) | ≤ 20 | | 1.3 | | 1.3 |
| Loop and spine power (mW) | ≤ 12 | 2.26 | 2.26 | | 2.26 |
| Reference spur at the last tap (dBc) | stretch ≤ −35 | −96.8 | −59.9 | | −59.9 |
| Settled error at the PFD, transistors and model (ps) | | +1.33, −0.68 | | −0.27, −0.77 | |
| Drift of that error over the judged cycles (ps a cycle) | | +0.010 | | +0.005 | |
| CPU of the run (s) | | 1,470 | 803 | 500 | 960 |

Run whole is the same run as the sign-off's to the last digit. Run settle settles from 10.48 ps to
+1.16 ps by cycle 29 and then creeps up by 0.01 ps a cycle to +1.42 ps, while the model from the same
start settles to about −0.7 ps, so on the whole deck the two lie 2.0 ps apart and the settling
agreement is 19.5 % of the peak. On the event-driven deck they lie 0.5 ps apart. The whole deck's own
settled error also explains run whole's locked cycles: they start at −1.52 ps, near the model's
settled error that the run aims at, and rise toward +1.26 ps over ten cycles, toward where run settle
ends. Both are listed under model_settled_tt and start_frequency_timing. The static phase error from
pin to last tap stays 0.5 ps in both runs, against 20 ps.

## tt on the netlists of commit e74d9dd

The run below is `signoff sim benches/blocks.toml loop_whole --corner tt --out build/lead/make_loop_tt`
(the command of `make loop CORNER=tt`), a separate run outside CI on the schematic netlists of commit
e74d9dd, with k at 27.0 and the pump at code 26. It took 5,210 CPU s of ngspice, 3,131 of them in
run settle (247.8 ns at a 4 ps cap, 3,600 s of wall time) and 1,674 in run whole. Beside it are the
sign-off's two runs at tt from the clean-clone `bash .ci/run` of the same commit.

| Figure | Limit | make loop, settle | make loop, whole | sign-off, settle_event | sign-off, whole |
|---|---|---|---|---|---|
| Lock, peak-to-peak at the PFD over the last 20 cycles (ps) | ≤ 5 | 0.555 | | 0.636 | |
| Cycles run | | 60 | 31 | 35 | 31 |
| Count error (cycles) | 0 | | 0 | | 0 |
| Correction within 10 cycles (%) | ≥ 20 | | 87.3 | | 87.3 |
| Static phase error, pin to last tap (ps) | ≤ 20 | 1.31 | 1.09 | | 1.09 |
| Model agreement, phase step (%) | ≤ 20 | 10.0 (settling) | 9.3 | 4.9 (settling) | 9.3 |
| Model agreement, frequency step (%) | ≤ 20 | | 2.2 | | 2.2 |
| Loop and spine power (mW) | ≤ 12 | 2.29 | 2.29 | | 2.29 |
| Reference spur at the last tap (dBc) | stretch ≤ −35 | −80.2 | −73.6 | | −73.6 |
| Settled error at the PFD, transistors and model (ps) | | −0.92, −0.95 | | −0.88, −1.25 | |
| Drift of that error over the judged cycles (ps a cycle) | | +0.029 | | −0.000 | |
| CPU of the run (s) | | 3,131 | 1,674 | 843 | 1,514 |

Run settle settles from 10.6 ps to −1.51 ps by cycle 26 and then creeps back toward −0.65 ps at 0.03 ps
a cycle over the judged cycles, which the model from the same start follows (−0.95 against −0.92 ps
settled, 10.0 % of the peak apart). The whole deck therefore settles more slowly than the
event-driven one, whose 0.5 ps point the model put at cycle 15. Run whole starts 0.46 ps under the
model's settled error, so its ten locked cycles still recover by 1.0 ps (−1.44 to −0.41 ps at the
PFD), as the model from its start does (−1.44 to −0.33 ps); this is listed under
start_frequency_timing.

## ss and ff on older netlists

The runs below are `make loop` at ss and ff on the schematic netlists of commit f8444e5, with the loop
bench of that commit. The netlists have changed since: sl_pll in commits 383d391 and 80cc78e, sl_bias
(the vtop replica and the 80 kΩ vhi resistor), sl_lpf (the three-level preset buffer) and sl_bbs (the
delayed clock that centres the sampler) in 80cc78e, and sl_spine (eight-fin inputs) in 3e7121f. A rerun
of `make loop` at ss and ff on the present netlists is open, so these figures do not describe the loop
as it stands.

That bench ran every figure on its 60-cycle settling deck and had no whole run from the lock point.

| Figure | Limit | ss | ff | Run |
|---|---|---|---|---|
| Lock, peak-to-peak over the last 20 of 60 cycles (ps) | ≤ 5 | 0.58 | 1.09 | settle |
| Count error (cycles) | 0 | 0 | 0 | settle |
| Correction within 10 cycles (%) | ≥ 20 | 85.7 | 91.3 | settle |
| Static phase error, pin to last tap (ps) | ≤ 20 | 14.5 | 4.62 | settle |
| Model agreement, phase step (%) | ≤ 20 | 71.0 | 44.1 | model against settle |
| Model agreement, frequency step (%) | ≤ 20 | 1.5 | 4.0 | model against step |
| Loop and spine power (mW) | | 1.84 | 2.75 | settle |
| Reference spur at the last tap (dBc) | | −64.3 | −65.5 | settle |
| Lock voltage (mV), band, pump code | | 243, 3, 35 | 264, 5, 34 | open-loop search |
| CPU of every ngspice run (s) | | 5,039 | 6,816 | |

Both are `signoff sim benches/blocks.toml loop_whole --corner ss` (and ff) on commit f8444e5's netlists
(schematic), with the loop bench of that commit, before its lock search took out the supply ramp's kick
on vctrl (about 1 mV at ss, none at ff). ff ran at a 3 ps step. At ss the settled error at the PFD was
−12.0 ps and still moving by 0.03 ps a cycle. The model of that commit had no filter leakage, which is
most of this corner's static error (doc/failures/lpf-preset-leakage.md). At ff the error reached −6.2 ps
at cycle 24 and came back to −3.8 ps by cycle 60, still moving 0.06 ps a cycle. Those netlists have
changed since, and a rerun on the present ones is open.
