# ----------------------------------------------------------------
# Makefile: build, sign-off and tests of megquad
# ----------------------------------------------------------------

PYTHON  ?= python3
BLOCKS  := switch_quads clock_gen
SOURCES := $(wildcard megquad/*.py megquad/layout/*.py templates/*.j2)
CONFIGS := signoff/megquad_sky130.toml signoff/megquad_sg13g2.toml

.PHONY: all views netlist layout signoff unit test clean

all: signoff

# ----------------------------------------------------------------
# Views, SKY130 (SG13G2 has no cell yet)
# ----------------------------------------------------------------

views: netlist layout

netlist: $(BLOCKS:%=build/sky130/netlist/%.spice)

layout: $(BLOCKS:%=build/sky130/gds/%.gds)

build/sky130/netlist/%.spice: $(SOURCES)
	$(PYTHON) -m megquad netlist $* --kit sky130

build/sky130/gds/%.gds: $(SOURCES)
	$(PYTHON) -m megquad layout $* --kit sky130

# ----------------------------------------------------------------
# Sign-off, every configuration, failing if any run fails
# ----------------------------------------------------------------

signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------
# Tests
# ----------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: unit signoff

clean:
	rm -rf build
