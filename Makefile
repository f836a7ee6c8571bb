# ----------------------------------------------------------------
# Makefile: build, sign-off and tests of megquad
# ----------------------------------------------------------------

PYTHON  ?= python3
SOURCES := $(wildcard megquad/*.py megquad/layout/*.py templates/*.j2 sizing/point_*.toml)
CONFIGS := signoff/megquad_sky130.toml signoff/megquad_sg13g2.toml

# SKY130 is signed off as the whole core. SG13G2 signs off its switch
# quads, and its benches drive them from a stand-in clock generator
# until its own is drawn.
SKY130_NETLISTS := build/sky130/netlist/gyrator_core.spice
SKY130_LAYOUTS  := build/sky130/gds/gyrator_core.gds
SG13G2_NETLISTS := build/ihp-sg13g2/netlist/switch_quads.spice \
                   build/ihp-sg13g2/netlist/clock_gen_stand_in.spice
SG13G2_LAYOUTS  := build/ihp-sg13g2/gds/switch_quads.gds

.PHONY: all deps size views netlist layout signoff unit test clean

all: size signoff

# ----------------------------------------------------------------
# Python packages, once per change of pyproject.toml
# ----------------------------------------------------------------

deps: build/.deps

build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@mkdir -p build && touch $@

# ----------------------------------------------------------------
# Least-area search, model part, against the committed points
# ----------------------------------------------------------------

SEARCHED := sky130

size: deps
	@for kit in $(SEARCHED); do \
	    $(PYTHON) -m megquad size --kit $$kit --check --jobs $(JOBS) || exit 1; \
	done

# ----------------------------------------------------------------
# Views
# ----------------------------------------------------------------

views: deps netlist layout

netlist: $(SKY130_NETLISTS) $(SG13G2_NETLISTS)

layout: $(SKY130_LAYOUTS) $(SG13G2_LAYOUTS)

build/sky130/netlist/%.spice: $(SOURCES)
	$(PYTHON) -m megquad netlist $* --kit sky130

build/sky130/gds/%.gds: $(SOURCES)
	$(PYTHON) -m megquad layout $* --kit sky130

build/ihp-sg13g2/netlist/%.spice: $(SOURCES)
	$(PYTHON) -m megquad netlist $* --kit ihp-sg13g2

build/ihp-sg13g2/gds/%.gds: $(SOURCES)
	$(PYTHON) -m megquad layout $* --kit ihp-sg13g2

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
# Mismatch rows with more samples, another seed, at tt
# ----------------------------------------------------------------

KIT     ?= sky130
SAMPLES ?= 60
SEED    ?= 1
JOBS    ?= 2

.PHONY: mc

# The benches are looked up before the views are built, so a kit with
# no bench fails at once.
mc:
	@$(PYTHON) -m megquad mc benches --kit $(KIT) > /dev/null
	@$(MAKE) --no-print-directory views
	@status=0; \
	signoff sim signoff/megquad_$(KIT).toml $$($(PYTHON) -m megquad mc benches --kit $(KIT)) \
	    --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) --out build/mc/$(KIT) || status=1; \
	$(PYTHON) -m megquad mc worst --kit $(KIT) --samples $(SAMPLES) \
	    build/mc/$(KIT)/spec/values.csv || status=1; \
	exit $$status

# ----------------------------------------------------------------
# Tests
# ----------------------------------------------------------------

unit: deps
	$(PYTHON) -m pytest -q tests

test: unit size signoff

clean:
	rm -rf build
