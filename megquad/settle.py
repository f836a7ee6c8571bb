# ----------------------------------------------------------------
# settle.py: bench counts from long runs of each kit
# ----------------------------------------------------------------
"""Runs each bench far past its counts with `signoff sim` and finds the
shortest run whose figures already lie within a fixed tolerance of the
last window of the long run. The S-parameter and clock benches are read
over windows of one T_m that end at each period of one 24 T_m run. The
phase bench is run with its first pulse in period 1, 2, 5 and 20, and
each earlier launch is compared with the one in period 20.

SKY130 runs on the extracted gyrator_core. SG13G2 runs on the schematic
of the study's point, with the divider replaced by ideal phases that
drive the chain, because the drawn core does not exist yet and the
study's divider does not run in order at ss_hot.
"""
import argparse
import json
import pathlib
import sys

from megquad import clock, kits, model, sparam, study

REPO  = pathlib.Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "settle"

CORNERS        = ("tt", "ss_hot", "ff_cold")
LONG_PERIODS   = 24
LATE_LAUNCH    = 20
LAUNCHES       = (2, 5, LATE_LAUNCH)
CONFIGS        = {"sky130": REPO / "signoff" / "megquad_sky130.toml"}
SUMMARIES      = {"sky130": REPO / "sizing" / "settle_sky130.toml",
                  "ihp-sg13g2": REPO / "sizing" / "settle_sg13g2.toml"}

# Largest distance of a window's figure from the last window's
TOLERANCES = {
    "sparam_tx":  {"il_tx_ant_db": 0.001, "iso_tx_rx_db": 0.005, "dc_cm_worst_mv": 0.5},
    "sparam_ant": {"il_ant_rx_db": 0.001, "dc_cm_worst_mv": 0.5},
    "clock":      {"duty_min_pct": 0.01, "duty_max_pct": 0.01, "power_mw": 0.005,
                   "edge_max_ps": 0.5},
    # The slot gains scatter by up to 0.005 between launch periods with
    # no trend on the extracted SKY130 core at ff_cold, which is the
    # bench's own resolution at T_m/150 and not settling.
    "phase":      {"gain": 0.005, "r_series_ohm": 0.5},
}

PHASE_GAINS = tuple(f"fwd_gain_s{slot}" for slot in range(4)) + \
              tuple(f"rev_inv_s{slot}" for slot in range(4))


class SettleError(Exception):
    """A run or a series that gives no valid count."""


# ----------------------------------------------------------------
# Figures of each window
# ----------------------------------------------------------------

def sparam_series(folder, bench, kit_name, periods=LONG_PERIODS):
    """{end: figures} of one long S-parameter run, each over the window
    of one T_m that ends at period end, from 2 to periods."""
    steps = sparam.deck_counts(sparam.kit_include(kit_name))["steps"]
    names = TOLERANCES[f"sparam_{bench}"]
    series = {}
    for end in range(2, periods + 1):
        counts = {"periods": end, "window": 1, "steps": steps}
        figures = sparam.measure(bench, folder, kit_name, counts)
        series[end] = {name: figures[name] for name in names}
        series[end]["dc_dm_worst_mv"] = figures["dc_dm_worst_mv"]
    return series


def clock_series(folder, kit_name, periods=LONG_PERIODS):
    """{end: figures} of one long clock run, as sparam_series."""
    steps = clock.kit_counts(kit_name)["steps"]
    series = {}
    for end in range(2, periods + 1):
        counts = {"periods": end, "window": 1, "steps": steps}
        figures = clock.measure(folder, kit_name, counts)
        duties = [figures[f"duty_{name}_pct"] for name in clock.PHASES]
        series[end] = {"duty_min_pct": min(duties), "duty_max_pct": max(duties),
                       "power_mw": figures["power_mw"], "edge_max_ps": figures["edge_max_ps"]}
    return series


def phase_figures(folder):
    """The eight slot gains and the series resistance of one phase bench
    run."""
    log = pathlib.Path(folder) / sparam.RUN_LOG
    try:
        return {name: model.bench_figure(log, name) for name in PHASE_GAINS + ("r_series_ohm",)}
    except model.ModelError as error:
        raise SettleError(str(error)) from None


# ----------------------------------------------------------------
# Shortest settled run
# ----------------------------------------------------------------

def deviations(series, reference):
    """{end: {figure: distance from the figure at the reference end}}."""
    if reference not in series:
        raise SettleError(f"no window ends at T_m {reference}")
    last = series[reference]
    return {end: {name: abs(values[name] - last[name]) for name in last}
            for end, values in series.items()}


def settled_end(series_by_corner, tolerances, reference=LONG_PERIODS):
    """The first window end from which every later window, up to the
    reference, lies within each figure's tolerance of the reference
    window at every corner. Fails where even the window before the
    reference misses."""
    if not series_by_corner:
        raise SettleError("no corner to judge")
    ends = None
    for corner, series in series_by_corner.items():
        distance = deviations(series, reference)
        missing = [name for name in tolerances if name not in distance[reference]]
        if missing:
            raise SettleError(f"{corner}: no figure {', '.join(missing)}")
        ends = sorted(distance) if ends is None else ends
        if sorted(distance) != ends:
            raise SettleError(f"{corner}: the windows differ from the other corners'")
    first = reference
    for end in reversed([end for end in ends if end < reference]):
        if all(series_within(series, end, reference, tolerances)
               for series in series_by_corner.values()):
            first = end
        else:
            break
    if first == reference:
        raise SettleError(f"no window before T_m {reference} settles within the tolerances")
    return first


def series_within(series, end, reference, tolerances):
    distance = deviations(series, reference)[end]
    return all(distance[name] <= limit for name, limit in tolerances.items())


def phase_gap(early, late):
    """The greatest distance of a slot gain, and the distance of the
    series resistance, of the phase bench launched early against the
    same bench launched late."""
    return {"gain": max(abs(early[name] - late[name]) for name in PHASE_GAINS),
            "r_series_ohm": abs(early["r_series_ohm"] - late["r_series_ohm"])}


def phase_settled(gaps):
    """True when the early launch lies within the tolerances of the late
    one at every corner."""
    if not gaps:
        raise SettleError("no corner to judge")
    return all(gap[name] <= limit for gap in gaps.values()
               for name, limit in TOLERANCES["phase"].items())


# ----------------------------------------------------------------
# Runs
# ----------------------------------------------------------------

def configuration(kit_name):
    """The configuration and the schematic flag of a kit's runs."""
    if kit_name in CONFIGS:
        return CONFIGS[kit_name], False
    if kit_name == study.KIT:
        _, config = study.prepare(study.kit_point(), build=BUILD / "sg13g2", ideal="divider")
        return config, True
    raise SettleError(f"no settling runs for kit '{kit_name}'")


def simulate(config, benches, at, out, jobs, schematic):
    text = study.signoff_sim(config, benches, CORNERS, out, jobs, schematic, at)
    pathlib.Path(out).mkdir(parents=True, exist_ok=True)
    (pathlib.Path(out) / "sim.txt").write_text(text)
    if not (pathlib.Path(out) / "spec").is_dir():
        raise SettleError(f"signoff sim left no runs in {out}")
    return out


def run_folder(out, bench, corner, setting=None):
    """The folder of one corner's run, which signoff names after the
    corner and the parameter set on it, if any (setting True for one
    parameter of any value, or its name and value as NAME_VALUE)."""
    base = pathlib.Path(out) / "spec" / bench
    if setting is None:
        matches = [base / corner] if (base / corner).is_dir() else []
    elif setting is True:
        matches = [path for path in base.glob(f"{corner}_*") if path.is_dir()]
    else:
        matches = [base / f"{corner}_{setting}"] if (base / f"{corner}_{setting}").is_dir() else []
    if len(matches) != 1:
        raise SettleError(f"{base}: {len(matches)} run folders of {corner}, expected one")
    return matches[0]


def run(kit_name, jobs):
    config, schematic = configuration(kit_name)
    folder = BUILD / kits.operating_point(kit_name)["pdk"]
    runs = {
        "sparam": (["sparam_tx", "sparam_ant"], [f"sparam_periods={LONG_PERIODS}"]),
        "clock":  (["clock"], [f"clock_periods={LONG_PERIODS}"]),
        "phase_late": (["phase"], ["phase_launch_period=" + ",".join(map(str, LAUNCHES))]),
        "phase": (["phase"], []),
    }
    for label, (benches, at) in runs.items():
        simulate(config, benches, at, folder / label, jobs, schematic)
    return summarise(kit_name, folder)


def summarise(kit_name, folder):
    """Series, settled ends and phase gaps of a kit's saved runs."""
    found = {"kit": kit_name, "corners": list(CORNERS), "series": {}, "settled": {}}
    try:
        for bench in ("tx", "ant"):
            name = f"sparam_{bench}"
            found["series"][name] = {
                corner: sparam_series(run_folder(folder / "sparam", name, corner, True), bench, kit_name)
                for corner in CORNERS}
        found["series"]["clock"] = {
            corner: clock_series(run_folder(folder / "clock", "clock", corner, True), kit_name)
            for corner in CORNERS}
    except sparam.MeasureError as error:
        raise SettleError(str(error)) from None
    for name, series in found["series"].items():
        found["settled"][name] = settled_end(series, TOLERANCES[name])

    gaps, phase = {}, {}
    for corner in CORNERS:
        runs = {1: phase_figures(run_folder(folder / "phase", "phase", corner))}
        for launch in LAUNCHES:
            runs[launch] = phase_figures(run_folder(folder / "phase_late", "phase", corner,
                                                    f"phase_launch_period_{launch:.1f}"))
        phase[corner] = runs
        gaps[corner] = {launch: phase_gap(runs[launch], runs[LATE_LAUNCH])
                        for launch in runs if launch != LATE_LAUNCH}
    found["phase"] = {"figures": phase, "gaps": gaps,
                      "settled": phase_settled({corner: gap[1] for corner, gap in gaps.items()})}
    (folder / "settle.json").write_text(json.dumps(found, indent=1))
    return found


# ----------------------------------------------------------------
# Committed summary
# ----------------------------------------------------------------

def summary_text(found):
    kit_name = found["kit"]
    lines = [
        "# ----------------------------------------------------------------",
        f"# {SUMMARIES[kit_name].name}: settling of the bench counts, generated",
        "# ----------------------------------------------------------------",
        f"# Written by `python3 -m megquad settle --kit {kit_name}`; do not edit.",
        "# Distances of each window of one T_m from the window of T_m "
        f"{LONG_PERIODS - 1} to {LONG_PERIODS},",
        "# the greatest over the corners, and the first window end from which",
        "# every later window lies within the tolerances at every corner.",
        "",
        f'kit     = "{kit_name}"',
        f"corners = [{', '.join(repr(corner).replace(chr(39), chr(34)) for corner in found['corners'])}]",
        f"periods = {LONG_PERIODS}",
        f"window_ends = [{', '.join(str(end) for end in range(2, LONG_PERIODS + 1))}]",
        "",
    ]
    for name, series in found["series"].items():
        lines += [f"[{name}]", f"settled_end = {found['settled'][name]}"]
        tolerances = TOLERANCES[name]
        lines.append("tolerance = { " + ", ".join(f"{key} = {value:g}"
                                                  for key, value in tolerances.items()) + " }")
        for figure in tolerances:
            worst = []
            for end in sorted(next(iter(series.values()))):
                worst.append(max(deviations(values, LONG_PERIODS)[end][figure]
                                 for values in series.values()))
            lines.append(f"{figure} = [{', '.join(f'{value:.4g}' for value in worst)}]")
        for corner, values in series.items():
            last = values[LONG_PERIODS]
            lines.append(f"{corner} = {{ " + ", ".join(f"{key} = {value:.6g}"
                                                        for key, value in last.items()) + " }")
        lines.append("")
    lines += ["[phase]", f"settled = {str(found['phase']['settled']).lower()}",
              f"reference_launch_period = {LATE_LAUNCH}",
              "tolerance = { " + ", ".join(f"{key} = {value:g}"
                                           for key, value in TOLERANCES["phase"].items()) + " }"]
    for corner, gaps in found["phase"]["gaps"].items():
        for launch, gap in gaps.items():
            lines.append(f"{corner}_launch_{launch} = {{ " + ", ".join(
                f"{key} = {value:.4g}" for key, value in gap.items()) + " }")
        figures = found["phase"]["figures"][corner][1]
        gains = [figures[name] for name in PHASE_GAINS]
        lines.append(f"{corner} = {{ gain_min = {min(gains):.6g}, "
                     f"r_series_ohm = {figures['r_series_ohm']:.6g} }}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="megquad settle",
                                     description="bench counts from long runs")
    parser.add_argument("--kit", required=True, choices=sorted(SUMMARIES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--summary-only", action="store_true",
                        help="write the summary from the saved runs")
    args = parser.parse_args(argv)
    try:
        if args.summary_only:
            found = summarise(args.kit, BUILD / kits.operating_point(args.kit)["pdk"])
        else:
            found = run(args.kit, args.jobs)
        SUMMARIES[args.kit].write_text(summary_text(found))
    except (SettleError, study.StudyError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(SUMMARIES[args.kit])
    return 0
