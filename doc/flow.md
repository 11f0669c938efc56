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
| Placement density | 0.55 |
| Cell padding | one site either side, in global and detailed placement |
| Timing repair | after the clock tree (SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl) |
| Hold margin | HOLD_SLACK_MARGIN = 20 ps |
| Threads | NUM_CORES = 2 |
| Temporary files | TMPDIR = /tmp, because Yosys's abc hangs on a long one |

The flow times both corners in one session at every step after synthesis. flow/post_cts.tcl reads
the SDC again once the tree is built, so that the port delays count from the mean clock arrival at
the registers, and then repairs setup and hold and legalises the placement. flow/final_report.tcl
runs at the end of the final report. It writes the worst setup and hold slack of each corner
(6_corners.rpt) and the constraints as the timer holds them (6_final.sdc, by write_sdc).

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
| flow.setup_slack_ns | 0.5365 | at least 0 |
| flow.hold_slack_ns | 0.0174 | at least 0 |
| flow.derate_pct | 5.00 | at least 5 |
| flow.route_violations | 0 | 0 |
| flow.ring_period_ns | 1.0000 | at most 1.0 |
| flow.ref_period_ns | 4.0000 | at most 4.0 |

These come from the routed layout of the logic with the self-test (rtl/sl_bist.sv), timed in the flow's
own final report, in a separate run outside CI of `bash flow/run.sh` with the cell padding on the RTL of
commit 3e7121f. The sign-off run of commit 359f8cf, on the same RTL and flow, printed the same figures.
Which parasitics that report uses was not checked. Without the self-test the same flow gave 0.5418 ns of
setup slack and 0.0177 ns of hold slack (RTL of commit 9918d58), and without the padding as well 0.5395
and 0.0178 ns, as the sign-off run of commit 80cc78e did. Runs with one and with two threads gave the
same figures.

flow.derate_pct is the smaller of the early and late derates, taken over the slow and fast corners.
A corner that is missing from 6_corners.rpt was never timed and had no derate applied, so the figure
is then 0 and fails, and no slack is printed. A corner with only one of its two slacks, or a corner of
another name, counts as an unreadable report.

Detailed routing takes most of the flow's CPU time. Its first two iterations took about three CPU
minutes each, whatever the count of violations, and the third about one. Pin access, which the
global router and the detailed router each run, took 70 to 105 CPU seconds each time without the
padding and 29 to 40 with it. Every other step takes 6 to 30 seconds, of which about 7 go to loading
the design and the Liberty files of both corners. The table gives the cost of whole runs, measured
with /usr/bin/time on a machine shared with other jobs.

| Run | Threads | Wall time | CPU time | Router iterations (violations) |
|---|---|---|---|---|
| without padding, two runs | 2 | 10.1 and 10.9 min | 14.9 and 16.9 min | 276, 21, 12, 0 |
| with padding, two runs | 2 | 9.0 and 9.3 min | 13.1 and 13.5 min | 273, 17, 5, 0 |
| with padding | 1 | 12.8 min | 12.8 min | 273, 17, 5, 0 |
| with padding and the self-test, machine fully loaded | 2 | 17.3 min | 20.2 min | not read |

One thread saves little CPU time and costs almost four minutes of wall time, so the script keeps
two. A trial at 30 % utilisation and a placement density of 0.45 left 359 violations after the first
iteration at the same cost as 40 % and 0.55, so it was not kept.

In the run without the self-test, the worst setup path was the ring count's own increment in the
presc_q domain at the slow corner, and the worst hold figure the removal check of the reference
domain's reset synchroniser at the fast corner. The counts below are from the run with the self-test.

| Layout | Value |
|---|---|
| Die | 1,128 µm² |
| Core area | 859.8 µm² |
| Cell area | 387.5 µm², 45 % of the core |
| Cells | 3,344 without fill: 380 flops, 1,690 multi-input gates, 365 inverters, 208 repair buffers, 48 clock buffers and inverters, 382 ties, 271 taps |
| Fill cells | 5,551 |

## Picture

doc/logic_routed.png shows the routed block, M1 in grey and M2 to M7 in colour. It is generated by
flow/image.py from the run's build/flow 6_final.gds with KLayout's Python module in batch mode (the
whole hierarchy, 600 by 600 pixels), with the run's name in the title:

    $PYTHON_EXE flow/image.py build/flow/results/asap7/sl_logic/base/6_final.gds doc/logic_routed.png \
      --label "RUN, routed layout"

The picture in doc/ is from the run outside CI above (RTL of commit 3e7121f). It was drawn before the
title was added, so the run's name stands in its captions only.
