# Data slice

CONFIG := signoff/lane.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup layout extract lane lane_short model test measure-test signoff pending plots clean \
        channel driver sampler sampler_offsets strobe dqs45 dqs45_table dcdl dcdl_switch deser \
        pulse strobe_delay step-study aggressor-sweep lane-mismatch lane-words crossed table-study \
        hop-latency

all: test

# Set-up: the Python packages, and Tcl and Icarus from Debian where they are missing
SETUP := build/.setup

setup: $(SETUP)

$(SETUP): requirements.txt
	@command -v tclsh >/dev/null 2>&1 && command -v iverilog >/dev/null 2>&1 || \
	    { apt-get update -q && apt-get install -y -q tcl iverilog; }
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice signoff tclsh iverilog vvp magic netgen; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool"; exit 1; }; \
	done
	mkdir -p build && touch $@

# Drawn DQS45 delay pair and replica: Magic runs the layout script in batch and writes the GDS;
# signoff extracts it with Magic and matches it with Netgen (capacitance only).
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/dqs45_lines.gds

layout: $(LAYOUT)

$(LAYOUT): layout/dqs45_lines.tcl
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dqs45_lines.tcl < /dev/null > build/layout.log 2>&1 || \
	    { cat build/layout.log; exit 1; }
	@grep -q "^layout written" build/layout.log || { cat build/layout.log; echo "the layout script stopped"; exit 1; }
	@grep "^size_um" build/layout.log

extract: $(LAYOUT)
	signoff extract signoff/dqs45.toml dqs45_lines
	$(PYTHON) -m layout.wiring build/extracted/dqs45_lines.spice i c0 c1 c2 c3 c4 c5 \
	    $(foreach line,line45 replica1 replica2,x$(line)_n1 x$(line)_n2 x$(line)_n3 $(line))

# Lane at one corner
lane: $(SETUP)
	signoff sim $(CONFIG) lane_long --corner $(CORNER)

lane_short: $(SETUP)
	signoff sim $(CONFIG) lane_short --corner $(CORNER)

model: $(SETUP)
	signoff sim $(CONFIG) model --corner $(CORNER)

# Block benches at one corner
channel driver sampler sampler_offsets strobe dqs45 dqs45_table dcdl dcdl_switch deser pulse strobe_delay:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Studies outside sign-off
STUDIES := studies/lane.toml
STUDY_RUNS := build/studies

step-study:
	signoff sim $(STUDIES) step_1ps step_5ps step_8ps step_10ps step_12ps --corner tt -j 5 \
	    --out $(STUDY_RUNS)/steps
	$(PYTHON) -m measure.step_study --vdd 1.2 --vddq 0.4 --start 6.5e-9 \
	    --reference $(STUDY_RUNS)/steps/spec/step_1ps/tt/lane/waves.txt \
	    $(foreach step,5 8 10 12,--run step_$(step)ps:$(STUDY_RUNS)/steps/spec/step_$(step)ps/tt/lane/waves.txt)

aggressor-sweep:
	signoff sim $(STUDIES) aggressor_0 aggressor_25 aggressor_50 aggressor_75 --corner tt -j 4 \
	    --out $(STUDY_RUNS)/aggressor
	for phase in 0 25 50 75; do \
	    folder=$(STUDY_RUNS)/aggressor/spec/aggressor_$$phase/tt; \
	    echo "aggressor at 0.$$phase UI:"; \
	    $(PYTHON) -m measure.lane --waves $$folder/lane/waves.txt --sent $$folder/lane/sent.txt \
	        --ui 390.625e-12 --vdd 1.2 --start 12.5e-9 --min-bits 40 --aperture 60.9e-12 \
	        --supply vvdd_rx#branch:1.2:1 | grep -E "^(errors|bits|eye_height_mv|eye_width_ui|centre_error_ps) =" \
	        || exit 1; \
	done

# Long-route lanes with the kit's mismatch at three fixed seeds, at tt and slow, on codes from the
# nominal model
# signoff sim exits non-zero on a missed row, so the figures of every run are printed all the same.
MISMATCH_RUNS := $(STUDY_RUNS)/mismatch

lane-mismatch: $(SETUP) $(LAYOUT)
	-signoff sim $(STUDIES) mismatch_1 mismatch_2 mismatch_3 --corner tt,slow -j 6 --out $(MISMATCH_RUNS)
	for corner in tt slow; do for seed in 1 2 3; do \
	    log=$(MISMATCH_RUNS)/spec/mismatch_$$seed/$$corner/command.log; \
	    echo "seed $$seed at $$corner:"; \
	    grep -E "^(errors|bits|eye_height_mv|eye_width_ui|centre_error_ps|dqs45_error_ps|ccw|dcw) =|^phase |^spacing " $$log \
	        || { echo "no figures in $$log"; exit 1; }; \
	done; done

# Where a DCW hop of one UI of codes lands in the logic's words, up from code 3 and down from 60
# Each corner runs its own two benches, so three signoff commands run side by side, six lanes in all.
# A failed run leaves no hop figures, and the summary fails once it has printed every run.
HOP_RUNS := $(STUDY_RUNS)/hop
HOP_FIGURES := hop_repeated_bits hop_skipped_bits hop_word hop_bit hop_group_boundary hop_word_boundary \
    hop_instants_between hop_size_error_ps dcw_clock_to_q_ps dcw_d_margin_ns register_setup_ps register_hold_ps \
    register_delay_ps register_spread_ps register_glitches capture_setup_ps capture_hold_ps capture_slips \
    study_cpu_seconds
empty :=
space := $(empty) $(empty)
HOP_PATTERN := $(subst $(space),|,$(strip $(HOP_FIGURES)))

hop-latency: $(SETUP) $(LAYOUT)
	rm -rf $(HOP_RUNS) && mkdir -p $(HOP_RUNS)
	for corner in tt slow fast; do \
	    echo "hop runs at $$corner started, log in $(HOP_RUNS)/$$corner.log"; \
	    signoff sim $(STUDIES) hop_up_$$corner hop_down_$$corner --corner $$corner -j 2 \
	        --out $(HOP_RUNS)/$$corner > $(HOP_RUNS)/$$corner.log 2>&1 & \
	done; wait
	status=0; for corner in tt slow fast; do for direction in up down; do \
	    log=$(HOP_RUNS)/$$corner/spec/hop_$${direction}_$$corner/$$corner/command.log; \
	    echo "hop $$direction at $$corner:"; \
	    grep -E "^DCW|^code register|^one bit|^the instants|^the (falling|rising) edge|instant of word|^hop: " $$log; \
	    grep -E "^($(HOP_PATTERN)) =" $$log || { echo "no hop figures in $$log"; status=1; }; \
	done; done; exit $$status

# Replay table for the logic bench, from two short lanes at tt with DCW early and late
lane-words:
	signoff sim $(STUDIES) replay_early replay_late --corner tt -j 2 --out $(STUDY_RUNS)/replay
	( echo "# Generated by make lane-words from two transistor lanes at tt, CCW 31, DCW 8 and 32"; \
	  for set in early late; do \
	    $(PYTHON) -m measure.words --waves $(STUDY_RUNS)/replay/spec/replay_$$set/tt/lane/waves.txt \
	        --vdd 1.2 --start 12.5e-9 --label $$set --words 4 || exit 1; \
	  done ) > tests/cases/logic_lane_words.txt

# Crossed corners of the specification's ranges, block benches once each
CROSSED := slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives

crossed:
	signoff sim studies/crossed.toml sampler strobe dqs45 dcdl driver deser --corner $(CROSSED) \
	    --samples 0 -j 4 --out $(STUDY_RUNS)/crossed

# Line tables from weights against the full 64-code sweeps, and the codes that the logic trains on each
# signoff sim exits non-zero on a missed row; model.table_study fails on any file that a run did not write.
TABLE_RUNS := $(STUDY_RUNS)/tables

table-study:
	-signoff sim studies/tables.toml model dqs45_sweep dqs45_table dcdl dcdl_weights --corner tt,slow,fast \
	    --samples 0 -j 2 --out $(TABLE_RUNS)
	for corner in tt slow fast; do \
	    runs=$(TABLE_RUNS)/spec; \
	    echo "table study at $$corner:"; \
	    $(PYTHON) -m model.table_study --full-dqs45 $$runs/dqs45_sweep/$$corner \
	        --weights-dqs45 $$runs/dqs45_table/$$corner --full-dcdl $$runs/dcdl/$$corner \
	        --weights-dcdl $$runs/dcdl_weights/$$corner --params $$runs/model/$$corner/model/params.json || exit 1; \
	done

# Measurement tests, then the whole sign-off
test: measure-test signoff

measure-test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) $(LAYOUT)
	signoff run signoff/dqs45.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Generated deck
bench/deser.sp: bench/generate_deser.py
	$(PYTHON) bench/generate_deser.py

# Plots for the documents, from the last sign-off run (make signoff)
RUN := build/signoff/lane/spec

plots: $(LAYOUT)
	$(PYTHON) channel/plot_loss.py $(RUN)/channel/tt
	$(PYTHON) -m measure.plot_eye --waves $(RUN)/lane_long/slow/lane/waves.txt \
	    --sent $(RUN)/lane_long/slow/lane/sent.txt --run-log $(RUN)/lane_long/slow/command.log \
	    --ui 390.625e-12 --out doc/eye_long_slow.png \
	    --title "Long route, slow, transistor lane of the sign-off run, at pin crossing + aperture"
	$(PYTHON_EXE) layout/plot.py --gds $(LAYOUT) --out doc/layout_dqs45.png \
	    --title "DQS45 delay pair and replica as drawn by make layout (layout/dqs45_lines.tcl)"
	$(PYTHON) -m model.bathtub --params $(RUN)/model/slow/model/params.json \
	    --out doc/bathtub_long_slow.png
	$(PYTHON) -m logic.plot_training --trace $(RUN)/logic/tt/training_trace.txt \
	    --out doc/training_trace.png

clean:
	rm -rf build

# Model corner parameters from the block benches
# The first seeded run of the five samplers at tt gives each sampler its offset at every corner.
MODEL_RUNS := build/model
MODEL_OFFSETS := $(MODEL_RUNS)/offsets/spec/sampler_offsets/tt_sample_1

.PHONY: model-cases
model-cases: $(SETUP) $(LAYOUT)
	signoff sim $(CONFIG) sampler_offsets --samples 2 -j 2 --out $(MODEL_RUNS)/offsets
	# signoff sim exits non-zero on a missed row (the open sampler_resolve); model.extract fails
	# on any figure that a run did not write.
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) pulse strobe_delay dcdl dqs45_table sampler word_timing --corner $$corner --samples 0 \
	        -j 2 --out $(MODEL_RUNS)/$$corner; \
	    runs=$(MODEL_RUNS)/$$corner/spec; \
	    $(PYTHON) -m model.extract --out tests/cases/model_$$corner.json --corner $$corner \
	        --pulse $$runs/pulse/$$corner --strobe $$runs/strobe_delay/$$corner --dcdl $$runs/dcdl/$$corner \
	        --dqs45 $$runs/dqs45_table/$$corner --sampler $$runs/sampler/$$corner --offsets $(MODEL_OFFSETS) \
	        --handover $$runs/word_timing/$$corner --generated-by "make model-cases" || exit 1; \
	done

# Logic bench around the model
.PHONY: logic
logic: $(SETUP)
	signoff sim $(CONFIG) logic

# Cells and area of the slice logic after the flow's own synthesis (build/logic_cells)
.PHONY: logic-cells
logic-cells:
	tclsh flow/slice_logic.tcl synth

# Slice logic through the stock OpenROAD flow by hand, as the flow bench runs it (build/flow)
.PHONY: flow
flow:
	tclsh flow/slice_logic.tcl

# Datasheet results tables from the last sign-off run (make signoff)
# RUN_COMMIT names the commit that the run was made from, the work tree's by default.
# WEAK_RUN, when given, is the run folder of the lanes on the weak code, made from WEAK_COMMIT.
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
WEAK_COMMIT ?= $(RUN_COMMIT)

.PHONY: datasheet-doc datasheet
datasheet-doc:
	$(PYTHON) doc/datasheet.py --run build/signoff/lane --commit $(RUN_COMMIT) --out doc/datasheet_results.rst \
	    $(if $(WEAK_RUN),--weak-run $(WEAK_RUN) --weak-commit $(WEAK_COMMIT))

# Lanes and model on the weak code at every corner, outside CI, then the tables with both codes
# A missed row still leaves its figures, which the tables record.
WEAK_RUN_FOLDER := $(STUDY_RUNS)/weak

datasheet: $(SETUP) $(LAYOUT)
	-signoff sim $(STUDIES) weak_long weak_short weak_model --corner tt,slow,fast -j 6 --out $(WEAK_RUN_FOLDER)
	$(MAKE) datasheet-doc WEAK_RUN=$(WEAK_RUN_FOLDER)

# Minutes of each bench in the last sign-off run (make signoff)
.PHONY: run-cost
run-cost:
	$(PYTHON) -m measure.run_cost --run build/signoff/lane

# CPU of the sign-off by bench, outside CI: each bench once at tt, scaled by its runs in CI
.PHONY: cost
cost: $(SETUP)
	$(PYTHON) -m measure.cost --config $(CONFIG) --out build/cost --jobs 4 \
	    --extra "layout=make -B layout" --extra "tests=$(PYTHON) -m pytest -q tests" \
	    --extra "dqs45_config=signoff run signoff/dqs45.toml --out build/cost/dqs45_config"
