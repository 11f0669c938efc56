# Self-test

The self-test is part of the calibration logic (rtl/sl_bist.sv, with a sweep state in the sequencer).
Writing a one to BIST_CONTROL[0] starts it from any state after the bias wait. The sequencer presets
vctrl to vlo and counts all eight bands there over the usual 64-cycle window, then does the same at
vtop. It then calibrates as it does after reset, which forms the gain span and the pump code of the
band it chooses, and releases the loop. Once lock is declared the self-test waits 192 cycles, because
lock is declared while the phase still settles, and sums the sampler's bit over the next 64 cycles.
Last, it moves the band four steps (the top band bit is inverted), which no lock point in the window
can follow, and counts the cycles until the monitor flags the loss of lock. The move is taken back at
the flag, or after 255 cycles without one, and the sequence then searches and locks again as after
any loss of lock.

A self-test takes 8 to 9 µs on the model. Its results stay readable until the next start. A
recalibration request or a change of N during the sweep ends the sweep early, and the counts not yet
taken keep their old values. The sweep's state reads 14 in STATUS[11:8].

## Registers

| Address | Register | Access | Fields | Reset |
|---|---|---|---|---|
| 0x9 | BIST_CONTROL | rw | [0] start (write 1, reads 1 while running), [6:4] band that BIST_COUNT_VLO and BIST_COUNT_VTOP return | 0 |
| 0xA | BIST_COUNT_VLO | r | [8:0] the selected band's count at vlo | 0 |
| 0xB | BIST_COUNT_VTOP | r | [8:0] the selected band's count at vtop | 0 |
| 0xC | BIST_STATUS | r | [0] done, [1] lock declared and held through the sampler's 64 cycles, [2] loss of lock flagged, [3] sampler sign (1 when at least 32 of the 64 bits are 1), [15:8] cycles from the band move to the flag | 0 |
| 0xD | BIST_SAMPLER | r | [6:0] ones of the sampler's bit in the 64 cycles | 0 |
| 0xE | BIST_SPAN | r | [8:0] count at vhi minus count at vlo, [14:12] band, both at the self-test's lock | 0 |

## Bench

tb/bist_bench.py runs the self-test in Icarus on the real logic around the loop model (tb/bist_tb.sv
inside tb/scilane_top.sv), with the loops typed in from the tt, ss and ff fits that the logic bench
uses. Each loop runs twice from power-up at 250 MHz: at N = 16 with the model's sampler offset at
+10 ps, where the sign must read 1, and at N = 12 with −10 ps, where it must read 0. The self-test is
started once the first calibration has ended, and every result is read through the register port.

| Item | Passes when |
|---|---|
| band b at vlo, band b at vtop | the count lies within 1.5 counts of the fitted curve at that level (f × 64 × 4 ns / 8) |
| self-test done | done within 5,000 reference cycles of the start |
| span | within 2 counts of the fitted curve's span from vlo to vhi in the band reported |
| lock | lock declared and held through the sampler's window |
| sampler sign | the sign that the offset sets, read in lock |
| forced loss of lock | flagged |

A window's two partial cycles leave less than a count, and the half count beyond that covers the
preset's last settling. The bench prints every item with its figures, then `items`, `count_error`
(the largest distance of any count from the curve) and, last, `failures`.

`make bist` also runs the sampler's block bench on transistors at tt (bbs, about a minute), which sweeps
the data edge through the sampler and reports where its bit changes sign. The band counts are not run on
transistors, because the whole loop costs 42 to 58 CPU seconds a reference cycle on this machine
(doc/cpu_time.md), so one count with its settle is close to an hour and the sweep of sixteen is most of
a day.

## Figures

These are the model's, from a separate run outside CI of `python3 tb/bist_bench.py` on the loops typed
in from the fits of the schematic blocks. The clean-clone run of commit 359f8cf ran the same bench in
`make test` with 0 failures.

| Figure | Value | Limit |
|---|---|---|
| bist.items | 126 | |
| bist.count_error | 0.97 counts | 1.5 |
| bist.failures | 0 | 0 |

The cycles from the band move to the flag were 7 to 9 in every run, and every run read 64 ones at
+10 ps and none at −10 ps. The chosen bands were 3 (N = 16) and 1 (N = 12) at tt, 3 and 0 at ss, 4
and 2 at ff.
