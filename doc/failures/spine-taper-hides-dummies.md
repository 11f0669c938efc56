# Tapered spine: the missing-dummy fault passed, and the ff settling run stopped at 3 ps

With the fan-out-4 spine, the planted fault that removes the phase-equal tap dummies (missing_dummy_load)
was no longer caught: the no-mismatch spacing deck read 0.414 ps on the patched copy against 0.204 ps
clean, under the spacing bench's 0.5 ps budget (clean-clone CI run of commit c8d0b62, schematic). The
32-fin driver behind each tap hides the divider's extra load better than the equal inverters did. The
budget for unequal phase loads is now 0.3 ps, and the clean-clone CI run of commit 80a4a6f caught the
fault and passed the clean deck.

In the same change the loop bench's event-driven settling run at ff stopped with "Timestep too small"
at its 3 ps cap and ran through on the retry at 2 ps, and the sign-off counts a printed stop as a
failure. That deck now runs at 2 ps at ff from the start (benches/loop.py, doc/cpu_time.md).
