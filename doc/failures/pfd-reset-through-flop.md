# PFD reset pulse too long with the flops' reset path

## What happened

The first detector took up and dn straight from the kit flops' QN outputs, with the AND reset
driving RESETN through two inverters. The schematic run of benches/pfd_reset.sp at tt gave an
overlap of 105 ps, far above the 60 ps limit, even with no added delay. A small deck of one
DFFASRHQNx1_ASAP7_75t_R (schematic, tt) showed why: the kit flop takes about 50 ps from RESETN
to QN, and 45 ps from SETN, so the pulse can never be shorter than the flop's own reset time.

## Fix

The outputs are now gated. Each output comes from a NOR of its flop's QN and the delayed reset,
so it falls as soon as the reset is requested, and the flop clears behind it. The flops are
released only after both QN have gone high, so an output cannot reopen when the gate lets go.
The overlap is now set by the detector's own gates (a chain of five inverters), not by the kit cell.
