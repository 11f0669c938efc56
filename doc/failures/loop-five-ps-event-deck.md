# A 5 ps step on the event-driven settling deck moves the settled error

The settling run on the event-driven ring costs 922 CPU s for 36 cycles at tt and 1,020 s for 39 at ss
at a 4 ps cap. We ran the same two decks again at a 5 ps cap, full length, to see whether the cheaper
step could be taken there. Both ran through without a stop and wrote waveforms that the reader takes,
and they cost 816 and 844 CPU s, 11 and 17 % less.

The errors at the PFD did not stay put. Over the last 20 cycles the settled error moved from −0.70 to
−1.70 ps at tt and from +0.75 to +1.28 ps at ss, and the peak-to-peak at tt grew from 0.51 to 1.98 ps.
A 1 ps shift of the settled error is twice what the model is asked to match, so the saving is not
worth the figure, and tt and ss stay at 4 ps. The whole-transistor decks at 5 ps were stopped before
they ended, so no run of the whole deck at 5 ps is on record.

These were separate runs outside CI of the decks settle_event.sp of
`signoff sim signoff/scilane.toml loop --corner tt` (and ss), with the cap on the .tran line set to
5p and nothing else changed (schematic).
