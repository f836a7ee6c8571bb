# ----------------------------------------------------------------
# grid.py: brute-force grid beside the least-area search
# ----------------------------------------------------------------
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import shutil
import sys

from megquad import confirm, kits, study

REPO      = confirm.REPO
BUILD     = REPO / "build" / "grid"
SUMMARIES = {"sky130": REPO / "sizing" / "grid_sky130.toml"}

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
BENCHES = ("clock", "sparam_tx", "sparam_ant")
STAGES  = (2, 4)
WIDTHS  = tuple(float(width) for width in range(60, 106, 5))

# Tapers of each stage count, around the one that spreads the gate load
# evenly over the stages. Each phase drives four switch gates of width
# W and the unit inverter's input is 3 um of gate, so the load is about
# 4 W / 3 unit inputs (80 to 140 over the widths). Its square root is
# 8.9 to 11.8 and its fourth root 3.0 to 3.4.
TAPERS = {
    2: (6.0, 8.0, 10.0, 12.0, 14.0),
    4: (2.6, 3.0, 3.4, 3.8, 4.2),
}

# Points run side by side, each on this many cores
JOBS_PER_POINT = 3

SAVED   = "figures.json"
COLUMNS = ("worst", "corner", "limit", "margin", "met")


class GridError(Exception):
    """A grid, a saved run or a verdict that can't be used."""


# ----------------------------------------------------------------
# Points
# ----------------------------------------------------------------

def base_point(kit_name):
    if kit_name not in kits.POINTS:
        raise GridError(f"no design point of kit '{kit_name}', known: "
                        f"{', '.join(sorted(kits.POINTS))}")
    try:
        return kits.read_point(kits.POINTS[kit_name])
    except kits.PointError as error:
        raise GridError(str(error)) from None


def switch_of(width_um, finger_um):
    """Fingers of finger_um where they make up the width, else the
    nearest finger count with the finger width rounded to 0.01 um. A
    width halfway between two counts takes the greater count, so that
    its fingers stay narrower than finger_um."""
    count = width_um / finger_um
    if count >= 1 and math.isclose(count, round(count), abs_tol=1e-9):
        return {"fingers": round(count), "finger_um": finger_um}
    fingers = max(1, math.floor(count + 0.5))
    return {"fingers": fingers, "finger_um": round(width_um / fingers, 2)}


def grid_points(kit_name, base, widths=WIDTHS, tapers=None, stages=STAGES):
    """Every point of the grid, with the unit inverter, the feedback
    length and the finger width of base. tapers is {stages: tapers}."""
    if kit_name not in kits.POINTS:
        raise GridError(f"no design point of kit '{kit_name}'")
    tapers = TAPERS if tapers is None else tapers
    points = []
    for count in stages:
        if count not in tapers:
            raise GridError(f"no tapers for {count} stages")
        for taper in tapers[count]:
            for width in widths:
                points.append({
                    "switch": switch_of(width, base["switch"]["finger_um"]),
                    "clock":  dict(base["clock"], stages=count, taper=taper),
                })
    return points


def width_of(point):
    return round(point["switch"]["fingers"] * point["switch"]["finger_um"], 6)


def name_of(point):
    switch, chain = point["switch"], point["clock"]
    return f"f{switch['fingers']}x{switch['finger_um']:g}_n{chain['stages']}_t{chain['taper']:g}"


# ----------------------------------------------------------------
# Saved runs
# ----------------------------------------------------------------

def save(path, data):
    """Write a file whole or not at all, so that a stopped run leaves
    no half-written figures for the next one to trust."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(partial, path)


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load_saved(folder, point, corners=CORNERS, benches=BENCHES):
    """The saved runs of a point: {"figures": {corner: {...}}} or, for a
    point whose runs gave no figure, {"error": text}."""
    path = pathlib.Path(folder) / SAVED
    if not path.is_file():
        raise GridError(f"{path}: no saved runs, run the grid without --summary-only")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: unparsed, {error}") from None
    if not isinstance(data, dict):
        raise GridError(f"{path}: not a table of runs")
    if data.get("point") != point:
        raise GridError(f"{path}: saved for another point, remove the folder to run it again")
    if data.get("corners") != list(corners) or data.get("benches") != list(benches):
        raise GridError(f"{path}: saved at other corners or benches")
    if ("figures" in data) == ("error" in data):
        raise GridError(f"{path}: holds neither figures nor an error, or both")
    if "error" in data:
        if not isinstance(data["error"], str) or not data["error"]:
            raise GridError(f"{path}: an error with no text")
        return {"error": data["error"]}
    figures = data["figures"]
    if not isinstance(figures, dict) or sorted(figures) != sorted(corners):
        raise GridError(f"{path}: figures not of exactly the corners {', '.join(corners)}")
    for corner, values in figures.items():
        if not isinstance(values, dict) or not values:
            raise GridError(f"{path}: no figures at {corner}")
        for name, value in values.items():
            if not number(value):
                raise GridError(f"{path}: {corner} {name} = {value!r} is no finite number")
    return {"figures": figures}


def run_point(kit_name, point, folder, jobs):
    """Runs of one point, saved. A point whose runs give no figure is
    saved with the error, which its summary shows."""
    record = {"point": point, "corners": list(CORNERS), "benches": list(BENCHES)}
    try:
        record["figures"] = confirm.simulate(kit_name, point, folder, CORNERS, BENCHES, jobs)
    except confirm.ConfirmError as error:
        record["error"] = str(error)
    save(pathlib.Path(folder) / SAVED, record)
    return record


def simulate(kit_name, points, jobs, out):
    """Runs of every point that has none saved. Returns the number of
    points run."""
    if shutil.which("signoff") is None:
        raise GridError("signoff is not installed")
    out = pathlib.Path(out)
    todo = []
    for point in points:
        folder = out / name_of(point)
        if (folder / SAVED).is_file():
            load_saved(folder, point)
        else:
            todo.append((point, folder))
    workers = max(1, min(len(todo), jobs // JOBS_PER_POINT))
    each = max(1, jobs // workers)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_point(kit_name, *job, each), todo))
    return len(todo)


# ----------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------

def checked_verdict(name, verdict):
    """A verdict of the judge, {"met": bool, "rows": {row: {...}}},
    that agrees with its own rows."""
    if not isinstance(verdict, dict) or not isinstance(verdict.get("met"), bool):
        raise GridError(f"{name}: the judge gave no verdict")
    rows = verdict.get("rows")
    if not isinstance(rows, dict) or not rows:
        raise GridError(f"{name}: the judge gave no rows")
    for row, entry in rows.items():
        if not isinstance(entry, dict) or set(COLUMNS) - set(entry) \
                or not isinstance(entry["met"], bool):
            raise GridError(f"{name}: row {row} is no verdict of {', '.join(COLUMNS)}")
    if verdict["met"] != all(entry["met"] for entry in rows.values()):
        raise GridError(f"{name}: the verdict disagrees with its rows")
    return verdict


def checked_area(name, value):
    if not number(value) or value <= 0:
        raise GridError(f"{name}: area {value!r} is no positive number")
    return float(value)


def judge_function():
    try:
        from megquad import size
        judge = size.judge
    except (ImportError, AttributeError) as error:
        raise GridError(f"megquad.size gives no judge: {error}") from None

    def judged(kit_name, point, figures):
        try:
            return judge(kit_name, point, figures)
        except size.SizeError as error:
            raise GridError(f"{name_of(point)}: {error}") from None
    return judged


def area_function():
    from megquad import area

    def modelled(kit_name, point):
        try:
            return area.modelled_area(kit_name, point)
        except area.AreaError as error:
            raise GridError(str(error)) from None
    return modelled


def result(kit_name, point, saved, judge, area):
    """One point's summary: sizes, status, rows and area."""
    name = name_of(point)
    entry = {"name": name, "point": point, "width_um": width_of(point),
             "area_um2": checked_area(name, area(kit_name, point))}
    if "error" in saved:
        entry.update(status="unmeasured", met=False, rows={}, error=saved["error"])
        return entry
    verdict = checked_verdict(name, judge(kit_name, point, saved["figures"]))
    entry.update(status="met" if verdict["met"] else "missed", met=verdict["met"],
                 rows=verdict["rows"])
    return entry


def least(results):
    """The met point of least area, ties to the first name. A point whose
    runs gave no figure is never chosen, because sign-off fails a row
    that its bench cannot read."""
    met = sorted((entry for entry in results if entry["met"]),
                 key=lambda entry: (entry["area_um2"], entry["name"]))
    return met[0] if met else None


# ----------------------------------------------------------------
# Grid
# ----------------------------------------------------------------

def run(kit_name, jobs=2, out=BUILD, judge=None, area=None, summary_only=False, points=None,
        search=None):
    """Runs, verdicts and areas of every grid point, and the least point
    that meets every row. search is the search's {"point", "transients"},
    by default the kit's committed point with its count unknown."""
    base = base_point(kit_name)
    points = grid_points(kit_name, base) if points is None else points
    names = [name_of(point) for point in points]
    if len(set(names)) != len(names):
        raise GridError("two grid points share a name")
    out = pathlib.Path(out)
    missing = [name for name in names if not (out / name / SAVED).is_file()]
    if summary_only and missing:
        raise GridError(f"{out}: {len(missing)} of {len(names)} points have no saved runs "
                        f"({missing[0]} first), run the grid without --summary-only")
    ran = 0 if summary_only else simulate(kit_name, points, jobs, out)

    judge = judge or judge_function()
    area = area or area_function()
    results = [result(kit_name, point, load_saved(out / name_of(point), point), judge, area)
               for point in points]
    best = least(results)
    per_point = confirm.transients(BENCHES, CORNERS, kit_name)

    search = dict(search or {"point": base, "transients": None})
    search.update(name=name_of(search["point"]), width_um=width_of(search["point"]),
                  area_um2=checked_area("search", area(kit_name, search["point"])))
    on_grid = [entry for entry in results if entry["point"] == search["point"]]
    search["grid_status"] = on_grid[0]["status"] if on_grid else "off the grid"

    return {"kit": kit_name, "out": str(out), "corners": list(CORNERS),
            "benches": list(BENCHES), "points": results, "least": best,
            "transients_per_point": per_point, "transients": per_point * len(points),
            "ran": ran, "search": search}


# ----------------------------------------------------------------
# Summary
# ----------------------------------------------------------------

def sizes(point):
    return {**point["switch"], **point["clock"]}


def summary_text(data):
    results = data["points"]
    counts = {status: sum(entry["status"] == status for entry in results)
              for status in ("met", "missed", "unmeasured")}
    lines = [
        f"# Generated by `python3 -m megquad.grid --kit {data['kit']}` (megquad/grid.py)",
        f"# from the schematic runs in {study.shown(data['out'])}. A benchmark of the",
        "# least-area search, not a CI figure. Do not edit by hand, run the",
        "# generator again.",
        "#",
        f"# Every point is run with the benches {', '.join(data['benches'])} at",
        f"# {', '.join(data['corners'])}, judged on the binding rows and given its",
        "# modelled area. Each row holds its worst value, the corner, the limit,",
        "# the margin and whether it is met. An unmeasured point gave no figure",
        "# at some corner and is never chosen.",
    ]
    widths = sorted({entry["width_um"] for entry in results})
    grid = {"kit": data["kit"], "corners": data["corners"], "benches": data["benches"],
            "widths_um": widths}
    for count in sorted({entry["point"]["clock"]["stages"] for entry in results}):
        grid[f"tapers_n{count}"] = sorted({entry["point"]["clock"]["taper"] for entry in results
                                           if entry["point"]["clock"]["stages"] == count})
    grid.update(points=len(results), **counts, transients_per_point=data["transients_per_point"],
                transients=data["transients"])
    lines += study.table("grid", grid)

    best = data["least"]
    if best is None:
        lines += ["", "# No grid point meets every row."]
        lines += study.table("least", {"found": False})
    else:
        lines += study.table("least", {"found": True, "name": best["name"], **sizes(best["point"]),
                                       "width_um": best["width_um"],
                                       "area_um2": best["area_um2"]})

    search = data["search"]
    lines += ["", "# The search's point, with its status where it lies on the grid"]
    entry = {"name": search["name"], **sizes(search["point"]), "width_um": search["width_um"],
             "area_um2": search["area_um2"], "grid_status": search["grid_status"]}
    if search["transients"] is None:
        lines.append("# The search's transient count was not given to this run.")
    else:
        entry["transients"] = search["transients"]
    lines += study.table("search", entry)

    for entry in results:
        header = f"point.{json.dumps(entry['name'])}"
        values = {**sizes(entry["point"]), "width_um": entry["width_um"],
                  "status": entry["status"], "met": entry["met"], "area_um2": entry["area_um2"]}
        if entry["status"] == "unmeasured":
            values["error"] = entry["error"].replace(f"{REPO}/", "")
        lines += study.table(header, values)
        if entry["rows"]:
            rows = {"columns": list(COLUMNS)}
            rows.update({row: [verdict[column] for column in COLUMNS]
                         for row, verdict in entry["rows"].items()})
            lines += study.table(f"{header}.rows", rows)
    return "\n".join(lines) + "\n"


def report_lines(data):
    best = data["least"]
    lines = [f"grid: {len(data['points'])} points, {data['ran']} run now, "
             f"{data['transients']} transients ({data['transients_per_point']} a point)"]
    unmeasured = [entry["name"] for entry in data["points"] if entry["status"] == "unmeasured"]
    if unmeasured:
        lines.append(f"grid: {len(unmeasured)} points gave no figure and fail: "
                     + ", ".join(unmeasured))
    if best is None:
        lines.append("grid: no point meets every row")
    else:
        lines.append(f"grid: least point {best['name']}, {best['width_um']:g} um, "
                     f"{best['area_um2']:.1f} um2")
    search = data["search"]
    count = "unknown" if search["transients"] is None else search["transients"]
    lines.append(f"search: {search['name']}, {search['area_um2']:.1f} um2, "
                 f"{search['grid_status']} on the grid, {count} transients")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megquad.grid",
                                     description="brute-force grid beside the least-area search")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=None, help="run folders, default build/grid")
    parser.add_argument("--summary-only", action="store_true",
                        help="write the summary from the saved runs")
    parser.add_argument("--search-point", default=None,
                        help="the search's design point, default the kit's committed one")
    parser.add_argument("--search-transients", type=int, default=None,
                        help="transients that the search and its confirmation used")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if args.kit not in SUMMARIES:
            raise GridError(f"no grid of kit '{args.kit}', known: {', '.join(sorted(SUMMARIES))}")
        search = None
        if args.search_point or args.search_transients is not None:
            point = kits.read_point(args.search_point or kits.POINTS[args.kit])
            search = {"point": point, "transients": args.search_transients}
        out = pathlib.Path(args.out) if args.out else BUILD
        data = run(args.kit, args.jobs, out.resolve(), summary_only=args.summary_only,
                   search=search)
        SUMMARIES[args.kit].write_text(summary_text(data))
    except (GridError, confirm.ConfirmError, kits.PointError) as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(data)))
    print(SUMMARIES[args.kit])
    return 0


if __name__ == "__main__":
    sys.exit(main())
