# ------------------------------------------------------------------------------
# Makefile   build, test and sign off inilay
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  ?= build

.PHONY: all install build cells check test signoff cellbench cellbench-first corners mc shares clean

all: install build

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e .

# The build imports inilay from this tree, so that a patched copy (a fault
# run) builds its own sources rather than those the package install points at.
build:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m inilay.build --out $(BUILD)

cells:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m inilay.build --out $(BUILD) --cells cells

# ==============================================================================
# Tests and sign-off
# ==============================================================================

check: test wiring signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: build
	signoff run signoff/coincidence.toml

# ==============================================================================
# Cell bench
# ==============================================================================

CELLBENCH_JOBS    = 6
CELLBENCH_VIEWS   = extracted schematic
CELLBENCH_CORNERS = tt ss_hot ff_cold
CELLBENCH_RUNS    = $(foreach view,$(CELLBENCH_VIEWS),$(foreach corner,$(CELLBENCH_CORNERS),cellbench-$(view).$(corner))) \
                    cellbench-extracted.ktau_low cellbench-extracted.ktau_high

KTAU_LOW         ?= 0.62
KTAU_HIGH        ?= 1.3
CELLEDGE_SAMPLES ?= 30
CELLEDGE_RUNS     = tt ss_hot ff_cold ktau_low ktau_high mtau_doubled
EDGE_CORES        = 1

# The post scripts import inilay from this tree, not from whatever the
# package install last pointed at (a CI clone, or the first cells' worktree).
INILAY_ROOT  ?= $(CURDIR)

FIRST_COMMIT ?= 7a6128f
FIRST_TREE    = $(BUILD)/first

.PHONY: $(CELLBENCH_RUNS) $(addprefix celledge-,$(CELLEDGE_RUNS) mismatch)

# One signoff sim, kept with its wall time as RECORD.txt: $(call timed,RECORD,ARGUMENTS)
define timed
@mkdir -p $(dir $(1))
@rm -f $(1).txt
@start=$$(date +%s.%N); \
PYTHONPATH=$(INILAY_ROOT) signoff sim signoff/coincidence.toml $(2) --out $(1) > $(1).part 2>&1 || { cat $(1).part; exit 1; }; \
end=$$(date +%s.%N); \
awk -v start=$$start -v end=$$end 'BEGIN { printf "wall_s = %.2f\n", end - start }' >> $(1).part; \
mv $(1).part $(1).txt
endef

# At most six ngspice processes run at once, because other simulations share
# the cores: the single runs six at a time, then the samples six at a time.
cellbench: build
	$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) -j$(CELLBENCH_JOBS) \
	    $(CELLBENCH_RUNS) $(addprefix celledge-,$(CELLEDGE_RUNS))
	$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) celledge-mismatch
	PYTHONPATH=$(INILAY_ROOT) $(PYTHON) benches/cellbench.py --table $(addprefix $(BUILD)/cellbench/,$(addsuffix .txt,$(CELLBENCH_RUNS:cellbench-%=%)))
	PYTHONPATH=$(INILAY_ROOT) $(PYTHON) benches/celledge.py --table --samples $(CELLEDGE_SAMPLES) \
	    $(addprefix $(BUILD)/cellbench/edge/,$(addsuffix .txt,$(CELLEDGE_RUNS) mismatch))

# the two vtau ends run at tt, with I_tau scaled through its replica
cellbench-extracted.ktau_low:  PROBE_ARGUMENTS = --corner tt --at k_tau=$(KTAU_LOW)
cellbench-extracted.ktau_high: PROBE_ARGUMENTS = --corner tt --at k_tau=$(KTAU_HIGH)

$(CELLBENCH_RUNS): cellbench-%:
	@echo "cellbench $(basename $*) $(subst .,,$(suffix $*))"
	$(call timed,$(BUILD)/cellbench/$*,cellbench -j 1 $(or $(PROBE_ARGUMENTS),--corner $(subst .,,$(suffix $*))) $(if $(filter schematic,$(basename $*)),--schematic))

# ------------------------------------------------------------------ kernel edges
celledge-tt:           EDGE_ARGUMENTS = --corner tt
celledge-ss_hot:       EDGE_ARGUMENTS = --corner ss_hot
celledge-ff_cold:      EDGE_ARGUMENTS = --corner ff_cold
celledge-ktau_low:     EDGE_ARGUMENTS = --corner tt --at k_tau=$(KTAU_LOW)
celledge-ktau_high:    EDGE_ARGUMENTS = --corner tt --at k_tau=$(KTAU_HIGH)
# M_tau doubled. With ideal bias and a 1:1 replica, a cell M_tau of twice the
# width carries twice the current at the same vtau, so the bench doubles the
# replica current instead.
celledge-mtau_doubled: EDGE_ARGUMENTS = --corner tt --at k_tau=2
celledge-mismatch:     EDGE_ARGUMENTS = --corner tt --samples $(CELLEDGE_SAMPLES)
celledge-mismatch:     EDGE_CORES     = $(CELLBENCH_JOBS)

$(addprefix celledge-,$(CELLEDGE_RUNS) mismatch): celledge-%:
	@echo "celledge $*"
	$(call timed,$(BUILD)/cellbench/edge/$*,celledge -j $(EDGE_CORES) $(EDGE_ARGUMENTS))

# ------------------------------------------------------------------ first cells
# The same runs on the cells of FIRST_COMMIT, in a worktree that holds this
# tree's benches with the first cells' bias in place of benches/cellpair.spice.
cellbench-first:
	@test -e $(FIRST_TREE)/.git || { git worktree prune && git worktree add --detach $(FIRST_TREE) $(FIRST_COMMIT); }
	cp benches/*.sp benches/*.py benches/*.ctl $(FIRST_TREE)/benches/
	cp benches/first_cells/cellpair.spice $(FIRST_TREE)/benches/cellpair.spice
	cp signoff/coincidence.toml $(FIRST_TREE)/signoff/
	$(MAKE) --no-print-directory -C $(FIRST_TREE) -f $(abspath $(firstword $(MAKEFILE_LIST))) \
	    INILAY_ROOT=$(CURDIR) cellbench

# ==============================================================================
# Corner study of the detector's schematic
# ==============================================================================

CORNER_JOBS      ?= 3
comma            = ,
CORNER_BENCHES   = kernel latency tuning far single startup rate static energy ratio pulsegen
CROSSINGS        = ss_cold,ff_hot,sf,fs,ss_rc_low,ff_rc_high
CROSSING_BENCHES = kernel single far ratio static
END_BENCHES      = kernel latency far single startup rate static
VTAU_ENDS        = $(shell sed -n 's/^.param dvtau=0 vtau_lo=\(\S*\) vtau_hi=\(\S*\)/\1$(comma)\2/p' benches/detector.spice)

.PHONY: $(addprefix corners-,$(CORNER_BENCHES)) $(addprefix crossings-,$(CROSSING_BENCHES)) $(addprefix ends-,$(END_BENCHES))

corners: build $(addprefix corners-,$(CORNER_BENCHES)) $(addprefix crossings-,$(CROSSING_BENCHES)) $(addprefix ends-,$(END_BENCHES))

$(addprefix corners-,$(CORNER_BENCHES)): corners-%:
	$(call timed,$(BUILD)/corners/$*,$* --corner tt$(comma)ss_hot$(comma)ff_cold --schematic -j $(CORNER_JOBS))

$(addprefix crossings-,$(CROSSING_BENCHES)): crossings-%:
	@mkdir -p $(BUILD)/corners
	PYTHONPATH=$(INILAY_ROOT) signoff sim signoff/crossings.toml $* --corner $(CROSSINGS) --schematic -j $(CORNER_JOBS) \
	    --out $(BUILD)/corners/crossings_$* > $(BUILD)/corners/crossings_$*.txt 2>&1 || { cat $(BUILD)/corners/crossings_$*.txt; exit 1; }

# the vtau range ends at the three corners
$(addprefix ends-,$(END_BENCHES)): ends-%:
	$(call timed,$(BUILD)/corners/ends_$*,$* --corner tt$(comma)ss_hot$(comma)ff_cold --at dvtau=$(VTAU_ENDS) --schematic -j $(CORNER_JOBS))

# ==============================================================================
# Monte Carlo outside CI
# ==============================================================================

# N samples at tt in ranges of MC_RANGE, each range its own signoff sim with
# --seed K, so that its samples are seeds K * 10000 + 1 and on.
N         ?= 200
MC_RANGE  ?= 25
MC_JOBS   ?= 6
MC_RANGES  = $(shell seq 0 $$(( $(N) / $(MC_RANGE) - 1 )))

.PHONY: $(addprefix mc-range-,$(MC_RANGES))

mc: build
	@test $$(( $(N) % $(MC_RANGE) )) -eq 0 || { echo "mc: N=$(N) is not a multiple of MC_RANGE=$(MC_RANGE)" >&2; exit 1; }
	$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) -j$(MC_JOBS) $(addprefix mc-range-,$(MC_RANGES))
	PYTHONPATH=$(INILAY_ROOT) $(PYTHON) benches/mc.py --summary --samples $(N) $(addprefix $(BUILD)/mc/range_,$(MC_RANGES)) \
	    | tee $(BUILD)/mc/summary.txt

# A range whose samples miss a row still ends the sim with status 1, so the
# status is kept in the record and the summary checks every sample's figures.
$(addprefix mc-range-,$(MC_RANGES)): mc-range-%:
	@mkdir -p $(BUILD)/mc
	@PYTHONPATH=$(INILAY_ROOT) /usr/bin/time -f "cpu_s = %U wall_s = %e" -o $(BUILD)/mc/range_$*.time \
	    signoff sim signoff/coincidence.toml mc --corner tt --schematic --samples $(MC_RANGE) --seed $* -j 1 \
	    --out $(BUILD)/mc/range_$* > $(BUILD)/mc/range_$*.txt 2>&1; echo "status = $$?" >> $(BUILD)/mc/range_$*.txt
	@cat $(BUILD)/mc/range_$*.time >> $(BUILD)/mc/range_$*.txt
	@head -1 $(BUILD)/mc/range_$*.txt

# ==============================================================================
# Mismatch shares of the kernel
# ==============================================================================

SHARES_JOBS ?= 4

shares: build
	PYTHONPATH=$(INILAY_ROOT) $(PYTHON) -m inilay.shares --corner tt --jobs $(SHARES_JOBS) --out $(BUILD)/shares \
	    --csv doc/shares.csv --table doc/shares.rst --command "make shares"

# ==============================================================================
# Wiring of the extracted blocks
# ==============================================================================

WIRING_CELLS    = pulse_gen dpi_synapse lif_neuron bias_slice
WIRING_NETLISTS = $(addprefix build/extracted/,$(addsuffix .spice,$(WIRING_CELLS)))

.PHONY: wiring wiring-probe

# The extraction logs go to their own folder, because signoff extract empties
# its --out folder first and its default is that of signoff run.
wiring: build
	signoff extract signoff/coincidence.toml $(WIRING_CELLS) --out $(BUILD)/wiring
	PYTHONPATH=$(INILAY_ROOT) $(PYTHON) -m inilay.wiring --pending signoff/pending $(WIRING_NETLISTS)

# syn of the extracted synapse, probed whole beside the sum of its parts
wiring-probe: build
	signoff extract signoff/coincidence.toml dpi_synapse --out $(BUILD)/wiring
	PYTHONPATH=$(INILAY_ROOT) $(PYTHON) -m inilay.wiring --probe build/extracted/dpi_synapse.spice

# ==============================================================================
# MiM of the timing nodes
# ==============================================================================

MIM_CELLS = pulse_gen dpi_synapse lif_neuron

.PHONY: mim

# the MiM side that brings each extracted timing node to the working point
mim: build
	signoff extract signoff/coincidence.toml $(MIM_CELLS) --out $(BUILD)/wiring
	PYTHONPATH=$(INILAY_ROOT) $(PYTHON) -m inilay.sizing --extracted build/extracted

clean:
	rm -rf $(BUILD)
