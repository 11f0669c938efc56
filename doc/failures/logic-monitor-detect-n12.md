# Monitor flag after more than 256 cycles at N = 12

In the logic bench at tt, N = 12, a 1 % frequency error was flagged after 261 to 271 reference cycles in
four of the sixteen prescaler-phase cases, against 256. Each starts with acc at one count on the far
side of the flag: −1 count with the ring fast, or +1 count with the ring slow. From there the flag at
|acc| ≥ 3 counts needs four counts of slip. At N = 12 a 1 % error slips 0.015 counts a reference cycle,
so the worst prescaler phase needs 267 cycles before the crossing's latency of a few cycles. At N = 16
the slip is 0.02 counts a cycle, and the same starts flagged within 206 cycles.

Clearing acc at lock does not remove the case, because acc moves again in lock by up to a count
whenever the sampling sits at a count's edge, and the lock rule allows |acc| ≤ 1 count.

The flag now rises at |acc| ≥ 2.5 counts (five half counts), which keeps 1.5 counts above the lock rule.
The logic bench then gives a worst case of 238 cycles over both N and both signs, with no flag in 16,400
locked cycles (logic bench around the model, a run on commit 80cc78e). The sign-off run of commit
359f8cf gave the same 238 cycles, with no flag in 16,272 locked cycles.
