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
