# Data slice

CONFIG := signoff/lane.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all lane lane_short test measure-test signoff pending plots clean \
        channel driver sampler strobe dqs45 dcdl dcdl_switch deser

all: test

# Lane at one corner
lane:
	signoff sim $(CONFIG) lane_long --corner $(CORNER)

lane_short:
	signoff sim $(CONFIG) lane_short --corner $(CORNER)

# Block benches at one corner
channel driver sampler strobe dqs45 dcdl dcdl_switch deser:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Measurement tests, then the whole sign-off
test: measure-test signoff

measure-test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Generated deck
bench/deser.sp: bench/generate_deser.py
	$(PYTHON) bench/generate_deser.py

# Plots for the documents
plots:
	$(PYTHON) channel/plot_loss.py build/signoff/lane.sim.channel/spec/channel/tt
	$(PYTHON) -m measure.plot_eye --waves build/signoff/lane.sim.lane_long/spec/lane_long/tt/lane/waves.txt \
	    --sent build/signoff/lane.sim.lane_long/spec/lane_long/tt/lane/sent.txt \
	    --ui 390.625e-12 --vdd 1.2 --start 16.625e-9 --out doc/eye_long_tt.png --title "Long route, tt, transistor lane (make lane)"

clean:
	rm -rf build

# Model corner parameters from the block benches
# The first seeded run of the five samplers at tt gives each sampler its offset at every corner.
MODEL_RUNS := build/model
MODEL_OFFSETS := $(MODEL_RUNS)/offsets/spec/sampler_offsets/tt_sample_1

.PHONY: model-cases
model-cases:
	signoff sim $(CONFIG) sampler_offsets --samples 2 -j 2 --out $(MODEL_RUNS)/offsets
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) pulse strobe_delay dcdl dqs45 sampler --corner $$corner --samples 0 -j 2 \
	        --out $(MODEL_RUNS)/$$corner || exit 1; \
	    runs=$(MODEL_RUNS)/$$corner/spec; \
	    $(PYTHON) -m model.extract --out tests/cases/model_$$corner.json --corner $$corner \
	        --pulse $$runs/pulse/$$corner --strobe $$runs/strobe_delay/$$corner --dcdl $$runs/dcdl/$$corner \
	        --dqs45 $$runs/dqs45/$$corner --sampler $$runs/sampler/$$corner --offsets $(MODEL_OFFSETS) \
	        --generated-by "make model-cases" || exit 1; \
	done

# Logic bench around the model
.PHONY: logic
logic:
	signoff sim $(CONFIG) logic
