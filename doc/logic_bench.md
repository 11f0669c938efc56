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

The sign-off run of commit 80cc78e (bench logic, model, typed-in loops carrying the vlo, vhi and vtop of
the three-level sl_bias) printed these, with 98 cases.

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 3 | 0 |
| logic.cases | 98 | at least 6 |
| logic.detect_cycles | 238 | 256 |
| logic.false_flags | 0 | 0 |
| logic.locked_cycles | 16,272 | at least 10,000 |
| logic.x_outputs | 0 | 0 |

Lock from power-up took 2.27 µs at tt, 2.57 µs at ss and 2.84 µs at ff, worse of N = 12 and 16 (bench
model on the same run's fits). The slowest lock of any case in an earlier run of the bench was 3.81 µs,
at tt with the reference inside band 0 at N = 16, where band 0 must be counted after the search.

## Listed misses

At ss the three preset levels sit at 0.237, 0.472 and 0.477 V, so vlo to vtop spans only 0.24 V of the
pump's 0.168 to 0.518 V window. A band's reach from vlo to vtop then falls short, and three references
raise cal_fail: ss_n12_band0_edge, ss_n12_band0_step0.95 and ss_n16_band3_step0.05. At ss, N = 12 lands
in band 0, where the band-0 rule also asks for a count to spare below the target
(doc/failures/logic-band0-edge.md).

The monitor first flagged at |acc| ≥ 3 counts and took 261 to 271 cycles at N = 12 in four cases with
acc a count on the far side of the flag. It now flags at 2.5 counts (doc/failures/logic-monitor-detect-n12.md).

Lock is declared from the accumulator alone while the phase is still settling. At tt, N = 12, the PFD
error was 194 ps 16 cycles after lock was declared and fell below 2 ps 128 cycles after it.
