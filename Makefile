# ============================================================================
# Makefile            netlists, benches and tests of the column
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

BUILD    := build
NETDIR   := $(BUILD)/netlist
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

.PHONY: netlist
netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder, and
# several runs started together can cut a hierarchy short unless the undo
# buffer is kept in memory.
$(NETDIR)/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/*.sym)
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(abspath cells/xschemrc) -o $(abspath $(NETDIR)) $(notdir $<)
	@test -s $@

-include rtl/sequencer.mk
-include tools/schematics/schematics.mk

.PHONY: clean
clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Build, tests and the main run
# ----------------------------------------------------------------------------

.PHONY: build test typical packages
build: netlist rtl

# A fresh machine has no pytest, so the tests install what they import.
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: build packages
	$(PYTHON) -m pytest -q tests

STEP_RUN := build/signoff/column.sim.step/spec/step
STEP_AT  := --at oled_pole=60e3 --at oled_eta=0.2

# One step run at tt, 60 kHz OLED pole, efficiency 0.2. signoff sim exits
# non-zero when a row of the step bench misses or has no value (idd_ua waits
# for the flow's power report), so the target fails only when the run gave
# no figures.
typical: build packages
	rm -f $(STEP_RUN)/*/figures.json
	-signoff sim signoff/column.toml step --corner tt $(STEP_AT)
	@test -s $(STEP_RUN)/tt_oled_eta_0.2_oled_pole_60000.0/figures.json || \
	    { echo "make typical: the step run at tt gave no figures"; exit 1; }

# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------

# Block fits at tt, the model's runs and the transistor step it is compared
# with (about 8 CPU-minutes, most of it the transistor step). phase_margin
# and model_agreement rows that miss make signoff sim exit non-zero, so only
# a run that wrote no figures stops the target.
MODEL_RUN := build/signoff/column.sim.model/spec/model

.PHONY: model
model: build packages
	rm -f $(MODEL_RUN)/*/figures.json
	-signoff sim signoff/column.toml model --corner tt
	@test -s $(MODEL_RUN)/tt/figures.json || \
	    { echo "make model: the model bench at tt gave no figures"; exit 1; }

# ----------------------------------------------------------------------------
# Solver settings
# ----------------------------------------------------------------------------

# The step bench at tt with the options of signoff/column.toml against a
# tight reference (gear, reltol 1e-5); the two must agree within 0.1% FS of
# static error, compared through the settled level, and 1 us of settling.
# The reference run takes about 11 minutes of CPU, the chosen one about 5.
# signoff sim exits non-zero when a row misses, which does not void the run's
# figures, so only a missing figures file stops the target.
CONVERGENCE := build/convergence

.PHONY: convergence
convergence: build packages
	@mkdir -p $(CONVERGENCE)
	rm -f $(STEP_RUN)/*/figures.json
	-COLUMN_SPICE_OPTIONS="method=gear reltol=1e-5" signoff sim signoff/column.toml step --corner tt $(STEP_AT)
	cp $(STEP_RUN)/*/figures.json $(CONVERGENCE)/tight.json
	-signoff sim signoff/column.toml step --corner tt $(STEP_AT)
	cp $(STEP_RUN)/*/figures.json $(CONVERGENCE)/chosen.json
	$(PYTHON) -m measure.convergence $(CONVERGENCE)/tight.json $(CONVERGENCE)/chosen.json | tee $(CONVERGENCE)/result.txt
