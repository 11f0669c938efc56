# Scilane: benches, model, tests and sign-off
CORNER ?= tt
CONFIG := signoff/scilane.toml
BLOCKS := benches/blocks.toml
BLOCK_BENCHES := vco_tune vco_latch cp_currents preset bias_settle div_states div_presc div_toggle pfd_reset \
  retime_match retime_window bbs spine_taps

.PHONY: setup loop fit model logic drift blocks plots test check lock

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

# ring frequency over temperature and supply at each process, and the band-leg sensitivity
drift: setup
	python3 benches/ring_drift.py

blocks:
	@for bench in $(BLOCK_BENCHES); do signoff sim $(BLOCKS) $$bench --corner $(CORNER) || exit 1; done

plots:
	python3 doc/plots.py --corner $(CORNER)

test: setup
	python3 -m pytest -q tests
	bash tb/reset_test.sh
	bash tb/lint.sh

lock:
	signoff lock

check: test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending
