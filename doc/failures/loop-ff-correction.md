# Weak correction at ff

In the sign-off run at ff the closed loop started with 5.4 ps at the PFD and ended at 12.8 ps, still
rising by about 0.1 ps a cycle. Measured from the mean of the judged cycles (12.0 ps), the start was
6.6 ps off, and ten cycles later 5.7 ps were still left, so only 14.4 % was removed against the 20 %
the specification asks. At tt (110 %) and ss (91 %) the same bench corrects well. An earlier ff run that
started at 13.8 ps rose to 18.4 ps in 15 cycles before it turned back, so both runs see a push of about
5 ps right after the release that the loop then removes only through its slow integral path.

The suspected cause is a small step of vctrl when the PFD and pump start switching, which the ring's
3.8 GHz/V at ff turns into a frequency error. That is not shown by a run yet, and the row stays open in
signoff/pending. The next steps are to log vctrl and mid through the release, and to compare with the
model once it exists (loop bench, ff, schematic).
