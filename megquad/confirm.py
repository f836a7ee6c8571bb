# ----------------------------------------------------------------
# confirm.py: schematic runs of one design point
# ----------------------------------------------------------------
import json
import math
import pathlib

from megquad import clock, kits, netlist, sim, sparam, study

REPO  = study.REPO
BLOCK = "gyrator_core"

CONFIGS = {"sky130": REPO / "signoff" / "megquad_sky130.toml"}

BENCHES = ("clock", "sparam_tx", "sparam_ant")
RUNS    = "runs"

# Control commands that open a block closed by "end"
BLOCKS = ("foreach", "repeat", "while", "dowhile", "if")


class ConfirmError(Exception):
    """A point, a run or a figure that gives no valid result."""


# ----------------------------------------------------------------
# Configuration of a point
# ----------------------------------------------------------------

def configuration(kit_name):
    """The kit's sign-off configuration, the source of the limits file,
    the bench decks and the simulator settings of every point run."""
    if kit_name not in CONFIGS:
        raise ConfirmError(f"no schematic runs for kit '{kit_name}', known: "
                           f"{', '.join(sorted(CONFIGS))}")
    config = sim.read_toml(CONFIGS[kit_name], ConfirmError, "no sign-off configuration")
    spice = config.get("spice", {})
    for key, present in (("include", "include" in config), ("[[bench]]", "bench" in config),
                         ("[spice] include", "include" in spice),
                         ("[spice] options", "options" in spice)):
        if not present:
            raise ConfirmError(f"{CONFIGS[kit_name]}: no {key}")
    return config


def decks(kit_name):
    """{bench: deck path relative to the project} of a kit."""
    return {entry["name"]: entry["deck"] for entry in configuration(kit_name)["bench"]}


def config_text(kit_name, schematic):
    config = configuration(kit_name)
    spice = config["spice"]
    lines = [
        "# Written by megquad.confirm for one design point. Not a sign-off.",
        f"include = {json.dumps(config['include'])}",
        "",
        "[[cell]]",
        f"name       = {json.dumps(BLOCK)}",
        'layout     = ""',
        f"schematic  = {json.dumps(study.shown(schematic))}",
    ]
    # The benches carry no post command, because the figures are read
    # here from each run folder.
    benches = "".join(study.BENCH.format(name=name, deck=deck)
                      for name, deck in decks(kit_name).items())
    tail = ["", "[spice]", f"include = {json.dumps(spice['include'])}",
            f"options = {json.dumps(spice['options'])}", ""]
    return "\n".join(lines) + "\n" + benches + "\n".join(tail)


def checked_point(point, folder):
    """The point written beside its runs and read back, which checks
    every size."""
    path = pathlib.Path(folder) / "point.toml"
    try:
        path.write_text(kits.point_text(point, ["Written by megquad.confirm, the design point "
                                                "of the runs in this folder."]))
        return kits.read_point(path)
    except (KeyError, TypeError, ValueError) as error:
        raise ConfirmError(f"{path}: no design point ({error!r})") from None
    except kits.PointError as error:
        raise ConfirmError(str(error)) from None


def prepare(kit_name, point, folder):
    """Netlist, point file and configuration of a point in its folder.
    Returns the configuration's path."""
    configuration(kit_name)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    point = checked_point(point, folder)
    try:
        switch, clock_table = kits.point_tables(kit_name, point)
    except kits.PointError as error:
        raise ConfirmError(str(error)) from None
    path = netlist.write_block(BLOCK, kit_name, folder, switch, clock_table)
    config = folder / f"confirm_{kit_name}.toml"
    config.write_text(config_text(kit_name, path))
    return config


# ----------------------------------------------------------------
# Runs
# ----------------------------------------------------------------

def signoff_sim(config, benches, corners, out, jobs):
    """signoff sim of the schematic, without samples, and what it
    printed. Its exit status also counts rows that no post command
    measured, so each run folder is judged on its own files instead."""
    try:
        return study.signoff_sim(config, benches, corners, out, jobs)
    except study.StudyError as error:
        raise ConfirmError(str(error)) from None


def simulate(kit_name, point, folder, corners, benches=BENCHES, jobs=2):
    """Figures of a point at every corner, {corner: {bench.figure:
    value}}, from its schematic runs in folder/runs."""
    corners, benches = list(corners), list(benches)
    if not corners or not benches:
        raise ConfirmError("a run needs at least one corner and one bench")
    unknown = sorted(set(benches) - set(decks(kit_name)))
    if unknown:
        raise ConfirmError(f"kit '{kit_name}' has no bench {', '.join(unknown)}")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ConfirmError(f"jobs={jobs!r} is not a whole count above zero")
    folder = pathlib.Path(folder)
    config = prepare(kit_name, point, folder)
    out = folder / RUNS
    (folder / "signoff.txt").write_text(signoff_sim(config, benches, corners, out, jobs))
    return figures(kit_name, out, benches, corners)


# ----------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------

def failed(folder, error):
    text = str(error)
    return ConfirmError(text if str(folder) in text else f"{folder}: {text}")


def bench_figures(kit_name, bench, folder):
    try:
        if bench == "clock":
            found = clock.measure(folder, kit_name)
        elif bench.startswith("sparam_"):
            found = sparam.measure(bench.removeprefix("sparam_"), folder, kit_name)
        elif bench == "phase":
            found = study.phase_figures(folder)
        else:
            raise ConfirmError(f"no figures of bench '{bench}'")
    except (sparam.MeasureError, study.StudyError) as error:
        raise failed(folder, error) from None
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ConfirmError(f"{folder}: {name} = {value!r} is no finite number")
    return found


def figures(kit_name, out, benches, corners):
    """{corner: {bench.figure: value}} of the run folders under out."""
    found = {}
    for corner in corners:
        values = {}
        for bench in benches:
            try:
                folder = study.run_folder(out, bench, corner)
            except study.StudyError as error:
                raise ConfirmError(str(error)) from None
            values.update({f"{bench}.{name}": value
                           for name, value in bench_figures(kit_name, bench, folder).items()})
        found[corner] = values
    return found


# ----------------------------------------------------------------
# Transient count
# ----------------------------------------------------------------

def deck_transients(path):
    """Transient analyses that one run of a deck holds: each control
    `tran`, and each `run` times the deck's .tran lines. A deck without
    a control block runs its .tran lines once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ConfirmError(f"{path}: no deck")
    analyses = commands = runs = depth = 0
    control = seen = False
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        word = words[0].lower()
        if word in (".control", ".endc"):
            control, seen = word == ".control", True
        elif not control:
            analyses += word == ".tran"
        elif word in BLOCKS:
            depth += 1
        elif word == "end":
            depth -= 1
        elif word in ("tran", "run"):
            # a count that a loop or a branch sets is not read
            if depth:
                raise ConfirmError(f"{path}:{number}: '{word}' inside a control block, "
                                   "so its count is unknown")
            commands += word == "tran"
            runs += word == "run"
    total = commands + runs * analyses if seen else analyses
    if total < 1:
        raise ConfirmError(f"{path}: no transient analysis")
    return total


def transients(benches, corners, kit_name="sky130"):
    """ngspice transient analyses of the given benches at the corners."""
    paths = decks(kit_name)
    unknown = sorted(set(benches) - set(paths))
    if unknown:
        raise ConfirmError(f"kit '{kit_name}' has no bench {', '.join(unknown)}")
    return len(list(corners)) * sum(deck_transients(REPO / paths[bench]) for bench in benches)
