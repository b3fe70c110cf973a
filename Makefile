# ------------------------------------------------------------------------------
# Makefile   build, test and sign off inilay
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  ?= build

.PHONY: all install build cells check test signoff cellbench clean

all: install build

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e .

build:
	$(PYTHON) -m inilay.build --out $(BUILD)

cells:
	$(PYTHON) -m inilay.build --out $(BUILD) --cells cells

# ==============================================================================
# Tests and sign-off
# ==============================================================================

check: test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: build
	signoff run signoff/coincidence.toml

# ==============================================================================
# Cell bench
# ==============================================================================

CELLBENCH_VIEWS   = extracted schematic
CELLBENCH_CORNERS = tt ss_hot ff_cold
CELLBENCH_RUNS    = $(foreach view,$(CELLBENCH_VIEWS),$(foreach corner,$(CELLBENCH_CORNERS),cellbench-$(view).$(corner)))

.PHONY: $(CELLBENCH_RUNS)

# At most three runs go at once, because other simulations share the cores.
cellbench: build
	$(MAKE) --no-print-directory -j3 $(CELLBENCH_RUNS)
	$(PYTHON) benches/cellbench.py --table $(addprefix $(BUILD)/cellbench/,$(addsuffix .txt,$(CELLBENCH_RUNS:cellbench-%=%)))

$(CELLBENCH_RUNS): cellbench-%:
	@mkdir -p $(BUILD)/cellbench
	@rm -f $(BUILD)/cellbench/$*.txt
	@echo "cellbench $(basename $*) $(subst .,,$(suffix $*))"
	@start=$$(date +%s.%N); \
	signoff sim signoff/coincidence.toml cellbench -j 1 --corner $(subst .,,$(suffix $*)) \
	    $(if $(filter schematic,$(basename $*)),--schematic) --out $(BUILD)/cellbench/$* \
	    > $(BUILD)/cellbench/$*.part 2>&1 || { cat $(BUILD)/cellbench/$*.part; exit 1; }; \
	end=$$(date +%s.%N); \
	awk -v start=$$start -v end=$$end 'BEGIN { printf "wall_s = %.2f\n", end - start }' >> $(BUILD)/cellbench/$*.part; \
	mv $(BUILD)/cellbench/$*.part $(BUILD)/cellbench/$*.txt

clean:
	rm -rf $(BUILD)
