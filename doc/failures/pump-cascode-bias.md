# Wide-swing pump mirrors and their cascode bias

## What happened

sl_cp's self-cascode stacks were replaced by wide-swing cascode mirrors. Each mirror device has a
cascode of its own, and the cascode gates pc and nc come from one-fin diodes fed by copies of the
code-set reference. The sizes were chosen in scratch runs outside CI, `ngspice -b` on a cut-down copy of
cp_currents' DC sweep (an UP-only and a DN-only pump at each code, swept from 0.10 to 0.60 V,
schematic). The table gives the worst UP/DN mismatch over 0.20 to 0.50 V at the codes that the
calibration rule gives at each corner and pairing, and the current a code step at 0.35 V against the
self-cascode pump.

| Attempt | ss | ss_rc_low | ff | ff_rc_high | tt | Current a code step | Why it was left |
|---|---|---|---|---|---|---|---|
| Self-cascode stacks (before) | 5.53 % | 5.57 % | 7.12 % | 7.19 % | 5.96 % | – | the specification names wide-swing mirrors |
| Cascodes l=20n with twice the mirror's fins, pmos bias diode fed by two fins on the nmos reference, DN ratio 62/17 | 3.85 % | 4.77 % | 3.95 % | 3.61 % | 3.84 % | −0.7 % at ss, −3.5 % at ff | the UP cascode kept only 52 mV at 0.50 V at ss, and DN ran 2 to 4 % under UP at 0.20 V |
| The same with cascodes at the mirror's own fins | 6.26 % | – | 6.65 % | 7.66 % | – | – | the denser cascodes need more drain voltage |
| Cascodes l=40n at twice the mirror's fins, one-fin pmos feed, DN ratio 63/17 | 3.14 % | 3.28 % | 1.77 % | 1.81 % | 1.87 % | −1.2 % at ss, −3.4 % at ff | current a code step at ff |
| The same with a two-fin pmos bias diode | 4.92 % | 5.02 % | 4.27 % | 4.32 % | 3.99 % | – | worse at 0.50 V (below) |
| The same with a three-fin pmos feed | 4.21 % | 4.50 % | 1.91 % | 1.84 % | 1.98 % | – | the mirror's drain voltage takes the cascode's room at 0.50 V |
| Cascodes l=20n, a one-fin pmos and a two-fin nmos feed, each into a two-fin diode | 14.5 % | – | 16.3 % | 12.8 % | – | – | the nmos diode ran near its cascodes' density, and the nmos mirror's drain sat 8 mV from vss |
| As the 63/17 row with the pmos cascodes at a third of the mirror's density | 2.61 % | 2.74 % | 1.79 % | 1.73 % | 1.87 % | −1.5 % at ss, −3.8 % at ff | current a code step |
| The same with l=60n cascodes | 2.71 % | 2.89 % | 1.82 % | 1.76 % | 1.90 % | – | no better than l=40n |
| Kept: both sides' cascodes at a third of the mirror's density, output ratios 130/34 and 64/17 | 2.28 % | 2.41 % | 1.63 % | 1.59 % | 1.70 % | −0.1 % at ss, −2.3 % at ff | |

The first row comes from the bench itself. The second, third and seventh rows were run at codes 7, 10,
14 and 20, not at the rule's codes. The kept sizes were then run with the bench (Crossings of the
specification's ranges, section "cp_currents at the codes of the passive pairings").

A lower drain voltage on the mirrors did not help. With the pmos bias diode at two fins the pmos
mirror's drain sat 41 mV from vdd in place of 74 mV (ss, code 14), and the mismatch at 0.50 V grew from
−3.1 % to −4.9 % at ss. The mirror then sits deeper in triode, so a small change at its drain moves its
current more and the cascode multiplies its output resistance less. The kept diode holds the mirrors'
drains 50 to 100 mV from their rails, just under the model's saturation voltage (about 100 to 120 mV at
ss).

## The output stack at 0.50 V at ss

At ss the supply is 0.665 V, so at 0.50 V out the UP stack has 165 mV for the mirror, the cascode and
the switch. The switch takes 10 to 16 mV and the mirror about 85 mV, and the cascode is left with 60 to
72 mV at codes 12 to 20, against a saturation voltage of about 100 mV in the model. UP has then fallen
by 1.6 to 2.3 % from its value at 0.35 V. DN at 0.20 V keeps its cascode at 96 to 111 mV against 92 to
95 mV. Both devices of a stack cannot be saturated at 0.50 V at ss with a switch in series, because that
would take over 220 mV.

## Kick on the cascode gates

In the transient the switch-over steps the output cascodes' drains by about 0.1 V, and through their
gate-drain capacitance it kicked pc by 45 mV and nc by 66 mV at tt (code 27, a scratch copy of
cp_charge). A capacitor of 0.2 pF from pc to vdd and from nc to vss holds them within 1.9 and 1.5 mV
(0.4 and 0.3 mV with 1 pF). The net charge of a pulse pair at ss moved from +0.19, +0.01 and −0.31 fC to
+0.17, +0.04 and −0.28 fC at 0.20, 0.35 and 0.50 V. The capacitor slows the gates' settling after the
code or the bias changes. With the diodes' conductance at the operating point the time constant of pc is
36 ns at code 7 at ss (nc 18 ns), 153 ns at code 1 at ss and 13 ns at code 13 at tt. The pump's settling
after a code change has not been run in a bench.

## cp_charge stopped with KLU

cp_charge stopped at the first time point ("Timestep too small; initial timepoint") at tt, ss and ff
with the new pumps, and ngspice named one of the code sources' branches. The operating point had
converged. The deck ran past that point with one or two of its three pumps, with each pump on its own
drive network, with each pump on its own sl_bias, and with the default solver in place of KLU. Feeding
pc from nbias instead of the reference also let it run, but then pc no longer follows the code.

Two changes to the bench were tried before the solver. Code lines through 1 kΩ let the first time point
pass, but the run at tt was still going after ten minutes (the bench takes about 12 s) and was stopped.
Adding 1 pF on each line ran ss to its end, while tt again ran for over ten minutes and was stopped. For this
attempt the bench took the default solver, and it went back to KLU with the self-cascode pump. With the self-cascode pump the default solver gives the same charges
as KLU within 0.000001 fC at tt, ss and ff, and it runs each corner in 12 to 19 s of CPU.

The other decks that place pumps with KLU ran to their ends on scratch copies with the new pump: the
fit's pump_pair (five pumps on one bias) and its charge run through sl_pfd (five pumps, each with its
own bias) at tt, ss and ff, and the first 3 ns of the loop's settling deck at tt. pfd_reset ran at tt as
a separate run outside CI of `signoff sim benches/blocks.toml pfd_reset --corner tt` (reset pulse
41.95 ps, UP minus DN −0.14 ps). The whole loop bench has not been run on the new pump.

## In the loop, and why sl_cp stays self-cascode

The loop bench at tt on the new pump (a separate run outside CI of
`signoff sim signoff/scilane.toml loop --corner tt`, schematic, with the TSPC divide-by-2 and the
tapered spine) ran to its end, but its pump did not act. The settling run's error grew from 11.9 to
33.8 ps at about 0.6 ps a cycle, the ring's own frequency error, and after the 1 % frequency step
vctrl moved 0.31 mV in ten cycles where the model moved 8.9 mV. The same bench at ff stopped in the
fit's charge run ("Timestep too small; initial timepoint"), which uses KLU.

The loop decks start from a 200 ps supply ramp, with initial conditions on the filter and the band
legs only. pc and nc start at 0 V. With nc low the nmos cascodes are off, the nmos reference's gate ng
runs high, and the pc feed holds pc low. nc then charges its 0.2 pF from about a microampere, about
5 mV a nanosecond. A scratch deck of sl_bias and one sl_cp with UP and DN on, from the same ramp at tt,
gave the wrong output current 50 ns in (−7.1 µA) and the right one by 100 ns (0.21 µA, the operating
point's figure). The part's own bias wait of 256 ns would cover that start, but not a loop deck, and a
code change during the calibration waits on the same time constants.

sl_cp therefore stays with its self-cascode stacks for now, and the netlist of this attempt is not
kept in the tree (its sizes are in the tables above). A cascode bias that starts with the pump needs
either feeds that do not depend on the mirrors they bias, with a start-up path, or gate capacitors
small enough to settle within a few nanoseconds, with the switch-over kick taken some other way.

## Open

Above the rule's codes the new pump was worse where UP runs out of room at 0.50 V. Code 51 reaches 16.3 %
at ss_rc_low (13.5 % before) and 8.1 % at ss (7.5 % before), and code 63 at ss 11.6 % (9.9 % before,
scratch runs). vtop comes from sl_bias's replica of the self-cascode UP stack, which the new pump would no longer
have matched, though at every corner run it lay inside that pump's matched window.
