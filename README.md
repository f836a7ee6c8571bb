# megquad

megquad sizes, draws and characterises the active core of a switch-based
spatio-temporal conductivity modulation gyrator on SKY130 (1.8 V) and
SG13G2 (1.2 V). The core holds a divide-by-2 clock generator with four
25% phases, inverter buffers with resistor feedback, and two
double-balanced nfet switch quads around a quarter-wave line.

The first block built is `switch_quads` on SKY130: the 16 nfet switches of
the two quads, rendered from Jinja2 templates, drawn in Magic with the
kit's own device generator, and characterised in ngspice with ideal 25%
phase sources until the clock chain exists. Its report is
`doc/switch_quads_sky130.rst`. No SG13G2 cell is built yet, so the SG13G2
configuration runs with every row open.

## 1. Commands

The two commands below run from the repository root.

| command     | what it does |
|-------------|--------------|
| `make`      | builds every netlist and layout from source and runs `signoff run` on every configuration |
| `make test` | runs the unit tests, then the same build and sign-off |

The configurations are `signoff/megquad_sky130.toml` and
`signoff/megquad_sg13g2.toml`. Each includes its locked limits and adds
the cells, benches, faults and simulator settings. A whole run of both
took 1238 s in `.ci/run` on a clean clone of commit c16aa06 held to two
cores, most of it in
the extracted S-parameter transients.

`bash .ci/run` installs the Python packages, prints `signoff/pending` and
calls `make test`. It fails when a unit test or `signoff run` fails.

## 2. Tools

The project needs the tools below on the machine, and a kit tree under
`$PDK_ROOT` (sky130A now, ihp-sg13g2 later).

| tool | use |
|------|-----|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every specification row over corners and mismatch |
| ngspice 45 | benches and unit tests |
| Magic | layout, through the kit's device generators |
| netgen, KLayout | called by `signoff` |
| Python 3.11 | numpy, scipy, sympy, Jinja2 and pytest, installed by `.ci/run` |

The last line of `signoff run` is its verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
stands in `signoff/pending` with its reason, which is the state of the
project until every row, cell, bench and fault of the specification is
built and met.

## 3. Layout of the repository

The folders and their contents are listed below.

| path | contents |
|------|----------|
| `megquad/kits.py` | kit table and the phase map of the quads |
| `megquad/netlist.py` | SPICE rendering of the cell templates |
| `megquad/layout.py` | Magic Tcl writer and Magic batch run |
| `megquad/sparam.py` | carrier S-parameters with the image term |
| `templates/` | one Jinja2 template per cell |
| `benches/` | ngspice decks and their post scripts |
| `signoff/` | configurations, the locked specification and the pending list |
| `tests/` | unit tests, own cases in `tests/cases`, fault patches in `tests/faults` |
| `doc/` | design review table and block reports |

The locked specification is a copy of the project's lock, made with
`rsync -rl --exclude pending` from the lock folder, and is never edited
here. `signoff run` compares the copy with the lock.
