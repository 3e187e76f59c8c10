BUILD := build
PYDEPS := $(BUILD)/pydeps
RTL := rtl/decimator.sv rtl/decimator_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_PACKAGES := pytest matplotlib

export PYTHONPATH := $(CURDIR)/$(PYDEPS)

.PHONY: all rtl deps check test signoff demo tables delay gmid clean

all: rtl

rtl: $(BUILD)/decimator_cosim.vvp

$(BUILD)/decimator_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s decimator_cosim -o $@ $(RTL)

# python packages that the tests and plots import, kept inside the tree
deps: $(PYDEPS)/.installed

$(PYDEPS)/.installed:
	python3 -m pip install --quiet --no-cache-dir --target $(PYDEPS) $(PYTHON_PACKAGES)
	touch $@

test: deps
	python3 -m pytest -q tests

# signoff run ends OPEN (exit 0) while every failing item is pending, FAIL (exit 1) otherwise
signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# the droop run is still voided by d_cosim errors (signoff/pending), so the plot is drawn anyway
demo: all deps
	-signoff sim signoff/core_droop.toml droop --corner tt_1v80_27c
	mkdir -p $(BUILD)/demo
	python3 scripts/plot_droop.py $(BUILD)/signoff/core_droop.sim.droop/spec/droop/tt_1v80_27c $(BUILD)/demo/droop.png

# sizing tables, committed with their generators
tables: gmid delay

gmid:
	python3 sizing/gmid.py

delay:
	python3 sizing/delay.py

clean:
	rm -rf $(BUILD)
