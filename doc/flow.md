# Logic flow

The logic (rtl/, top sl_logic) is placed and routed by the kit's stock OpenROAD flow (ORFS, platform
asap7) through one script, flow/run.sh. The script copies the RTL and flow/ into a fresh build/flow,
runs the flow's own Makefile there up to the final report, and then prints the figures through
flow/report.py. The flow's `make lvs` fails as installed, so the run stops before it. A failed step or
a missing or unreadable report makes the command exit non-zero.

```
bash flow/run.sh
```

## Settings

| Setting | Value |
|---|---|
| HDL front end | Yosys with read_slang (SYNTH_HDL_FRONTEND = slang) |
| Synthesis corner | CORNER = WC (slow Liberty, 0.63 V, 100 °C) |
| Timing corners | CORNERS = slow fast, with the WC and BC NLDM libraries (RVT) |
| Floorplan | CORE_UTILIZATION = 40 %, aspect ratio 1, CORE_MARGIN = 2 µm |
| Placement density | 0.55, which the placer raises to the padded cells' own 0.57 |
| Cell padding | one site either side, in global and detailed placement |
| Timing repair | after the clock tree (SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl) |
| Hold margin | HOLD_SLACK_MARGIN = 20 ps |
| Routing layers | M2 to M7, clock nets M4 to M7 (the platform's) |
| Fill | the platform's filler and decap cells, after detailed routing |
| Reports | no metrics (SKIP_REPORT_METRICS = 1) and no IR-drop analysis (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty) |
| Threads | NUM_CORES = 2 |
| Temporary files | TMPDIR = /tmp, because Yosys's abc hangs on a long one |

The flow times both corners in one session at every step after synthesis. flow/post_cts.tcl reads
the SDC again once the tree is built, so that the port delays count from the mean clock arrival at
the registers, and then repairs setup and hold and legalises the placement. flow/final_report.tcl
runs at the end of the final report, after the flow has extracted the routed layout with OpenRCX
and read the result back. It writes the worst setup and hold slack of each corner (6_corners.rpt)
and the constraints as the timer holds them (6_final.sdc, by write_sdc). The slack therefore comes
from the extracted layout's parasitics.

Nothing reads the flow's own metrics or its IR-drop maps, so both are left out to save CPU time
(see CPU time below).

## Constraints

flow/constraint.sdc is in ps and fF.

| Item | Value |
|---|---|
| ref_logic | 4.0 ns (250 MHz) |
| presc_q | 1.0 ns, the ring's 8 GHz ceiling at ff divided by 8 |
| Uncertainty | 50 ps setup, 20 ps hold |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Register port inputs | 0 to 1.0 ns after ref_logic's mean arrival |
| Outputs | 0 to 1.0 ns after ref_logic's mean arrival, 2 fF load |
| Input drivers | BUFx2_ASAP7_75t_R |

The ring count crosses from presc_q to ref_logic in Gray code through two flops. Only the skew between
its bits matters there, so the crossing is bounded at one presc_q period with the clock latency left
out, and it has no hold check. The reset and the sampler's bit (bbs_q) are asynchronous and meet a
synchroniser first, so they keep the same bound and no hold check.

Synthesis merges the top flop of the Gray count with the top flop of the binary count, because both
hold the same bit. The crossing's top bit therefore leaves ring_count.binary[5], still straight from a
flop, so the Gray property holds.

## Figures

| Figure | Value | Limit |
|---|---|---|
| flow.setup_slack_ns | 0.5329 | at least 0 |
| flow.hold_slack_ns | 0.0142 | at least 0 |
| flow.derate_pct | 5.00 | at least 5 |
| flow.route_violations | 0 | 0 |
| flow.ring_period_ns | 1.0000 | at most 1.0 |
| flow.ref_period_ns | 4.0000 | at most 4.0 |

These come from the routed and extracted layout of the logic, timed in the flow's own final report,
in a separate run outside CI of `/usr/bin/time -v bash flow/run.sh` with the settings above, on the
RTL of commit 302b2f6 with BIAS_WAIT = 64 in sl_sequencer. The same command on the settings and RTL of
commit 302b2f6 (BIAS_WAIT = 50, metrics and IR-drop analysis on) gave 0.5389 ns of setup slack and
0.0155 ns of hold slack, with no router violation. Earlier runs gave 0.5365 and 0.0174 ns (commit
3e7121f and the sign-off run of commit 359f8cf), and earlier runs with one and with two threads
gave the same figures.

In both runs the worst hold figure is at the fast corner (14 to 18 ps) and the worst setup figure at
the slow one. With the planted fault (tests/faults/flow_one_corner.patch, applied to a copy of the
project with these settings) the flow timed only the fast corner, 6_corners.rpt held its two lines
(754.1 and 17.7 ps), and the report printed no slack and said that setup_slack_ns and hold_slack_ns
are unmeasured, so the setup_slack row fails as before. That was a separate run outside CI of
`bash flow/run.sh` in the patched copy.

flow.derate_pct is the smaller of the early and late derates, taken over the slow and fast corners.
A corner that is missing from 6_corners.rpt was never timed and had no derate applied, so the figure
is then 0 and fails, and no slack is printed. A corner with only one of its two slacks, or a corner of
another name, counts as an unreadable report.

## CPU time

Detailed routing takes most of the flow's CPU time. The router's first two passes rip up and reroute
every net whatever the count of violations, so each costs about the same, and the later passes touch
only the regions with violations. The router stops after the first pass with no violation, which in
every finished run here was the fourth. Every other step costs 2 to 78 CPU s, of which about 8 go to
loading the design and the Liberty files of both corners. The table gives the two whole runs above
by step, read from the flow's own logs (CPU s, user and system), on a machine shared with other
jobs.

| Step | Commit 302b2f6 | Trimmed settings |
|---|---|---|
| Synthesis | 20 | 22 |
| Floorplan, taps, power grid | 40 | 38 |
| Placement | 91 | 81 |
| Clock tree and timing repair | 35 | 34 |
| Global routing and its repair | 78 | 71 |
| Detailed routing | 703 | 1,146 |
| Fill, GDS merge and final report | 48 | 46 |
| Whole run (/usr/bin/time) | 1,045 CPU s, 11.2 min of wall time | 1,474 CPU s, 16.9 min of wall time |
| Router passes, CPU s (violations after each) | 282 (542), 275 (49), 72 (23), 15 (0) | 459 (670), 428 (55), 162 (15), 24 (0) |
| Load average, where sampled | about 2 at the start | 7 to 11 |

The trimmed run cost more, and nearly all of the difference is in the router, whose first pass did
much the same work in both runs yet took 459 CPU s against 282. The machine was far more loaded in
the second run, and the CPU time of the same work rises with the load, so whole runs taken at
different times do not measure the trim. The trim was measured on the steps up to global routing
instead, with both settings on the same RTL (BIAS_WAIT = 64) run side by side at one thread each, in
separate runs outside CI of the ORFS Makefile's `grt` target with NUM_CORES=1. Those took 296 CPU s
with the settings of commit 302b2f6 and 242 CPU s with the trimmed ones, a saving of 54 CPU s (18
%), mostly in the floorplan, placement, clock tree and global routing steps, where the metrics had
cost 6 to 11 CPU s each. The final report took about 6 s less in the whole runs above. The flow as a
whole therefore saves about one CPU minute a run, or two in the sign-off with its fault run, and the
router's cost is unchanged.

| Trial | Router passes, CPU s (violations after each) | Kept |
|---|---|---|
| Core at 60 %, density 0.72 (the placer raised it to 0.87) | 294 (636), 346 (84), 226 (55), stopped there | no |
| Routing layers up to M5, trimmed reports, one thread | 306 (579), 369 (70), 123 (28), 22 (0), 822 in all, and 1,176 CPU s and 20.8 min of wall time for the whole run at a load of 9 to 11 | the reports only |
| One thread, rerouted from the clock tree of the run of commit 302b2f6 (BIAS_WAIT = 50) | 318 (542) for the first pass, against 282 at two threads | no |

The trials were separate runs outside CI of the ORFS Makefile with the flow's files and the changed
setting, one thread each, two side by side, on the RTL with BIAS_WAIT = 64 unless the table says
otherwise. The smaller die saved no router time, because a pass's cost goes with the nets and their
pins more than with the area, and the denser placement left more violations for the third pass.
Limiting routing to M5 changed the placement a little and did not make the passes cheaper, so the
platform's M7 stays. Nothing is routed on M6 or M7 in any of the runs. One thread saves some CPU
time in the multi-threaded steps, but on a loaded machine the whole run took 21 of the bench's 25
minutes, so the script keeps two. The fill stays as well, because it costs about 10 CPU s and the
GDS would otherwise have gaps in its rows. Earlier trials found that the cell padding cut pin access
from 70 to 105 CPU s a pass to 29 to 40, and that a 30 % core with a density of 0.45 left more
violations after the first pass at the same cost.

The run of the fault's patched copy took 1,234 CPU s and 14.0 min of wall time.

| Layout | Value |
|---|---|
| Die | 1,159 µm² (34.05 µm square) |
| Core area | 890.1 µm² |
| Cell area | 400.8 µm², 45 % of the core |
| Cells | 3,441 without fill: 397 flops, 1,718 multi-input gates, 391 inverters, 209 repair buffers, 51 clock buffers and inverters, 399 ties, 276 taps |
| Fill cells | 5,738 |

The counts are from the final report of the trimmed run.

## Picture

doc/logic_routed.png shows the routed block, M1 in grey and M2 to M7 in colour. It is generated by
flow/image.py from the run's build/flow 6_final.gds with KLayout's Python module in batch mode (the
whole hierarchy, 600 by 600 pixels), with the run's name in the title:

    $PYTHON_EXE flow/image.py build/flow/results/asap7/sl_logic/base/6_final.gds doc/logic_routed.png \
      --label "RUN, routed layout"

The picture in doc/ is from the trimmed run above (RTL of commit 302b2f6 with BIAS_WAIT = 64).
