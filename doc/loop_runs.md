# Whole-loop runs at every corner

The runs below are `make loop` at ss and ff on the schematic netlists of commit f8444e5, with the loop
bench of that commit. The netlists have changed since: sl_pll in commits 383d391 and 80cc78e, sl_bias
(the vtop replica and the 80 kΩ vhi resistor), sl_lpf (the three-level preset buffer) and sl_bbs (the
delayed clock that centres the sampler) in 80cc78e, and sl_spine (eight-fin inputs) in 3e7121f. A rerun
of `make loop` at ss and ff on the present netlists is open, so these figures do not describe the loop
as it stands.

`make loop CORNER=…` runs the whole 60-cycle transistor loop (bench loop_whole of benches/blocks.toml,
the loop bench with the fallback turned off). The sign-off takes the fallback at ss and ff, so these
runs are recorded here.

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
