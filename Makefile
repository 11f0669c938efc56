# Scilane: benches, model, tests and sign-off
CORNER ?= tt
CONFIG := signoff/scilane.toml
BLOCKS := benches/blocks.toml
BLOCK_BENCHES := vco_tune vco_latch cp_currents preset bias_settle power_down div_states div_presc div_toggle pfd_reset \
  retime_match retime_window bbs spine_taps

.PHONY: setup loop fit model logic drift crossings wire2x blocks plots spacing spacing-nominal bist datasheet test check lock

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

# whole 60-cycle transistor loop at any corner, no fallback
loop: setup
	signoff sim $(BLOCKS) loop_whole --corner $(CORNER)

fit: setup
	signoff sim $(BLOCKS) fit --corner $(CORNER)

# The fit bench is bench model's script under another name, so its figures print without the rows
# that later parts will add. Then the loop bench compares the model with the transistors.
model: fit
	python3 model/power_up.py build/signoff/scilane-blocks.sim.fit/spec/fit/$(CORNER)/params.json --held --ramp
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the logic around the model, its reset test, lint, and the stock OpenROAD flow
logic: setup
	python3 tb/logic_bench.py
	bash tb/lint.sh
	bash flow/run.sh

# the logic bench's loops from a fit at each corner, one corner at a time (doc/logic_bench.md)
.PHONY: logic-loops
logic-loops: setup
	@for corner in tt ss ff; do \
	  signoff sim $(BLOCKS) fit --corner $$corner --out build/logic-loops/fit_$$corner || exit 1; \
	  python3 tb/logic_loops.py build/logic-loops/fit_$$corner/spec/fit/$$corner/params.json \
	    tests/cases/logic_loop_$$corner.json --corner $$corner || exit 1; done

# ring frequency over temperature and supply at each process, and the band-leg sensitivity
drift: setup
	python3 benches/ring_drift.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.md);
# signoff sim exits 0 on a deck that stops, so read each run's log
CROSSINGS := vco_latch cp_currents bias_settle preset div_states div_toggle div_presc pfd_reset retime_match bbs \
  spine_taps

crossings:
	@for corner in ss_cold ff_hot_low ss_rc_low ff_rc_high; do for bench in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; done; done

# the model again with every wire load doubled, outside CI (doc/wire2x.md); WIRE2X_BASE holds the
# wscale = 1 logs of a sign-off run
WIRE2X_BASE ?= build/signoff/scilane/spec/model
WIRE2X_OUT := build/signoff/wire2x

wire2x: setup
	@for corner in tt ss ff; do \
	  signoff sim benches/wire2x.toml model --corner $${corner}2 --out $(WIRE2X_OUT)/model_$${corner}2 || exit 1; done
	@for corner in tt ss ff; do \
	  python3 benches/wire2x.py --corner $$corner $(WIRE2X_BASE)/$$corner/command.log \
	    $(WIRE2X_OUT)/model_$${corner}2/spec/model/$${corner}2/command.log || exit 1; done

blocks:
	@for bench in $(BLOCK_BENCHES); do signoff sim $(BLOCKS) $$bench --corner $(CORNER) || exit 1; done

# PLOT_LABEL names the runs in the plots' titles, e.g. "sign-off run of commit 359f8cf, schematic"
PLOT_LABEL ?= schematic

plots:
	python3 doc/plots.py --corner $(CORNER) --label "$(PLOT_LABEL)"

# ring and spine phase spacing over the 16 fixed mismatch seeds at ss (doc/spacing.md)
spacing: setup
	signoff sim $(CONFIG) spacing --corner ss

# the same deck with no mismatch, held to the 0.5 ps budget for unequal phase loads
spacing-nominal: setup
	signoff sim $(BLOCKS) spacing_nominal --corner ss

# random part of the static phase error over the same 16 seeds at ss, each run in a new numbered
# folder under build/spe_random (doc/spe_budget.md)
.PHONY: spe-random
spe-random: setup
	python3 benches/spe_random.py --root build/spe_random

# the logic's self-test around the model, and the sampler's sign on transistors at tt
bist: setup
	python3 tb/bist_bench.py
	signoff sim $(BLOCKS) bbs --corner tt

# doc/datasheet.md from a sign-off run's tables, signoff/pending and the records in doc/
DATASHEET_RUN ?= build/signoff/scilane/spec
DATASHEET_LABEL ?= sign-off

datasheet:
	python3 doc/datasheet.py $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"

test: setup
	python3 -m pytest -q tests
	mkdir -p build && python3 tb/bist_bench.py > build/bist.log || { cat build/bist.log; exit 1; }
	bash tb/reset_test.sh
	bash tb/lint.sh

lock:
	signoff lock

check: test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending
