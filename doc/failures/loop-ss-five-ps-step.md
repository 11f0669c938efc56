# A 5 ps step at ss wrote a repeated time point

The loop bench was moved to a 5 ps step at tt and ss, 50 steps a 4 GHz cycle, to cut its CPU time. At tt
the settling deck stopped with "Timestep too small" after 47 ns and the step run stopped as well, so
each was repeated at 4 ps. These tt runs were separate runs outside CI of `signoff sim
signoff/scilane.toml loop --corner tt` with tt's first step in MAX_STEP of benches/loop.py set to 5 ps.
At ss the step run finished, but the fallback settling deck wrote a row whose time did not increase,
which the waveform reader refuses, so the loop bench at ss stopped without figures (first clean-clone
run of commit 3e7121f).

Fix: tt and ss went back to 4 ps and ff stays at 3 ps (benches/loop.py, MAX_STEP). The reader's check
was kept. Why ngspice wrote the repeated point was not looked into.
