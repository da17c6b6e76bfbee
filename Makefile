# ------------------------------------------------------------------------------
# Makefile    Build, test and sign off the uvlo cells
# ------------------------------------------------------------------------------

SPEC    ?= specs/uvlo.toml
BUILD   ?= build
PYTHON  ?= python3
VENV    ?= .venv
PY      := $(VENV)/bin/python
TOOL    := PYTHONPATH=src $(PY) -m radtripsizer

export PDK             := ihp-sg13g2
export OMP_NUM_THREADS := 1

JOBS    ?= $(shell env -u OMP_NUM_THREADS nproc)

.PHONY: uvlo records cells block gds geometry arrays calibrate test signoff venv clean

# ------------------------------------------------------------------------------
# Core cells and the specification that sizes each
# ------------------------------------------------------------------------------

CELLS := uvlo_core uvlo_core_k9 uvlo_core_n4
BLOCK := uvlo

SPEC_uvlo_core    := $(SPEC)
SPEC_uvlo_core_k9 := specs/uvlo_k9.toml
SPEC_uvlo_core_n4 := specs/uvlo_n4.toml

RECORDS := $(CELLS:%=$(BUILD)/cells/%.sizing.json)
GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
SIZING  := $(wildcard src/radtripsizer/decks/*.sp src/radtripsizer/data/*.json) \
           $(foreach module,spec record kit ngspice vbe equations sizing netlist layout \
                     bias frontend handover currents mismatch budgets block capacitance speed \
                     branches gradient cli, src/radtripsizer/$(module).py)

# one job a cell: size, netlist, layout and predictions
ALL := $(CELLS:%=all-%)
.PHONY: $(ALL)

# ------------------------------------------------------------------------------
# Main job: characterise, size, write the netlists and the layouts
# ------------------------------------------------------------------------------

uvlo: venv
	$(MAKE) --no-print-directory -j$(JOBS) -O $(ALL)
	cp $(RECORDS) $(CELLS:%=$(BUILD)/cells/%.spice) $(BUILD)/cells/$(BLOCK).spice cells/

$(ALL): all-%: | venv
	$(TOOL) all $(SPEC_$*) --build $(BUILD)

# the record is the one input of the netlist and the layout
.SECONDEXPANSION:
$(BUILD)/cells/%.sizing.json: $$(SPEC_$$*) $(SIZING) | venv
	$(TOOL) size $(SPEC_$*) --build $(BUILD)

# the block netlist from the record of the chosen core, into cells/; the
# record is sized again when a sizing source is newer
block: $(BUILD)/cells/uvlo_core.sizing.json | venv
	$(TOOL) netlist $(SPEC) --build $(BUILD)
	cp $(BUILD)/cells/$(BLOCK).spice cells/

$(BUILD)/gds/%.gds: | $(BUILD)/cells/%.sizing.json
	$(TOOL) layout $(SPEC_$*) --build $(BUILD)

records: | venv
	$(MAKE) --no-print-directory -j$(JOBS) -O $(RECORDS)

cells: records
	$(foreach cell,$(CELLS),$(TOOL) netlist $(SPEC_$(cell)) --build $(BUILD) &&) true

gds: records
	$(foreach cell,$(CELLS),$(TOOL) layout $(SPEC_$(cell)) --build $(BUILD) &&) true

# centroid, guard-ring and resistor-pair proofs on every built core
geometry: | $(GDS)
	PYTHONPATH=src $(PY) -m radtripsizer.geometry $(GDS)

# instances, area and ramp time of each array option, outside CI
arrays: venv
	PYTHONPATH=src $(PY) -m radtripsizer.arrays $(SPEC) --build $(BUILD)/arrays

# core Monte Carlo of each array option at K = 9, 25 and 49, outside CI; it
# rewrites the committed HBT calibration
calibrate: venv
	PYTHONPATH=src $(PY) -m radtripsizer.mismatch $(SPEC) --build $(BUILD)/mismatch \
	    --jobs $(JOBS) --count 100 --write src/radtripsizer/data/hbt_calibration.json

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: venv
	$(MAKE) --no-print-directory -j$(JOBS) -O $(ALL)
	PYTHONPATH=src $(PY) -m radtripsizer.geometry $(GDS)
	PYTHONPATH=src $(PY) -m pytest -q

signoff: venv
	@start=$$(date +%s); \
	signoff run signoff/uvlo.toml; status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test]"
	touch $@

clean:
	rm -rf $(BUILD)
