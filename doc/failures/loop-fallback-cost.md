# Settling-run fallback as costly as the whole loop

The first fallback deck replaced sl_vco, sl_div2, sl_div68 and sl_presc by their event-driven
stand-ins and kept the rest of the top level as it was. At ss it cost 100 CPU s for 9 ns, the same as
the whole transistor deck (102 s), and the 14-cycle settling run of a short trial took 741 s for
62.9 ns. Every edge of the eight output bridges is a breakpoint, so the run took 2,809 time points
where the whole deck takes 1,846, and the spine's 192 devices and the dummies were still evaluated at
each of them.

Because the stand-in drives every ring phase from an ideal edge, the trunks and dummies of phases 1 to
7 load and feed nothing the loop measures in that run. The fallback top level now keeps only the
trunk and dummies of phase 0, bridges only phases 0, 2 (prescaler) and 6 (divider), and clocks the
divider from phase 6 with the first spine segment's measured delay added. The same 9 ns then took
68 CPU s and 2,524 time points (loop bench, ss, schematic). The fallback's figures are lock, static
phase error and the settled error for the correction; power and the spur are read at tt only, on the
whole deck.

In the first clean-clone sign-off with the pruned fallback, the event-driven decks at ss and ff
stopped with "Timestep too small" at a 5 ps step and ran again at 3 ps. The kit flops of the PFD,
replica and retimer meet the same edges as in the whole deck, so the fallback now takes the whole
deck's step at each corner (4 ps at tt and ss, 3 ps at ff).
