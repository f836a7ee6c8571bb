# ----------------------------------------------------------------
# study.py: SG13G2 schematic study of the whole core
# ----------------------------------------------------------------
"""Runs the SG13G2 gyrator_core schematic through the benches with
`signoff sim` and chooses the switch width, the chain and the divider
from every row together.

A point is a switch width, a buffer chain (stage count, taper, unit
inverter) and a divider size (latch and NOR widths). Each point gets its
own folder under build/study/sg13g2 with its netlist and a configuration
that includes the locked SG13G2 limits, so that its runs see the kit's
corner libraries as the sign-off does.
"""
import argparse
import concurrent.futures
import dataclasses
import json
import math
import pathlib
import shutil
import statistics
import subprocess
import sys
import time

from megquad import clock, kits, mc, model, netlist, settle, sim, sparam

KIT   = "ihp-sg13g2"
REPO  = pathlib.Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "study" / "sg13g2"
LIMITS = REPO / "signoff" / "megquad_sg13g2.limits.toml"
DECKS = {name: REPO / "benches" / f"{name}.sp"
         for name in ("clock", "sparam_tx", "sparam_ant", "phase")}

# The study's switch fingers, 2.5 um wide. The drawn quads split the
# chosen 45 um into fingers of 7.5 um, which ran faster after extraction
# and lost less.
FINGER_UM = 2.5

# Edge rule of the last stage at the slow corner, as a share of T_m/4
EDGE_SHARE  = 0.40
SLOW_CORNER = "ss_hot"
FAST_CORNER = "ff_cold"

PHASE_FIGURES = tuple(f"fwd_gain_s{slot}" for slot in range(4)) + \
                tuple(f"rev_inv_s{slot}" for slot in range(4)) + ("r_series_ohm",)

# Guard against a hung run only
TIMEOUT_S = 3600


class StudyError(Exception):
    """A point, a run or a result that gives no valid figure."""


# ----------------------------------------------------------------
# Points
# ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    width_um: float
    stages:   int
    taper:    float
    unit_um:  float = 1.0
    latch_um: float = 2.0
    nor_um:   float = 1.0

    @property
    def name(self):
        return (f"w{self.width_um:g}_n{self.stages}_t{self.taper:.2f}_u{self.unit_um:g}"
                f"_l{self.latch_um:g}_g{self.nor_um:g}")

    def switch(self):
        fingers = round(self.width_um / FINGER_UM)
        if fingers < 1 or not math.isclose(fingers * FINGER_UM, self.width_um, abs_tol=1e-9):
            raise StudyError(f"{self.name}: width is no whole number of {FINGER_UM:g} um fingers")
        return {"fingers": fingers, "finger_um": FINGER_UM}

    def clock(self):
        if self.stages < 1 or self.taper <= 0 or self.unit_um <= 0:
            raise StudyError(f"{self.name}: no chain of these sizes")
        table = dict(kits.CLOCK[KIT])
        unit = kits.KITS[KIT]["inverter"]
        ratio = unit["wp_um"] / unit["wn_um"]
        table.update(stages=self.stages, taper=self.taper,
                     inverter={"wn_um": self.unit_um, "wp_um": ratio * self.unit_um})
        for gate, width in (("latch", self.latch_um), ("nor", self.nor_um)):
            base = table[gate]
            table[gate] = {key: value * width / base["wn_um"] if key.endswith("_um") else value
                           for key, value in base.items()}
        return table


def kit_point():
    """The point of the kit table, the one that the study chose."""
    table = kits.CLOCK[KIT]
    return Point(kits.switch_size(KIT)["width_um"], table["stages"], table["taper"],
                 table["inverter"]["wn_um"], latch_um=table["latch"]["wn_um"],
                 nor_um=table["nor"]["wn_um"])


def edge_limit_ps():
    return EDGE_SHARE * kits.operating_point(KIT)["t_m"] / 4 * 1e12


# ----------------------------------------------------------------
# Runs
# ----------------------------------------------------------------

CONFIG = '''\
# Written by megquad.study for one study point. Not a sign-off.
include = "signoff/megquad_sg13g2.limits.toml"

[[cell]]
name       = "gyrator_core"
layout     = ""
schematic  = "{schematic}"
{benches}
[spice]
include = ["{include}"]
options = "rshunt=1e9 klu"
'''

BENCH = '''
[[bench]]
name = "{name}"
deck = "{deck}"
'''


# Ideal phases in place of the divider, for the runs that judge the
# chain and the quads apart from the divider: the subcircuit that the
# benches of the SG13G2 switch quads include
IDEAL_DIVIDER_FILE = REPO / "benches" / "ideal_divider.inc"


def divider_span(text):
    """Start and end of the divider subcircuit in a netlist."""
    start = text.index(".subckt divider ")
    return start, text.index(".ends divider", start) + len(".ends divider\n")


def ideal_divider_text():
    text = IDEAL_DIVIDER_FILE.read_text()
    start, stop = divider_span(text)
    return text[start:stop]


def ideal_divider(text):
    """A gyrator_core netlist with the divider swapped for ideal phases."""
    start, stop = divider_span(text)
    return text[:start] + ideal_divider_text() + text[stop:]


# Ideal phases at the switch gates in place of the whole clock
# generator, with a given 10% to 90% edge, for the loss that the
# quads reach with edges no chain gives
IDEAL_GATES = """\
.subckt clock_gen CKP CKN ip qp in qn VDD VSS
* ideal gate phases of the study, not a drawn cell
.param trise={trise} high={{{duty}*2*tin}}
Vip ip VSS pulse(0 {{vdd}} {{tin/2-trise/2}} {{trise}} {{trise}} {{high-trise}} {{2*tin}})
Vqp qp VSS pulse(0 {{vdd}} {{tin-trise/2}} {{trise}} {{trise}} {{high-trise}} {{2*tin}})
Vin in VSS pulse(0 {{vdd}} {{3*tin/2-trise/2}} {{trise}} {{trise}} {{high-trise}} {{2*tin}})
Vqn qn VSS pulse(0 {{vdd}} {{2*tin-trise/2}} {{trise}} {{trise}} {{high-trise}} {{2*tin}})
RM M VSS 1k
RS S VSS 1k
.ends clock_gen
"""


def ideal_gates(text, edge_ps, duty=0.25):
    """A gyrator_core netlist whose clock generator is ideal phases at
    the gates with a 10% to 90% edge of edge_ps and a duty at VDD/2."""
    start = text.index(".subckt clock_gen ")
    stop = text.index(".ends clock_gen", start) + len(".ends clock_gen\n")
    return text[:start] + IDEAL_GATES.format(trise=f"{edge_ps / 0.8:g}p", duty=f"{duty:g}") + text[stop:]


def prepare(point, build=BUILD, ideal=None):
    """Netlist and configuration of a point, in its own folder. ideal is
    None for the whole core, "divider" for ideal phases in place of the
    divider, or (edge_ps, duty) for ideal phases at the switch gates."""
    if ideal is None:
        suffix = ""
    elif ideal == "divider":
        suffix = "_ideal"
    else:
        suffix = f"_gates{ideal[0]:g}_{ideal[1]:g}"
    folder = pathlib.Path(build) / (point.name + suffix)
    path = netlist.write_block("gyrator_core", KIT, folder, point.switch(), point.clock())
    if ideal == "divider":
        path.write_text(ideal_divider(path.read_text()))
    elif ideal is not None:
        path.write_text(ideal_gates(path.read_text(), *ideal))
    benches = "".join(BENCH.format(name=name, deck=deck.relative_to(REPO))
                      for name, deck in DECKS.items())
    config = folder / "megquad_sg13g2.toml"
    include = sparam.kit_include(KIT).relative_to(REPO)
    config.write_text(CONFIG.format(schematic=path.relative_to(REPO), benches=benches,
                                    include=include))
    return folder, config


def shown(path):
    """A path as signoff is given it, relative to the project where it
    lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def signoff_sim(config, benches, corners, out, jobs, schematic=True, at=()):
    """signoff sim of benches at corners into out, without samples, and
    with each parameter setting of at. Returns what it printed."""
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not installed")
    command = ["signoff", "sim", shown(config), *benches,
               "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
               "--out", shown(out)]
    command += ["--schematic"] * schematic
    for setting in at:
        command += ["--at", setting]
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True,
                                timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise StudyError(f"signoff sim of {', '.join(benches)} into {out} timed out "
                         f"after {TIMEOUT_S} s") from None
    return result.stdout + result.stderr


def simulate(point, benches, corners, jobs=2, at=None, label="runs", build=BUILD, ideal=None):
    """Run benches of a point at the given corners with signoff sim and
    return the folder that holds spec/BENCH/CORNER."""
    folder, config = prepare(point, build, ideal)
    out = folder / label
    settings = [at] if isinstance(at, str) else at or []
    (folder / f"{label}.log").write_text(signoff_sim(config, benches, corners, out, jobs,
                                                     at=settings))
    if not (out / "spec").is_dir():
        raise StudyError(f"{point.name}: signoff sim left no runs, see {folder / label}.log")
    return out


def run_folder(out, bench, corner):
    folder = pathlib.Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise StudyError(f"no run folder {folder}")
    return folder


# ----------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------

def clock_figures(folder, counts=None):
    try:
        return clock.measure(folder, KIT, counts=counts)
    except sparam.MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None


def sparam_figures(bench, folder, counts=None):
    try:
        return sparam.measure(bench, folder, KIT, counts)
    except sparam.MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None


def phase_figures(folder):
    log = pathlib.Path(folder) / "run.log"
    try:
        return {name: model.bench_figure(log, name) for name in PHASE_FIGURES}
    except model.ModelError as error:
        raise StudyError(str(error)) from None


# ----------------------------------------------------------------
# Rows of the specification
# ----------------------------------------------------------------

BENCHES = ("clock", "sparam_tx", "sparam_ant", "phase")


def relative_margin(row, value):
    """A row's margin over the size of its limit, so that rows of
    different units compare; negative past it. A row with two limits is
    measured against half its range."""
    if row.min is not None and row.max is not None:
        size = (row.max - row.min) / 2
    else:
        size = abs(row.min if row.min is not None else row.max)
    return row.margin(value) / size


def spec_rows(path=LIMITS):
    """The binding rows of the locked limits that the benches measure at
    every corner: no sampled, stretch or area row."""
    path = pathlib.Path(path)
    limits = sim.read_toml(path, StudyError, "no limits file")
    rows = []
    for entry in limits.get("spec", []):
        if entry.get("samples") or entry.get("stretch"):
            continue
        bench, _, figure = entry["figure"].partition(".")
        if bench not in BENCHES:
            continue
        try:
            low, high = mc.limit_of(entry, "min", path), mc.limit_of(entry, "max", path)
        except mc.MismatchError as error:
            raise StudyError(str(error)) from None
        rows.append(mc.Row(entry["name"], bench, figure, entry.get("unit", ""), 0, low, high))
    if not rows:
        raise StudyError(f"{path}: no binding row")
    return rows


def tightest(rows, figures):
    """(margin, row name, corner) of the tightest row over every corner.
    figures is {corner: {bench.figure: value}}. A row with no figure
    at a corner fails."""
    worst = None
    for corner, values in figures.items():
        for row in rows:
            key = f"{row.bench}.{row.figure}"
            if key not in values:
                raise StudyError(f"{corner}: no figure {key}")
            found = (relative_margin(row, values[key]), row.name, corner)
            if worst is None or found[0] < worst[0]:
                worst = found
    if worst is None:
        raise StudyError("no figures to judge")
    return worst


def missed(rows, figures):
    """Names of the rows that miss at some corner."""
    return sorted({row.name for values in figures.values() for row in rows
                   if relative_margin(row, values[f"{row.bench}.{row.figure}"]) < 0})


def margins(rows, figures):
    """Every row's margin at every corner, least first."""
    return sorted(relative_margin(row, values[f"{row.bench}.{row.figure}"])
                  for values in figures.values() for row in rows)


def choose(results, rows):
    """The point that meets every row with the most margin on its
    tightest row. Where none meets every row, the point that misses the
    fewest rows. Ties go to the point whose margins, least first, are
    greater. results is {point name: figures}. Returns (name, margin,
    row, corner, met)."""
    if not results:
        raise StudyError("no point to choose from")
    best = None
    for name, figures in results.items():
        margin, row, corner = tightest(rows, figures)
        key = (-len(missed(rows, figures)), margins(rows, figures))
        if best is None or key > best[0]:
            best = (key, name, margin, row, corner)
    return (*best[1:], best[2] >= 0)


# ----------------------------------------------------------------
# Chain for a width
# ----------------------------------------------------------------

# Unit inverters tried for each stage count, and tapers as factors on
# the one that spreads the switch load over the stages evenly at the
# slow corner. Factors above one grow the last stage for a faster edge.
UNITS   = {4: (3.0, 4.0, 5.0, 6.0), 2: (6.0, 8.0)}
FACTORS = {4: (1.0, 1.15, 1.3), 2: (1.0, 1.3)}


def chain_candidates(width_um, devices=None):
    device = (devices or sim.device)(KIT, SLOW_CORNER)
    unit = kits.KITS[KIT]["inverter"]
    share = (unit["wn_um"] + unit["wp_um"]) / unit["wn_um"]
    load = 4 * device["c_g_ff_um"] * width_um
    points = []
    for stages, units in UNITS.items():
        for size in units:
            even = (load / (device["c_g_ff_um"] * share * size)) ** (1.0 / stages)
            for factor in FACTORS[stages]:
                points.append(Point(width_um, stages, round(even * factor, 2), size))
    return points


def chain_figures(point, jobs):
    """Clock figures of a chain: the chain from ideal phases at the slow
    corner, and the whole clock generator at the fast corner."""
    ideal = simulate(point, ["clock"], [SLOW_CORNER], jobs, label="chain", ideal="divider")
    real = simulate(point, ["clock"], [FAST_CORNER], jobs, label="chain")
    found = {}
    for side, out, corner in (("slow", ideal, SLOW_CORNER), ("fast", real, FAST_CORNER)):
        try:
            found[side] = clock_figures(run_folder(out, "clock", corner))
        except StudyError as error:
            found[f"{side}_error"] = str(error)
    return found


def chain_margin(found, rows):
    """Margin of a chain on its tightest clock row: the edge rule and the
    duty at the slow corner, driven by ideal phases, and the duty, power
    and phase order of the whole clock generator at the fast corner.
    None when a run gave no figures or the order is wrong."""
    if "slow" not in found or "fast" not in found or not found["fast"]["phase_order_ok"]:
        return None
    limit = edge_limit_ps()
    margins = [(limit - found["slow"]["edge_max_ps"]) / limit]
    for row in rows:
        if row.bench != "clock":
            continue
        sides = ("slow", "fast") if row.figure.startswith("duty_") else ("fast",)
        margins += [relative_margin(row, found[side][row.figure]) for side in sides]
    return min(margins)


def pick_chain(candidates):
    """The chain with the most margin on its tightest clock row.
    candidates is a list of (point, figures, margin)."""
    measured = [entry for entry in candidates if entry[2] is not None]
    if not measured:
        raise StudyError("no chain passes the pulses at the slow corner and runs in order")
    return max(measured, key=lambda entry: entry[2])


# ----------------------------------------------------------------
# Whole point
# ----------------------------------------------------------------

def core_clock(folder, f_in=None):
    """Clock figures of the whole core, its divider included, that hold
    whether or not it runs in order: the order, each duty that can be
    read (None where not), and the power."""
    f_in = f_in or kits.operating_point(KIT)["f_in"]
    t_m = 2.0 / f_in
    counts = clock.kit_counts(KIT)
    try:
        waves = sparam.read_waveform(pathlib.Path(folder) / clock.WAVEFORM, clock.COLUMNS,
                                     clock.run_end(t_m, counts))
        time = waves["time"]
        start, stop = clock.window(t_m, counts)
        level = clock.MID * clock.mean(time, waves[clock.SUPPLY], start, stop)
        phases = {name: waves[clock.GATES[name]] for name in clock.PHASES}
        found = {"phase_order_ok": clock.phase_order_ok(time, phases, waves[clock.CLOCK], level, t_m),
                 "power_mw": clock.power_mw(time, waves[clock.SUPPLY], waves[clock.CURRENT],
                                            start, stop)}
    except sparam.MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None
    for name in clock.PHASES:
        try:
            found[f"duty_{name}_pct"] = clock.duty_pct(time, phases[name], level, start, stop, name)
        except sparam.MeasureError:
            found[f"duty_{name}_pct"] = None
    return found


def point_figures(point, jobs, corners):
    """Figures of a point at every corner, {corner: {bench.figure: value}}:
    every bench with the chain driven by ideal phases, and the clock
    bench of the whole core, divider included, under 'core.'."""
    ideal = simulate(point, BENCHES, corners, jobs, label="rows", ideal="divider")
    real = simulate(point, ["clock"], corners, jobs, label="core")
    figures = {}
    for corner in corners:
        values = {}
        for name, value in clock_figures(run_folder(ideal, "clock", corner)).items():
            values[f"clock.{name}"] = value
        for bench in ("tx", "ant"):
            found = sparam_figures(bench, run_folder(ideal, f"sparam_{bench}", corner))
            values.update({f"sparam_{bench}.{name}": value for name, value in found.items()})
        found = phase_figures(run_folder(ideal, "phase", corner))
        values.update({f"phase.{name}": value for name, value in found.items()})
        found = core_clock(run_folder(real, "clock", corner))
        values.update({f"core.{name}": value for name, value in found.items()})
        figures[corner] = values
    return figures


def judged(figures):
    """Figures as the rows read them. Duty and power are the whole
    core's; a corner where its divider does not run in order, or a
    phase whose duty can't be read, counts a duty of 0. The carrier and
    phase rows are those of the chain driven by ideal phases."""
    out = {}
    for corner, values in figures.items():
        row = {key: value for key, value in values.items() if not key.startswith("core.")}
        running = values["core.phase_order_ok"] == 1
        for phase in clock.PHASES:
            duty = values[f"core.duty_{phase}_pct"]
            row[f"clock.duty_{phase}_pct"] = duty if running and duty is not None else 0.0
        row["clock.power_mw"] = values["core.power_mw"]
        out[corner] = row
    return out


# ----------------------------------------------------------------
# Divider for a chain
# ----------------------------------------------------------------

# Latch and NOR nfet widths tried for each chosen chain, um
DIVIDERS = ((2.0, 1.0), (2.0, 2.0), (4.0, 1.0), (4.0, 2.0), (6.0, 2.0), (6.0, 3.0), (8.0, 2.0))


def divider_margin(found, rows):
    """(corners in order, margin of the tightest clock row over the
    corners in order) of one divider size; found is {corner: core_clock}."""
    running = [corner for corner, values in found.items() if values["phase_order_ok"] == 1]
    least = None
    for corner in running:
        for row in rows:
            if row.bench != "clock":
                continue
            value = found[corner][row.figure]
            margin = relative_margin(row, value if value is not None else 0.0)
            least = margin if least is None else min(least, margin)
    return len(running), least


def pick_divider(candidates):
    """The size that runs in order at the most corners, then the one with
    the most margin there. candidates is a list of (point, found, score)."""
    if not candidates:
        raise StudyError("no divider to pick from")
    return max(candidates, key=lambda entry: (entry[2][0], -math.inf if entry[2][1] is None
                                              else entry[2][1]))


# ----------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------

WIDTHS  = (30.0, 40.0, 45.0, 50.0, 55.0, 60.0, 70.0)
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")


def parallel(function, items, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))


def sweep_chains(widths, workers, rows):
    """{width: {"chosen": point name, "candidates": {name: figures}}}"""
    work = [point for width in widths for point in chain_candidates(width)]
    found = dict(zip([point.name for point in work],
                     parallel(lambda point: chain_figures(point, 1), work, workers)))
    return pick_chains(work, found, widths, rows)


def pick_chains(work, found, widths, rows):
    chains = {}
    for width in widths:
        entries = [(point, found[point.name], chain_margin(found[point.name], rows))
                   for point in work if point.width_um == width]
        chosen = pick_chain(entries)
        chains[f"{width:g}"] = {
            "chosen":     chosen[0].name,
            "point":      dataclasses.asdict(chosen[0]),
            "margin":     chosen[2],
            "candidates": {point.name: {"point": dataclasses.asdict(point), "margin": margin,
                                        **figures}
                           for point, figures, margin in entries},
        }
    return chains


def sweep_dividers(chains, workers, rows):
    """{width: {"chosen": name, "point": fields, "candidates": {...}}}:
    the whole core's clock bench at every corner for each divider size
    with the width's chosen chain."""
    work = [dataclasses.replace(Point(**entry["point"]), latch_um=latch, nor_um=nor)
            for entry in chains.values() for latch, nor in DIVIDERS]
    outs = parallel(lambda point: simulate(point, ["clock"], CORNERS, 1, label="divider"),
                    work, workers)
    found = {point.name: {corner: core_clock(run_folder(out, "clock", corner)) for corner in CORNERS}
             for point, out in zip(work, outs)}
    dividers = {}
    for width in chains:
        entries = [(point, found[point.name], divider_margin(found[point.name], rows))
                   for point in work if f"{point.width_um:g}" == width]
        chosen = pick_divider(entries)
        dividers[width] = {
            "chosen":     chosen[0].name,
            "point":      dataclasses.asdict(chosen[0]),
            "candidates": {point.name: {"point": dataclasses.asdict(point), "running": score[0],
                                        "margin": score[1], "corners": figures}
                           for point, figures, score in entries},
        }
    return dividers


def sweep_points(dividers, workers):
    points = [Point(**entry["point"]) for entry in dividers.values()]
    per_point = max(1, workers // max(1, len(points)))
    results = parallel(lambda point: point_figures(point, per_point, CORNERS), points,
                       min(workers, len(points)))
    return {point.name: figures for point, figures in zip(points, results)}


def save(data, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no study results {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: unparsed, {error}") from None


# ----------------------------------------------------------------
# Input clock and gate edges at the chosen point
# ----------------------------------------------------------------

INPUT_CLOCKS_GHZ = (2.0, 2.5, 3.0, 3.5, 4.0)
EDGE_RUNS = ((15.0, 0.25), (30.0, 0.25), (46.0, 0.25), (30.0, 0.27), (46.0, 0.27))


def input_clock_limit(point, workers):
    """The whole core's clock bench at the slow corner over input clocks
    up to the kit's, {GHz: core_clock}."""
    clocks = ",".join(f"{value:g}e9" for value in INPUT_CLOCKS_GHZ)
    out = simulate(point, ["clock"], [SLOW_CORNER], workers, at=f"fin={clocks}",
                   label="input_clock")
    found = {}
    for folder in sorted((pathlib.Path(out) / "spec" / "clock").glob(f"{SLOW_CORNER}_fin_*")):
        value = float(folder.name.rsplit("_", 1)[1])
        found[f"{value / 1e9:g}"] = core_clock(folder, value)
    if len(found) != len(INPUT_CLOCKS_GHZ):
        raise StudyError(f"{point.name}: {len(found)} of {len(INPUT_CLOCKS_GHZ)} input clock runs")
    return found


def edge_runs(point, workers):
    """Loss and isolation at the slow corner with ideal gate phases of
    given edges and duties, {"edge,duty": figures}."""
    def one(run):
        edge, duty = run
        out = simulate(point, ["sparam_tx"], [SLOW_CORNER], 1, label="edges", ideal=(edge, duty))
        found = sparam_figures("tx", run_folder(out, "sparam_tx", SLOW_CORNER))
        return {"il_tx_ant_db": found["il_tx_ant_db"], "iso_tx_rx_db": found["iso_tx_rx_db"]}
    results = parallel(one, EDGE_RUNS, workers)
    return {f"{edge:g},{duty:g}": found for (edge, duty), found in zip(EDGE_RUNS, results)}


# ----------------------------------------------------------------
# Settling and run time
# ----------------------------------------------------------------

SETTLE_PERIODS = 24
SETTLE_CORNERS = ("tt", "ss_hot")


def settling(point, workers):
    """Loss, isolation and common-mode DC level of the RF pins over
    successive windows of one T_m in one long sparam_tx run, and the
    clock figures over successive windows of one long clock run, at tt
    and ss_hot."""
    tx_out = simulate(point, ["sparam_tx"], SETTLE_CORNERS, workers,
                      at=f"sparam_periods={SETTLE_PERIODS}", label="settle_tx", ideal="divider")
    clock_out = simulate(point, ["clock"], SETTLE_CORNERS, workers,
                         at=f"clock_periods={SETTLE_PERIODS}", label="settle_clock",
                         ideal="divider")
    found = {}
    for corner in SETTLE_CORNERS:
        tx = run_folder(tx_out, "sparam_tx", f"{corner}_sparam_periods_{SETTLE_PERIODS:.1f}")
        ck = run_folder(clock_out, "clock", f"{corner}_clock_periods_{SETTLE_PERIODS:.1f}")
        series = settle.sparam_series(tx, "tx", KIT, SETTLE_PERIODS)
        timing = settle.clock_series(ck, KIT, SETTLE_PERIODS)
        found[corner] = {str(end): {
            "dc_cm_worst_mv": series[end]["dc_cm_worst_mv"],
            "il_tx_ant_db":   series[end]["il_tx_ant_db"],
            "iso_tx_rx_db":   series[end]["iso_tx_rx_db"],
            "duty_min_pct":   timing[end]["duty_min_pct"],
            "power_mw":       timing[end]["power_mw"],
        } for end in series}
    return found


def time_runs(out, benches, corner="tt", repeats=3, core=None):
    """Median seconds of ngspice on each bench's run deck of a signoff
    sim folder, one thread, on one core when core is given."""
    times = {}
    for bench in benches:
        folder = run_folder(out, bench, corner)
        spiceinit = pathlib.Path(out) / "spice" / ".spiceinit"
        if spiceinit.is_file():
            shutil.copy(spiceinit, folder / ".spiceinit")
        command = ["ngspice", "-b", "run.sp"]
        if core is not None:
            command = ["taskset", "-c", str(core)] + command
        runs = []
        for _ in range(repeats):
            start = time.perf_counter()
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
            runs.append(time.perf_counter() - start)
            if result.returncode != 0:
                raise StudyError(f"{folder}: ngspice exited with {result.returncode}")
        times[bench] = statistics.median(runs)
    return times


# ----------------------------------------------------------------
# Summary of a point
# ----------------------------------------------------------------

def worst(figures, key, pick):
    """(value, corner) of the greatest (pick=max) or least (pick=min)
    figure over the corners."""
    found = [(values[key], corner) for corner, values in figures.items() if key in values]
    if len(found) != len(figures):
        raise StudyError(f"{key} is missing at a corner")
    return pick(found, key=lambda entry: entry[0])


def point_summary(point, chain, figures, rows):
    rows_figures = judged(figures)
    margin, row, corner = tightest(rows, rows_figures)
    gains = [f"phase.{name}" for name in PHASE_FIGURES if name != "r_series_ohm"]
    least_gain = min((values[key], corner_name) for corner_name, values in rows_figures.items()
                     for key in gains)
    slow, fast = figures[SLOW_CORNER], figures[FAST_CORNER]
    duties = [slow[f"clock.duty_{phase}_pct"] for phase in clock.PHASES]
    return {
        "point":              point.name,
        "width_um":           point.width_um,
        "stages":             point.stages,
        "taper":              point.taper,
        "unit_um":            point.unit_um,
        "latch_um":           point.latch_um,
        "nor_um":             point.nor_um,
        "chain_margin":       chain["margin"],
        "edge_ss_hot_ps":     slow["clock.edge_max_ps"],
        "pulse_ss_hot_ps":    [duty / 100 * kits.operating_point(KIT)["t_m"] * 1e12 for duty in duties],
        "power_ff_cold_mw":   fast["core.power_mw"],
        "chain_power_ff_cold_mw": fast["clock.power_mw"],
        "il_tx_ant_db":       list(worst(rows_figures, "sparam_tx.il_tx_ant_db", max)),
        "il_ant_rx_db":       list(worst(rows_figures, "sparam_ant.il_ant_rx_db", max)),
        "isolation_db":       list(worst(rows_figures, "sparam_tx.iso_tx_rx_db", min)),
        "dc_cm_worst_mv":     list(max((max(values["sparam_tx.dc_cm_worst_mv"],
                                            values["sparam_ant.dc_cm_worst_mv"]), corner_name)
                                       for corner_name, values in figures.items())),
        "least_gain":         list(least_gain),
        "core_order":         [f"{corner_name}={values['core.phase_order_ok']}"
                               for corner_name, values in figures.items()],
        "core_duty_min_pct":  [f"{corner_name}="
                               + ("none" if None in [values[f"core.duty_{phase}_pct"]
                                                     for phase in clock.PHASES] else
                                  f"{min(values[f'core.duty_{phase}_pct'] for phase in clock.PHASES):.2f}")
                               for corner_name, values in figures.items()],
        "tightest":           [margin, row, corner],
        "missed":             missed(rows, rows_figures),
    }


# ----------------------------------------------------------------
# Whole study
# ----------------------------------------------------------------

RESULTS = BUILD / "study.json"
SUMMARY = REPO / "sizing" / "sg13g2_study.toml"
SKY130_TIMING = REPO / "build" / "study" / "sky130_timing"


def run(workers=8, widths=WIDTHS, results=RESULTS):
    """Every part of the study, saved as it goes."""
    rows = spec_rows()
    data = {"widths": [f"{width:g}" for width in widths]}
    data["chains"] = sweep_chains(widths, workers, rows)
    save(data, results)
    data["dividers"] = sweep_dividers(data["chains"], workers, rows)
    save(data, results)
    data["points"] = sweep_points(data["dividers"], workers)
    save(data, results)
    finish(data, workers, rows)
    save(data, results)
    return data


def finish(data, workers, rows):
    """Summaries, the choice, and the input clock, edge, settling and
    timing runs at the chosen point."""
    points = {entry["chosen"]: Point(**entry["point"]) for entry in data["dividers"].values()}
    data["summary"] = {width: point_summary(points[entry["chosen"]], data["chains"][width],
                                            data["points"][entry["chosen"]], rows)
                       for width, entry in data["dividers"].items()}
    name, margin, row, corner, met = choose({name: judged(data["points"][name]) for name in points},
                                            rows)
    data["choice"] = {"point": name, "margin": margin, "row": row, "corner": corner, "met": met,
                      "missed": missed(rows, judged(data["points"][name]))}
    chosen = points[name]
    data["input_clock"] = input_clock_limit(chosen, workers)
    data["edges"] = edge_runs(chosen, workers)
    data["settling"] = settling(chosen, min(workers, len(SETTLE_CORNERS)))
    timing = simulate(chosen, BENCHES, ["tt"], min(workers, len(BENCHES)), label="timing")
    data["timing"] = {"sg13g2": time_runs(timing, BENCHES, core=0)}
    sky = subprocess.run(["signoff", "sim", "signoff/megquad_sky130.toml", *BENCHES, "--corner", "tt",
                          "--schematic", "--samples", "0", "-j", str(len(BENCHES)),
                          "--out", str(SKY130_TIMING.relative_to(REPO))],
                         cwd=REPO, capture_output=True, text=True, timeout=TIMEOUT_S)
    if not (SKY130_TIMING / "spec").is_dir():
        raise StudyError(f"SKY130 timing runs failed: {sky.stdout[-300:]}{sky.stderr[-300:]}")
    data["timing"]["sky130"] = time_runs(SKY130_TIMING, BENCHES, core=0)
    return data


# ----------------------------------------------------------------
# Committed summary
# ----------------------------------------------------------------

def toml_value(value):
    if value is None:
        return "nan"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{value:.6g}"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise StudyError(f"no TOML form for {value!r}")


def table(name, values):
    lines = ["", f"[{name}]"]
    for key, value in values.items():
        lines.append(f"{json.dumps(key) if not key.isidentifier() else key:<24} = {toml_value(value)}")
    return lines


def key(text):
    return text.replace(".", "_").replace(",", "_")


CHAIN_COLUMNS   = ("margin", "edge_ss_hot_ps", "duty_ss_hot_pct", "power_ff_cold_mw")
DIVIDER_COLUMNS = ("running", "margin", "power_ff_cold_mw") + tuple(f"order_{corner}" for corner in CORNERS) \
                  + tuple(f"duty_min_{corner}" for corner in CORNERS)
SETTLE_COLUMNS  = ("dc_cm_worst_mv", "il_tx_ant_db", "iso_tx_rx_db", "duty_min_pct", "power_mw")


def chain_row(found):
    slow, fast = found.get("slow"), found.get("fast")
    return [found["margin"], slow and slow["edge_max_ps"], slow and slow["duty_ip_pct"],
            fast and fast["power_mw"]]


def divider_row(found):
    corners = found["corners"]
    duties = []
    for corner in CORNERS:
        values = [corners[corner][f"duty_{phase}_pct"] for phase in clock.PHASES]
        duties.append(None if None in values else min(values))
    return [found["running"], found["margin"], corners[FAST_CORNER]["power_mw"]] + \
        [corners[corner]["phase_order_ok"] for corner in CORNERS] + duties


def summary_text(data):
    """The study's figures as a TOML table, for the report."""
    lines = [
        "# Generated by `python3 -m megquad study` (megquad/study.py) from the",
        "# runs in build/study/sg13g2. Do not edit by hand, run the generator again.",
        "#",
        "# Schematic of gyrator_core on ihp-sg13g2 at every corner of the locked",
        "# limits. Duty and power are the whole core's, divider included. Loss,",
        "# isolation and the phase gains are those of the chain driven by ideal",
        "# phases in place of the divider. Margins are over the size of each",
        "# limit, negative past it; nan marks a run that gave no figure.",
    ]
    lines += table("choice", data["choice"])
    for width, entry in data["summary"].items():
        lines += table(f"width.w{key(width)}", entry)
    for width, entry in data["chains"].items():
        rows = {"columns": list(CHAIN_COLUMNS), "chosen": entry["chosen"]}
        rows.update({name: chain_row(found) for name, found in entry["candidates"].items()})
        lines += table(f"chain.w{key(width)}", rows)
    for width, entry in data["dividers"].items():
        rows = {"columns": list(DIVIDER_COLUMNS), "chosen": entry["chosen"]}
        rows.update({name: divider_row(found) for name, found in entry["candidates"].items()})
        lines += table(f"divider.w{key(width)}", rows)
    lines += table("input_clock_ss_hot", {f"ghz_{key(ghz)}": [found["phase_order_ok"], found["power_mw"]]
                                          for ghz, found in data["input_clock"].items()})
    lines += table("edges_ss_hot", {"columns": ["edge_ps", "duty", "il_tx_ant_db", "iso_tx_rx_db"],
                                    **{f"e{key(run_key)}": [*map(float, run_key.split(",")),
                                                            found["il_tx_ant_db"], found["iso_tx_rx_db"]]
                                       for run_key, found in data["edges"].items()}})
    for corner, windows in data["settling"].items():
        rows = {"columns": list(SETTLE_COLUMNS)}
        rows.update({f"tm_{end}": [values[name] for name in SETTLE_COLUMNS]
                     for end, values in sorted(windows.items(), key=lambda item: int(item[0]))})
        lines += table(f"settling.{corner}", rows)
    for kit_name, times in data["timing"].items():
        lines += table(f"timing_s.{kit_name}", times)
    return "\n".join(lines) + "\n"


def write_summary(data, path=SUMMARY):
    path = pathlib.Path(path)
    path.write_text(summary_text(data))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="megquad study",
                                     description="SG13G2 schematic study of the whole core")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--summary-only", action="store_true",
                        help="write the summary from the saved runs")
    args = parser.parse_args(argv)
    try:
        if not args.summary_only:
            run(args.jobs)
        print(write_summary(load(RESULTS)))
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0
