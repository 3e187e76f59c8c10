BUILD := build
PYDEPS := $(BUILD)/pydeps
RTL := rtl/decimator.sv rtl/decimator_cosim.sv
TUNER_RTL := rtl/rctune.sv rtl/rctune_cosim.sv
TOP_RTL := rtl/decimator.sv rtl/rctune.sv rtl/core_logic.sv rtl/core_logic_cosim.sv
TOP8_RTL := rtl/decimator8.sv rtl/rctune.sv rtl/core_logic8.sv rtl/core_logic8_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_PACKAGES := pytest matplotlib gdstk

export PYTHONPATH := $(CURDIR)/$(PYDEPS)

.PHONY: all rtl cosim kernel deps check test signoff demo tables delay gmid match switch clean
.PHONY: project-runs run-droop-budget run-reference run-startup run-reltol run-temperature run-drift run-tune-mismatch
.PHONY: run-droop-worst run-tones

all: rtl cosim layout kernel

rtl: $(BUILD)/decimator_cosim.vvp

$(BUILD)/decimator_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s decimator_cosim -o $@ $(RTL)

# the loop model's event loop and sub-step kernel, without contraction so that it keeps the python doubles
kernel: $(BUILD)/model/substep.so

$(BUILD)/model/substep.so: model/substep.c model/loop.c
	mkdir -p $(BUILD)/model
	cc -O2 -std=c99 -Wall -fPIC -shared -ffp-contract=off -o $@ $^ -lm

# d_cosim libraries, built by ngspice's vlnggen script
cosim: $(BUILD)/decimator_cosim.so $(BUILD)/rctune_cosim.so $(BUILD)/core_logic_cosim.so $(BUILD)/core_logic8_cosim.so

# vlnggen names its library after the first .v source, so with .sv sources it writes ".so";
# ngspice exits 0 even when verilator fails, which the mv then catches
# $(call vlnggen,TOP,SOURCES) builds $(BUILD)/TOP.so in its own folder
define vlnggen
	rm -rf $(BUILD)/verilator_$(1)
	mkdir -p $(BUILD)/verilator_$(1)
	cd $(BUILD)/verilator_$(1) && ngspice -- vlnggen --top-module $(1) $(abspath $(2)) > vlnggen.log 2>&1
	mv $(BUILD)/verilator_$(1)/.so $@
endef

$(BUILD)/decimator_cosim.so: $(RTL)
	$(call vlnggen,decimator_cosim,$(RTL))

$(BUILD)/rctune_cosim.so: $(TUNER_RTL)
	$(call vlnggen,rctune_cosim,$(TUNER_RTL))

$(BUILD)/core_logic_cosim.so: $(TOP_RTL)
	$(call vlnggen,core_logic_cosim,$(TOP_RTL))

$(BUILD)/core_logic8_cosim.so: $(TOP8_RTL)
	$(call vlnggen,core_logic8_cosim,$(TOP8_RTL))

# drawn quantizers of four and eight paths, devices from the kit's magic generators, gds in build/layout
.PHONY: layout
LAYOUT := layout/quantizer.py layout/devices.tcl cells/quantizer.spice cells/quantizer8.spice \
	cells/comparator.spice cells/fbpath.spice
QUANTIZER_GDS := $(BUILD)/layout/quantizer.gds $(BUILD)/layout/quantizer8.gds

layout: $(QUANTIZER_GDS)

# one run draws both, so that the kit's devices are generated once
$(QUANTIZER_GDS) &: $(LAYOUT) $(PYDEPS)/.installed
	rm -rf $(BUILD)/layout
	python3 layout/quantizer.py 4 8

# python packages that the tests and plots import, kept inside the tree
deps: $(PYDEPS)/.installed

$(PYDEPS)/.installed:
	python3 -m pip install --quiet --no-cache-dir --target $(PYDEPS) $(PYTHON_PACKAGES)
	touch $@

test: deps kernel
	python3 -m pytest -q tests

# signoff run ends OPEN (exit 0) while every failing item is pending, FAIL (exit 1) otherwise
# the configurations run side by side, so that the quantizer's checks fill the cores that
# core_droop's last long runs leave idle; each log is printed whole once both have ended
signoff: all
	@mkdir -p $(BUILD) && rm -f $(BUILD)/signoff_*.status $(BUILD)/signoff_*.log
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		(signoff run $$config > $(BUILD)/signoff_$$name.log 2>&1; echo $$? > $(BUILD)/signoff_$$name.status) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat $(BUILD)/signoff_$$name.log; \
		test "$$(cat $(BUILD)/signoff_$$name.status 2>/dev/null)" = 0 || failed=1; \
	done; \
	exit $$failed

# the tests run beside the sign-off runs, and their log is printed ahead of them
check: all deps
	@mkdir -p $(BUILD)
	@$(MAKE) --no-print-directory test > $(BUILD)/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff > $(BUILD)/signoff.log 2>&1; signed=$$?; \
	wait $$tests; tested=$$?; \
	cat $(BUILD)/test.log $(BUILD)/signoff.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$tested = 0 && test $$signed = 0

# the plot is drawn whatever the droop row's verdict
demo: all deps
	-signoff sim signoff/core_droop.toml droop --corner tt_1v80_27c
	mkdir -p $(BUILD)/demo
	python3 scripts/plot_droop.py $(BUILD)/signoff/core_droop.sim.droop/spec/droop/tt_1v80_27c $(BUILD)/demo/droop.png

# project runs at the typical corner, outside CI, recorded in doc/project_runs.rst
# RUN_FLAGS=--schematic keeps the quantizer's schematic where its layout would be simulated
RUNS := $(BUILD)/runs
RUN_JOBS ?= 2
comma := ,
RUN_FLAGS ?=
SIM := signoff sim signoff/core_droop.toml $(RUN_FLAGS)
TYPICAL := --corner tt_1v80_27c

project-runs: run-droop-budget run-reference run-startup run-reltol run-temperature run-drift run-tune-mismatch \
	run-droop-worst run-tones run-mismatch8 run-droop8 run-tones8 run-step8

# dc_track runs into build/runs/NAME, then their table: $(call dc_runs,NAME,SWEEP)
# signoff sim exits 1 when a row misses at these rails, so its status is left to dc_runs.py
define dc_runs
	mkdir -p $(RUNS)
	-$(SIM) dc_track $(TYPICAL) $(2) --out $(RUNS)/$(1) -j $(RUN_JOBS) > $(RUNS)/$(1).log 2>&1
	python3 scripts/dc_runs.py $(RUNS)/$(1) > $(RUNS)/$(1).md
	cat $(RUNS)/$(1).md
endef

run-droop-budget: all
	$(call dc_runs,droop_budget,--at vrail=1.70)

run-reference: all
	$(call dc_runs,reference,--at vrail=1.65$(comma)1.80 --at vref_ohm=5$(comma)50)

run-reltol: all
	$(call dc_runs,reltol,--at vrail=1.65 --at tolerance=1e-3$(comma)3e-3)

# each run tunes at its own temperature, as the chip does at power-up
run-temperature: all
	$(call dc_runs,temperature,--at vrail=1.80 --at temp=0$(comma)27$(comma)100)

# the loop's products at the code that a tune at 27 C finds, over the temperature range
run-drift: all
	mkdir -p $(RUNS)
	$(SIM) passives $(TYPICAL) --at code=13 --at temp=0$(comma)27$(comma)100 --out $(RUNS)/drift > $(RUNS)/drift.log 2>&1 || (cat $(RUNS)/drift.log; exit 1)
	cat $(RUNS)/drift.log

run-startup: all
	mkdir -p $(RUNS)
	$(SIM) startup $(TYPICAL) --out $(RUNS)/startup -j 1 > $(RUNS)/startup.log 2>&1 || (cat $(RUNS)/startup.log; exit 1)
	cat $(RUNS)/startup.log

# the tune bench's mismatch samples at the extreme corners; signoff sim exits 1 when a
# sample misses the residual, so each log must hold the mismatch row's verdict instead
run-tune-mismatch: all
	mkdir -p $(RUNS)
	-$(SIM) tune --corner ss_1v71_0c --samples 10 --out $(RUNS)/tune_ss -j $(RUN_JOBS) > $(RUNS)/tune_ss.log 2>&1
	-$(SIM) tune --corner ff_1v89_100c --samples 10 --out $(RUNS)/tune_ff -j $(RUN_JOBS) > $(RUNS)/tune_ff.log 2>&1
	grep "^row tune_residual_mismatch" $(RUNS)/tune_ss.log
	grep "^row tune_residual_mismatch" $(RUNS)/tune_ff.log

# the variant's model bench over ten mismatch samples at tt, one table row a sample; signoff sim
# exits 1 when a sample misses a row, so the table must hold every sample instead
.PHONY: run-mismatch8
MISMATCH8_SAMPLES ?= 10

run-mismatch8: all
	mkdir -p $(RUNS)
	-signoff sim signoff/core_droop8.toml $(RUN_FLAGS) model $(TYPICAL) --samples $(MISMATCH8_SAMPLES) \
		-j $(RUN_JOBS) --out $(RUNS)/mismatch8 > $(RUNS)/mismatch8.log 2>&1
	python3 scripts/mismatch8_table.py $(RUNS)/mismatch8 > $(RUNS)/mismatch8.md
	cat $(RUNS)/mismatch8.md

# the model bench's worst droop step time at tt, then the droop deck on transistors at that step;
# signoff sim exits 1 when a row misses, so each log must hold the figure instead
run-droop-worst: all
	mkdir -p $(RUNS)
	-$(SIM) model $(TYPICAL) --samples 0 -j 1 --out $(RUNS)/droop_worst_model > $(RUNS)/droop_worst_model.log 2>&1
	grep "^droop_" $(RUNS)/droop_worst_model/spec/model/tt_1v80_27c/command.log
	step=$$(sed -n 's/^droop_worst_step_ns = //p' $(RUNS)/droop_worst_model/spec/model/tt_1v80_27c/command.log); \
	test -n "$$step" || exit 1; \
	$(SIM) droop $(TYPICAL) --at step_at=$${step}n --out $(RUNS)/droop_worst -j 1 > $(RUNS)/droop_worst.log 2>&1; \
	grep "step_at_ns\|first_word_ns\|track_error_mv" $(RUNS)/droop_worst/spec/droop/tt_1v80_27c_step_at_*/post.log

# tone records on transistors at each corner and tone phase, held against the model's records of
# the same length without the noise estimate; MODEL_RUN=FOLDER takes the model bench's runs from an
# earlier run in place of new ones, and TONE_SAMPLES=1024 makes a short record
TONE_CORNERS ?= tt_1v80_27c ss_1v71_0c ff_1v89_100c
TONE_PHASES ?= 0 90 180
TONE_SAMPLES ?= 2048
MODEL_RUN ?=
space := $(empty) $(empty)
tone_corners := $(subst $(space),$(comma),$(strip $(TONE_CORNERS)))
tone_phases := $(subst $(space),$(comma),$(strip $(TONE_PHASES)))

run-tones: all
	mkdir -p $(RUNS)
	-$(SIM) tone --corner $(tone_corners) --at tone_samples=$(TONE_SAMPLES) --at tone_phase=$(tone_phases) \
		--samples 0 -j $(RUN_JOBS) --out $(RUNS)/tones > $(RUNS)/tones.log 2>&1
	$(if $(MODEL_RUN),,-$(SIM) model --corner $(tone_corners) --samples 0 -j $(RUN_JOBS) --out $(RUNS)/tone_models > $(RUNS)/tone_models.log 2>&1)
	@for corner in $(TONE_CORNERS); do \
		echo "$$corner"; \
		python3 scripts/tone_records.py $(RUNS)/tones/spec/tone/$${corner}_* \
			$(or $(MODEL_RUN),$(RUNS)/tone_models)/spec/model/$$corner || exit 1; \
	done

# the variant's droop at ratio 16 on transistors at tt, one run with core_logic8 in verilator;
# R2_8_L=LENGTH and R4_8_L=LENGTH set the zeros' drawn lengths in um on a copy of the tree in
# build/runs/droop8_tree, because --at cannot reach a .param of an included cell, and
# DROOP8_STEP_NS moves the step; signoff sim exits 1 when a row misses, so the log must hold the figure
.PHONY: run-droop8
R2_8_L ?=
R4_8_L ?=
DROOP8_STEP_NS ?= 800
DROOP8_TREE := $(RUNS)/droop8_tree

run-droop8: all
	mkdir -p $(RUNS)
	rm -rf $(DROOP8_TREE) $(RUNS)/droop8
	set -e; tree=.; \
	if [ -n "$(R2_8_L)$(R4_8_L)" ]; then \
		tree=$(DROOP8_TREE); \
		mkdir -p $$tree/build; \
		git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t $$tree; \
		cp -r $(BUILD)/layout $(BUILD)/core_logic8_cosim.so $$tree/build/; \
		if [ -n "$(R2_8_L)" ]; then \
			sed -i 's/^\.param r2_8_l = [0-9.]*/.param r2_8_l = $(R2_8_L)/' $$tree/cells/integrator1_8.spice; \
			grep -q '^\.param r2_8_l = $(R2_8_L) ' $$tree/cells/integrator1_8.spice; \
		fi; \
		if [ -n "$(R4_8_L)" ]; then \
			sed -i 's/^\.param r4_8_l = [0-9.]*/.param r4_8_l = $(R4_8_L)/' $$tree/cells/integrator2_8.spice; \
			grep -q '^\.param r4_8_l = $(R4_8_L) ' $$tree/cells/integrator2_8.spice; \
		fi; \
	fi; \
	cd $$tree && (signoff sim signoff/core_droop8.toml $(RUN_FLAGS) droop $(TYPICAL) --samples 0 -j 1 \
		--at step_at=$(DROOP8_STEP_NS)n --out $(abspath $(RUNS))/droop8 > $(abspath $(RUNS))/droop8.log 2>&1 || true)
	grep "^code \|^tuned_ns \|^r2_8_l \|^r4_8_l " $(RUNS)/droop8/spec/droop/tt_1v80_27c_*/run.log
	grep "step_at_ns\|words_checked\|first_word_ns\|track_error" $(RUNS)/droop8/spec/droop/tt_1v80_27c_*/post.log

# the variant's tone records on transistors, as run-tones, held against its model bench's records
.PHONY: run-tones8
TONE8_CORNERS ?= tt_1v80_27c ss_1v71_0c ff_1v89_100c
TONE8_PHASES ?= 0 90 180
TONE8_SAMPLES ?= 2048
MODEL8_RUN ?=
SIM8 := signoff sim signoff/core_droop8.toml $(RUN_FLAGS)
tone8_corners := $(subst $(space),$(comma),$(strip $(TONE8_CORNERS)))
tone8_phases := $(subst $(space),$(comma),$(strip $(TONE8_PHASES)))

run-tones8: all
	mkdir -p $(RUNS)
	-$(SIM8) tone --corner $(tone8_corners) --at tone_samples=$(TONE8_SAMPLES) --at tone_phase=$(tone8_phases) \
		--samples 0 -j $(RUN_JOBS) --out $(RUNS)/tones8 > $(RUNS)/tones8.log 2>&1
	$(if $(MODEL8_RUN),,-$(SIM8) model --corner $(tone8_corners) --samples 0 -j $(RUN_JOBS) --out $(RUNS)/tone8_models > $(RUNS)/tone8_models.log 2>&1)
	@for corner in $(TONE8_CORNERS); do \
		echo "$$corner"; \
		python3 scripts/tone_records.py $(RUNS)/tones8/spec/tone/$${corner}_* \
			$(or $(MODEL8_RUN),$(RUNS)/tone8_models)/spec/model/$$corner --paths 8 || exit 1; \
	done

# the variant's step bench at each corner; signoff sim exits 1 where the bench fails, so the
# figures are read from each corner's log
.PHONY: run-step8
STEP8_CORNERS ?= tt_1v80_27c ss_1v71_0c ff_1v89_100c
step8_corners := $(subst $(space),$(comma),$(strip $(STEP8_CORNERS)))

run-step8: all
	mkdir -p $(RUNS)
	-$(SIM8) step --corner $(step8_corners) --samples 0 -j $(RUN_JOBS) --out $(RUNS)/step8 > $(RUNS)/step8.log 2>&1
	@for corner in $(STEP8_CORNERS); do \
		echo "$$corner"; \
		grep "s_peak\|s_area\|error_pct\|assisted" $(RUNS)/step8/spec/step/$$corner/command.log || exit 1; \
	done

# sizing tables, committed with their generators
tables: gmid delay match switch

gmid:
	python3 sizing/gmid.py

delay:
	python3 sizing/delay.py

match:
	python3 sizing/match.py

switch:
	python3 sizing/switch.py

clean:
	rm -rf $(BUILD)
