# No lock at ss with doubled wire loads

## What happened

At ss2 (ss with wscale = 2) bench model stopped at the lock from power-up. At N = 16 the logic around
the fitted model ended its band search at band 2 with cal_fail raised and did not lock within 20 µs
(schematic). The fitted loop itself locks in band 3 at 0.260 V, and at ss with wscale = 1 the same
logic locks in 2.17 µs.

## Cause

Not established. The ring bands move by at most 6 MHz, but the spine delay grows from 126 to 189 ps,
the divider from 82 to 107 ps and the PFD reset pulse from 54 to 72 ps. At ss 4.0 GHz lies close to
the top of band 2 and the bottom of band 3 inside the window, so a small change can turn the search.

## Fix

Open. The search's counts at vlo, vhi and vtop at ss2 should be compared with those at ss before the
band search or the window is changed.
