# Static phase error at ss from the preset buffer's leakage

The loop at ss settled 10.0 ps early at the PFD (12.8 ps from the pin to the last tap), where the block
budget of doc/spe_budget.md gave about 6 ps. A DC sweep of sl_lpf with pre low, in the fit's pump_dc
deck, shows why: its preset followers leak 189 nA into vctrl at 0.25 V at ss (844 nA at 0.15 V), and
the loop must pay that back with a DN pulse about 9 ps longer than the UP pulse each cycle. At tt and ff
the same sweep gives 14 nA or less (model fit at ss and ff, schematic).

The new sl_lpf drawn for the three preset levels leaks 10.5 nA at ss in hand runs, but it is not
installed yet (signoff/pending: preset_levels). The model now carries the filter's leakage as a current
against vctrl, fitted in pump_dc. On the sign-off run's ss step run this moved the model's error after
ten cycles from −2.6 ps to −12.2 ps against the transistors' −8.8 ps, and agree_phase from 56.8 % to
31.8 % (offline rerun of the model on that run's waveforms).
