# Band-leg low-pass settles too slowly for the bias wait

The low-pass on nband and pband is bypassed while fast is high, but the 30 pF capacitor is charged by
the 20 uA reference branch itself. The first bypass pass gates (two-fin lvt) added tens of kilohms as
well. In the preset bench at tt, with fast released 200 ns after the end of the 1 us supply ramp,
nband was still 63 mV and pband 91 mV away from their diode nodes. After the release the error decays
only with the 30 us time constant of the low-pass.

We widened the pass gates to eight-fin slvt devices. Now the branch current alone limits the charge.
With fast held high, nband comes within 0.5 mV of its final value 0.74 us after the ramp ends, and
pband within 0.5 mV after 0.95 us (bias alone from a 1 us ramp, tt, schematic). That is still longer
than a 200 ns bias wait. Either the wait is lengthened to about 1 us, or a scaled copy of the
reference branch is switched in while fast is high to charge the capacitors faster. Neither is done
yet.
