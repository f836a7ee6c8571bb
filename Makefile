# ----------------------------------------------------------------
# Makefile: build, sign-off and tests of megquad
# ----------------------------------------------------------------

PYTHON  ?= python3
KIT     ?= sky130
BUILD   := build/$(KIT)
BLOCK   := switch_quads
SOURCES := $(wildcard megquad/*.py templates/*.j2)

.PHONY: all netlist layout signoff unit test clean

all: signoff

# ----------------------------------------------------------------
# Views
# ----------------------------------------------------------------

netlist: $(BUILD)/netlist/$(BLOCK).spice

layout: $(BUILD)/gds/$(BLOCK).gds

$(BUILD)/netlist/$(BLOCK).spice: $(SOURCES)
	$(PYTHON) -m megquad netlist $(BLOCK) --kit $(KIT)

$(BUILD)/gds/$(BLOCK).gds: $(SOURCES)
	$(PYTHON) -m megquad layout $(BLOCK) --kit $(KIT)

# ----------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------

signoff: netlist layout
	signoff run signoff/megquad_$(KIT).toml

# ----------------------------------------------------------------
# Tests
# ----------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: unit signoff

clean:
	rm -rf build
