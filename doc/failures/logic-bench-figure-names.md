# Logic rows unmeasured in the sign-off

The clean-clone sign-off of commit 80cc78e ran the logic bench to the end, but its six rows came out
"not measured", and the run ended SIGNOFF FAIL for that alone. The bench printed its figures as
`logic.failures = 3`, while signoff names a command bench's figures itself (BENCH.NAME) and reads only
bare `name = value` lines, as benches/loop.py and flow/report.py print them.

tb/logic_bench.py now prints bare names. `signoff sim signoff/scilane.toml logic` on a clean clone then
read all six rows: failures 3 (listed), cases 98, detect cycles 238, false flags 0, locked cycles 16,272
and unknown outputs 0 (model).
