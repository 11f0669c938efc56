# Band-leg reference that follows the supply

The constant-gm band-leg reference let the ring drift by 42 to 47 % at a fixed band and vctrl, almost
all of it from temperature (Ring drift over temperature and supply, "Where the drift comes from"). A
trial copy of sl_bias was given a new band-leg reference whose current rises with the supply and falls
slightly with temperature. The copy is not yet installed in sl_bias. The ring's drift falls to 1.3 to
2.2 % of its frequency, and every point stays within 1.2 % of the 25 °C, 0.70 V frequency.

## Circuit

A five-device amplifier holds rv at vr, so Rv carries vr / R. vr sits 0.4 of the way from a diode to
vdd, so the current rises by about 0.8 % per % of supply. The diode's voltage falls by about 0.3 mV per
degree, which makes the current fall by about 0.4 % per 10 °C and cancels most of the ring's own rise at
a fixed leg current. Nb1 and its sixteen boost copies take their gate from vgp, and Nb3 and its copies
from vgn, so the fast charge still holds the diode nodes at the reference's density. The core, the
start-up leg and the window levels are untouched, and nbias, pbias, vlo, vhi and vtop stay within
0.05 mV of their present values at tt, ss and ff (DC operating point, bias alone). The amplifier's tail
runs from nbias, so the new reference starts with the core and needs no start-up path of its own.

```
Rd1 vdd vr {360k*rscale}
Rd2 vr vb {240k*rscale}
Nbd vb vb vss vss nmos_lvt l=40n nfin=1
Na1 atail nbias vss vss nmos_lvt l=40n nfin=4
Na2 amir rv atail vss nmos_slvt l=40n nfin=2
Na3 vgp vr atail vss nmos_slvt l=40n nfin=2
Na4 amir amir vdd vdd pmos_lvt l=40n nfin=2
Na5 vgp amir vdd vdd pmos_lvt l=40n nfin=2
Cv vgp vdd {0.3p*cscale}
Nv1 rv vgp vdd vdd pmos_lvt l=40n nfin=12
Rv rv vss {58k*rscale}
Nv3 vgn vgp vdd vdd pmos_lvt l=40n nfin=8
Nv4 vgn vgn vss vss nmos_lvt l=40n nfin=8
Nd3 vgp en vdd vdd pmos_rvt l=20n nfin=1
Nd4 vgn enb vss vss nmos_rvt l=20n nfin=1
```

Nb1, Nx1, Nb3 and Nx3 keep their sizes, with gates on vgp and vgn in place of pbias and nbias. The new
nets vr, vb, atail, amir, vgp, rv and vgn each carry the usual wire load. This adds 11 transistors, 3
resistors and one capacitor to sl_bias (48 transistors before, 59 after).

## Ring drift

Both sets of runs use a copy of the drift bench (benches/ring_drift.py) that differs only in the sl_bias
it includes, at band 3 and, at ff, at band 5 as well. Only the nine sl_bias points of each case were
run, not the flat stand-in or the sensitivity runs. The present sl_bias reproduced the tables of Ring
drift over temperature and supply exactly. The trial took 38 runs and 737 CPU s, schematic. The first
start failed at −40 °C and 0.665 V at tt and at ff, and the second start converged.

The ring frequencies with the trial reference are in GHz.

| Case | °C | 0.665 V | 0.700 V | 0.735 V |
|---|---|---|---|---|
| tt_b3 | −40 | 4.0835 | 4.0911 | 4.0716 |
| tt_b3 | 25 | 4.0409 | 4.0581 | 4.0500 |
| tt_b3 | 85 | 4.0387 | 4.0613 | 4.0629 |
| ss_b3 | −40 | 3.4502 | 3.4847 | 3.4948 |
| ss_b3 | 25 | 3.4288 | 3.4691 | 3.4868 |
| ss_b3 | 85 | 3.4383 | 3.4807 | 3.5038 |
| ff_b3 | −40 | 4.3639 | 4.3512 | 4.3108 |
| ff_b3 | 25 | 4.3527 | 4.3500 | 4.3220 |
| ff_b3 | 85 | 4.3734 | 4.3781 | 4.3623 |
| ff_b5 | −40 | 5.2614 | 5.2954 | 5.2957 |
| ff_b5 | 25 | 5.2174 | 5.2621 | 5.2757 |
| ff_b5 | 85 | 5.2217 | 5.2720 | 5.2964 |

The drift is defined as in Ring drift over temperature and supply, and the percentages are of each
reference's own 25 °C, 0.70 V frequency.

| Case | Reference | Temperature (MHz) | Supply (MHz) | Worst (MHz) | Worst (%) | Worst (counts) | Range about nominal (%) |
|---|---|---|---|---|---|---|---|
| tt_b3 | present | +1,648 | −95 | 1,746 | 43.4 | 55.9 | −24.3 to +19.1 |
| tt_b3 | trial | −30 | +9 | 52 | 1.3 | 1.7 | −0.48 to +0.81 |
| ss_b3 | present | +1,399 | −35 | 1,475 | 43.3 | 47.2 | −23.9 to +19.4 |
| ss_b3 | trial | −4 | +58 | 75 | 2.2 | 2.4 | −1.16 to +1.00 |
| ff_b3 | present | +1,909 | −139 | 2,029 | 46.5 | 64.9 | −26.1 to +20.4 |
| ff_b3 | trial | +27 | −31 | 67 | 1.5 | 2.2 | −0.90 to +0.65 |
| ff_b5 | present | +2,099 | −63 | 2,208 | 41.8 | 70.7 | −23.4 to +18.5 |
| ff_b5 | trial | −23 | +58 | 79 | 1.5 | 2.5 | −0.85 to +0.65 |

The reference diode's current (the bench's replica of Nb2) is 20.08 µA at tt, 25 °C and 0.70 V against
19.87 µA before. It falls by 4.9 % from −40 to 85 °C and rises by 8.2 % from 0.665 to 0.735 V at every
process, where the present reference rises by 44 % and 5.2 %. The nominal ring frequency moves by +0.85
% at tt (4.0237 to 4.0581 GHz), +2.0 % at ss, and −0.3 % at ff in both bands, so the lock voltages of
the loop bench move a little.

Twice the worst drift plus one count is 136 MHz at tt, 181 MHz at ss and 166 and 189 MHz at ff. The
estimated overlap of adjacent bands (about 240, 160 and 235 MHz) covers this at tt and ff and falls
about 20 MHz short at ss, where the supply drift (+1.7 %) is the largest part.

## Bias wait and power

benches/bias_settle.sp was run outside CI on each copy at tt, ss and ff, with the corner headers of the
signoff tool, schematic. `signoff sim benches/blocks.toml bias_settle --corner tt` makes the run of the
present copy, and the trial copy is not kept in the tree. Errors are at the release of fast, against the
operating point of the same deck.

| Corner | Reference | nband error (mV) | pband error (mV) | Within 0.5 mV after the ramp (ns) | Power, fast low (µW) | Power, fast high (µW) |
|---|---|---|---|---|---|---|
| tt | present | 0.06 | −0.15 | 72 / 76 | 53.0 | 507 |
| tt | trial | 0.07 | −0.15 | 90 / 94 | 64.7 | 523 |
| ss | present | −0.11 | −0.22 | 141 / 130 | 49.1 | 466 |
| ss | trial | −0.24 | −0.07 | 174 / 166 | 53.2 | 394 |
| ff | present | 0.05 | −0.12 | 32 / 38 | 57.0 | 539 |
| ff | trial | 0.06 | −0.11 | 44 / 48 | 81.9 | 720 |

The charge is slower at ss because the reference no longer rises at 85 °C, so the boost copies carry
about 18 % less current there. The settling times are for nband and pband. After a 10 mV supply step, rv
settles on vr in about 5 ns without overshoot, with a static offset below 0.3 mV (tt and ff, bias
alone).

## First attempts

The first trial held vr at 0.63 vdd with no diode, and a one-fin pbias copy fed into rv took a current
that rises with temperature away from Nv1. The current then rose by 1.2 % per % of supply on the nmos
side and 1.4 % on the pmos side. Nb1's drain is pinned near nraw while Nv1's moves with rv, and Nb3's
drain moves with the supply while vgn does not, so DIBL of the 40 nm mirror devices adds to the intended
1 % per %. The diode under the divider lowers the supply slope and supplies the temperature slope as
well, and the pbias copy was dropped.

The first compensation capacitor was 1 pF. The amplifier slewed it too slowly during the supply ramp,
and at ss the errors at release were −2.0 mV on nband and +2.4 mV on pband. At ff the transient stopped
during the ramp with "timestep too small". With 0.3 pF both corners pass.

## Open

- Give the amplifier a tail bias of its own, install the reference again, and run the loop bench at
  every corner before anything else (see the last section).
- The ss overlap is about 20 MHz short of twice the drift plus one count.
- Power rises by 11.7 µW at tt and 24.9 µW at ff, where the reference no longer falls at −40 °C. Nv1
  could run at a third of its current with Rv three times larger, and Nv3 and Nv4 at a quarter (not
  tried).
- The divider draws 0.74 µA while en is low (tt, DC). A switch in the divider was not tried, because its
  drop would shift vr.
- The slopes rest on the kit's ideal resistors. A resistor with a temperature coefficient would add it
  to the current's slope.
- Noise of the divider and the amplifier, which reaches the band legs through the 1 Mohm, 30 pF
  low-pass, and mismatch were not run.

## Installed, then taken out after the loop bench

The reference was installed in sl_bias together with wider preset levels (Rl 70 kΩ and a four-high
vtop sink), and bias_settle, preset, cp_currents, vco_tune, the drift bench, the fits and the logic
bench were rerun on it. The drift at a fixed band and vctrl came out at 1.29 % (tt, band 3), 2.16 %
(ss, band 3) and 1.50 to 1.55 % (ff, bands 3 and 5), the reference's current fell 4.9 % from −40 to
85 °C and rose 8.2 % over the supply range, and every ss case of the logic bench passed. The ring's
curves moved with it: 12 to 16 % slower at ss and 27 to 47 % faster at ff, so 4.0 GHz fell in band 4
at 0.424 V at ss and in band 2 at 0.392 V at ff.

The loop bench then ran at all three corners in separate runs outside CI (`signoff sim
signoff/scilane.toml loop --corner tt`, and ss and ff, schematic, the spine's eight-fin inputs
installed). The sl_bias with the reference installed is not kept in the tree. Lock, count and static
phase error were met everywhere, but in the closed loop the ring ran 2.5 to 4.5 MHz below its open-loop
curve at the same vctrl from the second cycle on, where the constant-gm reference had kept it within 0.7
MHz at every corner in the sign-off of commit 80cc78e. At ff that frequency error outran the loop in the
step run: the error went from 10.3 ps down to 7.4 ps and then grew by about 3 ps a cycle, so the
correction over ten cycles was −173.6 % against the 20 % limit, and the phase-step agreement was 66.2 %
at ss and 90.9 % at ff. The reference was taken out again, with the wider preset levels that came with
it.

The cause was not run down. The amplifier's tail runs from nbias, which the pump's mirrors share and
kick at every pulse, while the open-loop runs that set the start hold the PFD with the pump off and
never see those kicks. A tail bias of its own is the first thing to try.

## Installed again, and why the loop decks saw it drift

The reference went back into sl_bias with two changes. Its amplifier's tail now comes from the
constant-gm core, which feeds nothing else, and the pump's nbias and pbias come from a copy branch of
their own on the flat reference, so the pump's unit current and the vhi replica follow it too. vlo
moved down (Rl 76 kΩ) and vtop up (a four-high sink) toward the pump's matched window.

The first loop bench run at tt on it (`signoff sim signoff/scilane.toml loop --corner tt`, a separate
run outside CI, schematic, before the ring was resized) failed in the same way as before. The closed
ring ran 4.55 MHz below its open-loop curve, its start was 1.86 MHz off the curve, the error at the
PFD was still moving by 0.41 ps a cycle after 60 cycles, and the spur was −52 dBc.

The pump was not the cause. A copy of the middle open-loop deck with the bias nodes probed showed that
the flat reference never started inside the deck. The decks ramp the supply in 200 ps, and the
amplifier slews its gate vgp (0.3 pF and about 600 fins of pmos gate) from a 2.5 µA tail, which takes
about 100 ns. At 11 ns vgp still sat at 0.61 V against 0.427 V at its operating point, rv at 1 mV
against 0.44 V, and nraw at 0.25 V against 0.44 V. The band legs ran from the start values of the
30 pF caps while these discharged toward nraw, so the ring slowed all through every deck. The first
installation's amplifier slewed the same gate from the same tail current, so its offset of 2.5 to
4.5 MHz most likely had the same cause, but that was not run again.

The loop decks now start vgp at sl_bias's own operating point, taken below 0 V like pband because its
capacitance hangs from vdd. In the same probe deck with vgp started there, nraw, praw and rv were within
0.1 to 0.4 mV of their operating point by 4 ns. The reference's own start from the supply is covered by
bias_settle and power_down, where nband and pband come within 0.5 mV 86 to 193 ns after en rises.

With that start, the clean-clone sign-off of commit c84bb34 (bench loop, schematic, on the resized ring)
ran the closed ring at tt 0.048 MHz from its open-loop curve, with 0.62 ps peak-to-peak at the PFD, a
drift of 0.033 ps a cycle over the judged cycles and the model's settled error 0.10 ps from the
transistors'.
