# Logic bench

The logic bench closes the real logic (rtl/, top sl_logic) around the loop model from power-up, with C1
at 0 V (tb/scilane_top.sv, model described in doc/model.md). Each case is one run of tb/logic_tb.sv in
Icarus, chosen by plusargs, and tb/logic_bench.py builds the case list, runs two cases side by side,
reads each case's checks and prints the figures. Every run is bounded in reference cycles, so a hung
case ends the same on every machine.

The loops are typed in from the model bench's fits at tt, ss and ff (tests/cases/logic_loop_tt.json and
the others, schematic blocks). vtop is the upper edge of the pump's window and vhi is the fitted level,
until sl_bias reports its new levels. At ss that vhi (0.543 V) lies above vtop (0.518 V). The preset
buffer's drive (150 µA, 3 mS) and the band legs' error when fast falls (0.5 %, 30 µs) are stated values.

## Cases

| Cases | Loops | Passes when |
|---|---|---|
| lock at N = 12 and N = 16, 250 MHz, band legs 0.5 % off when fast falls | tt, ss, ff | lock declared within 4 µs, no cal_fail, no flag over 128 cycles in lock, vctrl inside the pump's window |
| reference on the bottom edge of the band that holds the nominal target, and 0.05, 0.45, 0.55, 0.7 and 0.95 of a band step above it, both N | tt, ss, ff | lock within 20 µs, no cal_fail, no flag, vctrl inside the window |
| reference 3 % beyond band 7 at vtop | tt, ss, ff | cal_fail, and no lock |
| sampler offset +10 ps and −10 ps, both N | tt | lock within 4 µs, and the sampler's bit at 1 (then 0) over the last 64 of 256 cycles in lock |
| reference half a step inside band 0 and half a step below it, both N | tt | lock in band 0, then cal_fail |
| 1 % reference frequency error of each sign, both N, from every accumulator value of the lock rule (\|acc\| ≤ 1 count), and from all eight prescaler phases where acc starts a count on the far side of the flag | tt | loss of lock flagged within 256 reference cycles |
| 10,000 cycles in lock at N = 16 | tt | no flag, vctrl inside the window |

For a frequency-error case the loop is held 256 cycles in lock first, so the ring sits at the locked
frequency. The accumulator is then set to the case's value, the PFD is held (the loop is opened) and
the reference period moves by 1 %. The flag is the logic's lol output.

## Figures

The bench printed these in its last run, with 98 cases (model, typed-in loops, 3.4 CPU minutes and
1.8 minutes of wall time with two cases side by side).

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 6 | 0 |
| logic.cases | 98 | at least 6 |
| logic.detect_cycles | 271 | 256 |
| logic.false_flags | 0 | 0 |
| logic.locked_cycles | 16,400 | at least 10,000 |
| logic.x_outputs | 0 | 0 |

Lock from power-up took 2.27 µs (N = 12) and 2.20 µs (N = 16) at tt, 2.57 and 2.84 µs at ss, and
2.17 µs at both N at ff. The slowest lock of any case was 3.81 µs, at tt with the reference inside band 0
at N = 16, where band 0 must be counted after the search. Every placement across a band step locked in
a band that holds the reference, with vctrl between 0.313 and 0.484 V in lock, except the two below.

## Listed misses

At N = 12 the monitor can take more than 256 cycles. With acc at one count on the far side and the
prescaler at its worst phases, it flagged after 261 to 271 cycles (four cases at tt). The flag needs
four counts of slip from there, and a 1 % error at N = 12 slips 0.015 counts a cycle, so the flag
cannot come before 267 cycles at the worst phase, plus the crossing's latency. At N = 16 the same
starts flagged within 206 cycles.

At ss, N = 12 lands in band 0, so the placements there sit at the bottom of the whole range. With the
reference on band 0's edge and 0.05 of a step above it, the count at vlo is not a count below the
target, and calibration raises cal_fail as the band-0 rule requires. Whether such a reference is to
lock is open.

Lock is declared from the accumulator alone while the phase is still settling. At tt, N = 12, the PFD
error was 194 ps 16 cycles after lock was declared and fell below 2 ps 128 cycles after it.
