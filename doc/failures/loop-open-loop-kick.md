# Lock at tt lost to the supply ramp's kick on vctrl

In the first clean-clone sign-off of this change the tt settling run missed lock: 7.5 ps peak-to-peak
over the judged cycles against 5 ps, with the error running from +10 ps to −30 ps in 14 cycles and
still coming back at cycle 60 (loop bench, run settle, tt, schematic). The first loop had 2.05 ps.

The supply ramp kicks vctrl 8.3 mV below the R–C1 node at tt (1 mV at ss, none at ff), and vctrl then
relaxes back through R with a 4 ns time constant. The open-loop runs had been shortened to time the
ring from 2 to 7.5 ns, inside that relaxation, so the lock voltage came out about 3 mV high. Once the
loop was released, vctrl kept relaxing and the ring ran 0.15 % fast, which the loop took out only
through its integral path. The first loop timed the ring from 6 to 16 ns and saw a fraction of this.

The open-loop search now measures the kick in a first round and starts vctrl that far above the R–C1
node in every later round and in every closed run, so vctrl sits at the node from the end of the ramp
on. Only a round started that way gives the lock voltage, and the compared feedback edge is taken after
5 ns.

A 30-cycle tt settling run with the mended search, on the same netlists, started at +10.0 ps, reached
−4.6 ps at cycle 17 and was moving 0.08 ps a cycle at cycle 29, where the spoiled run had gone to −30
ps. The kick grows with the level (−9 to −14 mV over 0.34 to 0.38 V at tt), so vctrl still sits about 1
mV under the R–C1 node while the ring is timed. That run was a scratch run outside CI, the loop bench
cut to 30 cycles, and the cut bench is not kept.
