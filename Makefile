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

.PHONY: uvlo cells gds test signoff venv clean

# ------------------------------------------------------------------------------
# Main job: characterise, size, write the netlist and the layout
# ------------------------------------------------------------------------------

RECORD  := $(BUILD)/cells/uvlo_core.sizing.json
SIZING  := $(wildcard src/radtripsizer/*.py src/radtripsizer/decks/*.sp)

uvlo: venv
	$(TOOL) all $(SPEC) --build $(BUILD)
	cp $(RECORD) $(BUILD)/cells/uvlo_core.spice cells/

# the record is the one input of the netlist and the layout
$(RECORD): $(SPEC) $(SIZING) | venv
	$(TOOL) size $(SPEC) --build $(BUILD)

cells: $(RECORD)
	$(TOOL) netlist $(SPEC) --build $(BUILD)

gds: $(RECORD)
	$(TOOL) layout $(SPEC) --build $(BUILD)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: venv
	$(TOOL) all $(SPEC) --build $(BUILD)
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
