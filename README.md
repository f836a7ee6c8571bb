# megquad

megquad sizes, draws and characterises the active core of a switch-based
spatio-temporal conductivity modulation gyrator on SKY130 (1.8 V) and
SG13G2 (1.2 V). The core holds a divide-by-2 clock generator with four
25% phases, inverter buffers with resistor feedback, and two
double-balanced nfet switch quads around a quarter-wave line.

The SKY130 core `gyrator_core` is built at the point that the
least-area search chose (`sizing/point_sky130.toml`): rendered from
Jinja2 templates, drawn in Magic with the kit's own device generators,
and signed off whole after extraction. Its two parts keep their own
reports, and the search keeps its own (`doc/size_sky130.rst`).

| block | contents | report |
|-------|----------|--------|
| `gyrator_core` | the clock generator and both switch quads in one layout, with matched phase routes; every bench runs on it | `doc/gyrator_core_sky130.rst` |
| `switch_quads` | the 16 nfet switches of the two quads | `doc/switch_quads_sky130.rst` |
| `clock_gen` | the divide-by-2 with its gated 25% phases and four tapered buffers with feedback resistors | `doc/clock_gen_sky130.rst` |

On SG13G2 the switch quads are drawn and signed off alone, while the
clock generator waits for its second attempt. The core's S-parameter
decks run on the quads through `benches/quads.py`, which drives their
phases from a stand-in clock generator: the studied buffer chain fed by
ideal phases in place of the divider. The rows that need the clock
generator or the whole core stay open in `signoff/pending`. The SG13G2
core has been studied in schematic at every corner; the study, the rows
that it misses and what the next attempt changes are in
`doc/sg13g2_study.rst`.

| block | contents | report |
|-------|----------|--------|
| `switch_quads` (SG13G2) | the 16 nfet switches, 45 um each in fingers of 7.5 um | `doc/switch_quads_sg13g2.rst` |

The equations behind the sizing are in `doc/equations.rst`: the ideal
gyrator derived in sympy, the device parameters of both kits at the five
corners, and the switch-loss model, which is checked against the phase
bench on the extracted block in every sign-off run.

## 1. Commands

The commands below run from the repository root.

| command     | what it does |
|-------------|--------------|
| `make`      | installs the Python packages, runs the model part of the least-area search against the committed SKY130 point, builds every netlist and layout from source and runs `signoff run` on every configuration |
| `make test` | runs the unit tests, then the same search check, build and sign-off |
| `make mc KIT=sky130 SAMPLES=60 SEED=N` | builds the views, runs the benches of the rows with samples at tt with that many samples and seed N into `build/mc/KIT`, and prints each row's worst sample with `python3 -m megquad mc` |

The package's own commands are listed below.

| command | what it does |
|---------|--------------|
| `python3 -m megquad derive` | prints the ideal gyrator's Fourier coefficients, sum and gains |
| `python3 -m megquad sim devices --jobs N` | measures the device parameters of both kits at every corner and writes `sizing/devices.toml` |
| `python3 -m megquad sim chain --jobs N` | calibrates the clock-chain power and edge model at every corner and writes `sizing/chain.toml` |
| `python3 -m megquad.pathsplit NETLIST --layout GDS` | splits the series resistance of one extracted switch path into channel, diffusion contacts, local interconnect and metal |
| `python3 -m megquad model --kit KIT` | prints the switch-loss model and the layout term, the chain's stage count and the modelled clock power at every corner |
| `python3 -m megquad study --jobs N` | runs the SG13G2 schematic study with `signoff sim` into `build/study` and writes `sizing/sg13g2_study.toml`; `--summary-only` rewrites the summary from the saved runs |
| `python3 -m megquad size --kit sky130 --jobs N` | least-area search with its confirmation runs on the schematic at every corner; writes `sizing/point_sky130.toml` and `sizing/calibration_sky130.toml` |
| `python3 -m megquad size --kit sky130 --check` | the model part of the search alone, without simulation; fails unless it gives the committed point again |
| `python3 -m megquad size --kit sky130 --calibrate RUN` | calibrates the search at the committed point from the run folders of a `signoff run` of it and from its schematic runs |
| `python3 -m megquad size --kit sky130 --miss RUN` | adds the extracted figures of a searched point that missed a row after its redraw to the calibration |
| `python3 -m megquad area --kit sky130 --jobs N` | draws the layouts of the area fit in Magic and writes `sizing/area_sky130.toml` |
| `python3 -m megquad.grid --kit sky130 --jobs N` | the brute-force grid beside the search on the schematic, a benchmark, into `build/grid` and `sizing/grid_sky130.toml` |
| `python3 -m megquad settle --kit KIT --jobs N` | runs each bench far past its counts with `signoff sim` into `build/settle` at tt, ss_hot and ff_cold and writes the settling of every count to `sizing/settle_KIT.toml`; `--summary-only` rewrites it from the saved runs |

The configurations are `signoff/megquad_sky130.toml` and
`signoff/megquad_sg13g2.toml`. Each includes its locked limits and adds
the cells, benches, faults and simulator settings. Most of the time of
`.ci/run` goes into the extracted transients of gyrator_core; the
times of the last clean-clone run are in `doc/design_review.rst`,
section 2.

`bash .ci/run` installs the Python packages, prints `signoff/pending` and
calls `make test`. It fails when a unit test or `signoff run` fails.

## 2. Tools

The project needs the tools below on the machine, and a kit tree under
`$PDK_ROOT` (sky130A and ihp-sg13g2).

| tool | use |
|------|-----|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every specification row over corners and mismatch |
| ngspice 45 | benches and unit tests |
| Magic | layout, through the kit's device generators |
| netgen, KLayout | called by `signoff` |
| Python 3.11 | numpy, scipy, sympy and Jinja2, with pytest and the klayout module for the tests, installed by `make`, `make test` and `.ci/run` |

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
| `megquad/gyrator.py` | ideal gyrator in sympy |
| `megquad/sim.py` | device parameters from batch ngspice |
| `megquad/model.py` | switch-loss model, layout term and clock-chain delay |
| `megquad/size.py` | least-area search, its calibration, confirmation and check |
| `megquad/area.py` | area model of gyrator_core fitted on drawn layouts |
| `megquad/confirm.py` | schematic runs of a design point with `signoff sim` |
| `megquad/grid.py` | brute-force grid of design points, a benchmark of the search |
| `megquad/chain.py` | clock-chain calibration run, power and edge model, stage count |
| `megquad/netlist.py` | SPICE rendering of the cell templates |
| `megquad/layout/__init__.py` | block cell lists, Magic batch run |
| `megquad/layout/geometry.py` | kit geometry table, strap sizes, coordinates of the switch quads and the clock generator |
| `megquad/layout/script.py` | Magic Tcl writer |
| `megquad/layout/straps.py` | vias, stripes, substrate ring, well and supply taps shared by the cells |
| `megquad/layout/switch_*.py` | one module per switch cell, from `switch_fet` up to `switch_quads` |
| `megquad/layout/devices.py`, `latch.py`, `nor2.py`, `divider.py`, `buffer.py`, `clock_gen.py` | cells of the clock generator |
| `megquad/layout/gyrator_core.py` | placement of both parts and the four matched phase routes |
| `megquad/pathsplit.py` | series resistance of one switch path split into channel, contacts and wiring |
| `megquad/mc.py` | worst sample of each row with samples, for `make mc` |
| `megquad/sparam.py` | carrier S-parameters with the image term |
| `megquad/clock.py` | duty, overlap, edges, power and phase order of the clock bench |
| `megquad/study.py` | SG13G2 schematic study: chain, divider and width sweeps, settling, run time and the choice |
| `megquad/settle.py` | shortest settled run of each bench of a kit, from long runs |
| `megquad/standin.py` | a core deck run on the switch quads with a stand-in clock generator, for `benches/quads.py` |
| `sizing/point_sky130.toml` | the SKY130 design point that the netlist and layout generators read, generated by `megquad size` |
| `sizing/calibration_sky130.toml` | the search's calibration: chain constants, and figures of the signed-off point and of each missed point on the extracted core, the schematic and the model, generated by `megquad size` |
| `sizing/area_sky130.toml` | the area fit with its layouts, generated by `megquad area` |
| `sizing/grid_sky130.toml` | the grid benchmark, generated by `megquad.grid` |
| `sizing/devices.toml` | device parameters per kit and corner, generated by `megquad sim devices` |
| `sizing/chain.toml` | clock-chain calibration per kit and corner, generated by `megquad sim chain` |
| `sizing/sg13g2_study.toml` | figures of the SG13G2 study, generated by `megquad study` with the benches of commit 968994a |
| `sizing/settle_sky130.toml`, `sizing/settle_sg13g2.toml` | settling of the bench counts per kit, generated by `megquad settle` |
| `templates/` | one Jinja2 template per cell |
| `benches/` | one ngspice deck per bench for both kits, its post script, one include per kit (`kit_sky130.inc`, `kit_sg13g2.inc`) with the frequencies, source level and counts, named in the kit's configuration, and the ideal divider and bench command (`ideal_divider.inc`, `quads.py`) of a kit whose core is not drawn |
| `signoff/` | configurations, the locked specification and the pending list |
| `tests/` | unit tests, own cases in `tests/cases`, bench log extracts in `tests/fixtures`, fault patches in `tests/faults` |
| `doc/` | design review table and block reports |

The locked specification is a copy of the project's lock, made with
`rsync -rl --exclude pending` from the lock folder, and is never edited
here. `signoff run` compares the copy with the lock.
