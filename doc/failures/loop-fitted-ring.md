# Fitted-ring loop run

The first closed run with the fitted behavioural ring in place of sl_vco stopped with "Timestep too
small" at 53 ns with a 4 ps step at tt. With softer edges on the fitted phases and a 2 ps step it ran
through. Its open-loop frequency at the lock voltage was also 3.4 MHz low, because the fit was taken
against the start value of vctrl, while the ring sees vctrl after the supply ramp has pulled it about
1.7 mV lower. The fit is now taken against the held vctrl, and the fitted ring's open-loop frequency
then came out at 4.00043 GHz against 4.00048 GHz for the transistor ring (loop_fitted, tt, schematic).

The smooth fitted ring has since given way to an event-driven stand-in (a voltage-controlled digital
oscillator at eight times the ring's frequency and a twisted-ring counter), which does not force a
small step on its own edges (doc/failures/loop-fallback-cost.md).
