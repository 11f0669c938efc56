# Retimer window on tap 1 of p6

## What happened

The feedback divider was clocked from tap 1 of p6, and the retimer samples its output on FBBUF's
edge from tap 4 of p0. When the spine's input inverters went from two to eight fins, tap 1 to tap 4
got about 20 ps shorter while the divider's own delay stayed the same, so the divider edge moved
toward the retimer's next clock edge. At N = 16 it landed 59.3 ps ahead at tt, 61.0 ps at ss and
57.6 ps at ff, against the specification's 60 ps floor. The other side of the window was 178.8 ps or
more (retime_window, schematic).

These figures come from separate runs outside CI of benches/retime_window.sp as it stood in commit
7605e69. The deck was taken with `git show 7605e69:benches/retime_window.sp` into
build/retime/retime_window_p6.sp, a configuration build/retime/old_tap.toml includes
signoff/scilane.toml and names that deck as bench retime_window_p6, and each corner was run with
`signoff sim build/retime/old_tap.toml retime_window_p6 --corner C --out build/retime/window_p6_C`.

The same ff runs also stopped in the N = 12 half. Its operating point failed (gmin and source
stepping gave up, then "Timestep too small" in the transient operating point) on either tap, and
also with N = 12 run first (a scratch run outside CI of the generated ff deck with the two halves
swapped, not kept). The only DC difference between the two halves is the select, which is
low at N = 12, so at ff the bench gave no N = 12 figures on the eight-fin spine.

## Fix

The divider now takes tap 1 of p5, one eighth of a period earlier (31 ps at 4 GHz, 42 ps at 3 GHz),
and the gate-only dummy moved from tap 1 of p5 to tap 1 of p6, so every first tap keeps four fins on
each side. In the bench, the select starts high in both halves and takes its level 100 ps in, well
inside the reset, so both halves start from the operating point that converges. Every figure that
ran before came out the same to 0.001 ps with that change.

With both changes the divider edge lands at least 88.4 ps before the next retimer clock edge (ff,
N = 16) and at least 148.7 ps after the previous one (ss, N = 16) at tt, ss and ff and at N = 16
and 12 (retime_window, schematic, runs named in Block benches).
