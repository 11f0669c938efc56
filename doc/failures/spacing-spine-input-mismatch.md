# Phase spacing set by the spine's two-fin input inverters

The first run of bench spacing at ss gave 4.018 ps worst over the 16 seeds, six seeds above the
specification's 3 ps (schematic, constant-gm bias, two-fin spine inputs). Scratch runs outside CI of the
worst seed's deck with offsets in some cells only (copies that are not kept) put 3.55 ps of its 4.02 ps
on the first inverter of each spine segment (Na, two fins, sigma 7.1 mV), 0.78 ps on the second (Nb,
eight fins) and 0.30 ps on the ring.

Fix: Na carries eight fins (sigma 3.5 mV). The same bench then gave 2.094 ps in a separate run outside
CI (`make spacing`, commit 3e7121f) and 2.083 ps in the clean-clone sign-off run of commit 359f8cf. The
fit and ring benches that model the spine's input as the ring's load were changed with it. The segment
was then two equal inverters. It is now a fan-out-4 taper that keeps the eight-fin input and puts a
32-fin driver behind it, which brought the spacing at ss to 1.78 ps (doc/spacing.md).
