# Ring fit decks stopped at ff with the eight-fin spine inputs

After the spine's input inverters went from two to eight fins, the model bench at ff stopped in the
first clean-clone run of commit 3e7121f: the ring deck of band 5 ended with "Timestep too small" at 5.4
ns at its 4 ps step, so bench model printed no figure at ff. The same deck ran through at 3 ps and at 2
ps in scratch runs outside CI, copies of the deck with the step changed, which are not kept.

Fix: a ring deck that stops is run once more at 3 ps (model/fit.py, RING_STEPS). At ff bands 5, 6 and
7 now take the second step, and bench model printed every figure at ff in the sign-off run of commit
359f8cf. The cause of the stop at 4 ps was not found.
