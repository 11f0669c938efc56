# Monitor detection measured before the loop had settled

The first frequency-error cases of the logic bench opened the loop 32 reference cycles after lock was
declared, and at N = 16 with acc at +1 count and the reference 1 % fast the monitor took 282 cycles to
flag. Lock is declared from the accumulator alone, while the phase is still settling: at tt, N = 12,
the PFD error was 194 ps 16 cycles after lock was declared and fell below 2 ps 128 cycles after it,
and at N = 16 vctrl moved from 0.338 to 0.364 V over the first cycles in lock. Held at that point,
the ring was not yet at the locked frequency, so the reference's 1 % step did not leave 1 % of error.

The cases now wait 256 cycles in lock before the loop is opened and the reference moved, so the ring
sits at the locked frequency (logic bench, tt loop).
