# Static phase error at ss from the preset buffer's leakage

The loop at ss settled 10.0 ps early at the PFD (12.8 ps from the pin to the last tap), where the block
budget of doc/spe_budget.md gave about 6 ps. A DC sweep of sl_lpf with pre low, in the fit's pump_dc
deck, shows why: its preset followers leak 189 nA into vctrl at 0.25 V at ss (844 nA at 0.15 V), and
the loop must pay that back with a DN pulse about 9 ps longer than the UP pulse each cycle. At tt and ff
the same sweep gives 14 nA or less (model fit at ss and ff, schematic).

The model carries the filter's leakage as a current against vctrl, fitted in pump_dc. On the sign-off
run's ss step run this moved the model's error after ten cycles from −2.6 ps to −12.2 ps against the
transistors' −8.8 ps, and agree_phase from 56.8 % to 31.8 % (offline rerun of the model on that run's
waveforms).

## Cause

Each follower's output was mid itself. The mirror's output device (96 slvt fins on the nmos side, 128
on the pmos side) joined mid with nothing in series. With the tail switched off, the mirror's diode
pulls the shared gate to the rail, so the device sits at zero gate drive across the full voltage. At
85 °C an slvt device of that width leaks hundreds of nanoamperes there.

## Fix

The preset buffer is now one amplifier whose output stage is the only part that touches mid: an rvt
pmos load from vdd, and an slvt sink under an rvt series switch. With pre low the load and the switch
see no gate drive, the sink's gate is held at vss, and the rvt devices set the leakage. The input pair
sees mid only at its gate.

## Results

Current into vctrl with pre low, the buffer at the loop's select (00), vctrl held from 0.15 to 0.55 V
(preset bench, schematic). Negative values are drawn out of vctrl.

| Corner | At 0.15 V (nA) | At 0.35 V (nA) | At 0.55 V (nA) | Largest (nA) |
|---|---|---|---|---|
| tt | −0.27 | −0.49 | −1.38 | 1.38 |
| ss | −1.01 | −1.85 | −3.07 | 3.07 |
| ff | −0.02 | −0.22 | −1.39 | 1.39 |

Scaled from the 9 ps that 189 nA cost, the 3.1 nA left at ss is worth about 0.15 ps of static phase
error. In the sign-off run of commit 80cc78e the loop at ss settled 4.9 ps early at the PFD, with a
static phase error of 7.46 ps from the pin to the last tap (loop bench, run settle_event, schematic).
