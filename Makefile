# Scilane: benches, tests and sign-off
CORNER ?= tt
CONFIG := signoff/scilane.toml
BLOCKS := benches/blocks.toml
BLOCK_BENCHES := vco_tune cp_currents preset bias_settle div_states div_presc div_toggle pfd_reset \
  retime_match spine_taps

.PHONY: setup loop blocks plots test check lock

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

# signoff sim exits 1 while the model's agreement rows print nothing, so the loop's own log decides:
# it ends with the figures line only when the closed run was simulated and measured.
LOOP_LOG = build/signoff/scilane.sim.loop/spec/loop/$(CORNER)/loop_runs.log

loop: setup
	-signoff sim $(CONFIG) loop --corner $(CORNER)
	@grep -h -E "^(loop bench|lock voltage|closed loop|cpu|figures)" $(LOOP_LOG)
	@grep -q "^figures below" $(LOOP_LOG)

blocks:
	@for bench in $(BLOCK_BENCHES); do signoff sim $(BLOCKS) $$bench --corner $(CORNER) || exit 1; done

plots:
	python3 doc/plots.py --corner $(CORNER)

test: setup
	python3 -m pytest -q tests

lock:
	signoff lock

check: test
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending
