# Loop decks started with a residual kick on vctrl and the band-leg bias

The review of the sign-off run of commit 359f8cf ran an ideal charge-pump loop from each deck's own
first error and found the transistors following it once it was given the deck's start frequency error
(about 1.4 MHz at tt). That error came from the deck's start. The supply ramp kicks vctrl by about
−12 mV at tt, and the bench took the kick out by one reading 0.5 ns after the ramp, when a tenth of it
had already relaxed through R. It also left nband 0.54 mV low and pband 0.93 mV high. Those nodes sit
behind the 1 MΩ, 30 pF band-leg filter and relax over tens of microseconds, so the ring crept about
0.15 MHz every 40 ns through the whole run.

We first tried to start every deck from an operating point at full supply, with both filter nodes and
the ring's phases held by .ic, so that no ramp would kick anything. The whole deck has no DC solution
that ngspice finds at ss: dynamic and true gmin stepping, source stepping and the transient operating
point all fail, with or without the ring's .ic, with or without KLU (scratch decks outside CI, derived
from the loop bench's open-loop deck, not kept).

So the decks keep the 200 ps ramp, and every kick is measured and taken out of the initial conditions.
The band-leg nodes are read 0.1 ns after the ramp, where their kick has already settled. vctrl and the
R–C1 node are read at the same time and taken back to the ramp's end with R·C1·C2/(C1+C2), keeping
the charge they share. The kick on vctrl also depends on where vctrl starts (−12 mV at 0.375 V and
−19 mV at 0.40 V at tt), so a second short deck started with the first compensation measures what is
left, up to 3.4 mV, and that is added. Each open-loop deck and the closed decks take their own pair of
short decks at their own voltage, about 10 CPU s each.

In an 11.5 ns open-loop deck at tt started this way at 0.40 V, vctrl held 0.39996 V on average, and
in a 12 ns deck at ss with one compensating pass nband and pband stayed within 0.01 mV of the
operating point (scratch runs outside CI of the loop bench's open_run and kick_run, schematic). The ring still moves about 0.5 MHz in
the first 3 ns while the constant-gm core finishes starting, so the deck's start frequency is timed
from 3 ns to the release, and the model starts from the deck's measured state at the release.
