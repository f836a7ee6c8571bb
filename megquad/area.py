# ----------------------------------------------------------------
# area.py: fitted area model of gyrator_core
# ----------------------------------------------------------------
"""Area of gyrator_core as a frame plus one term per size.

    area = frame_um2 + switch_um_um2 switch_um + inverter_um_um2 inverter_um
           + squares_um2 squares

The bounding box is the wider of the clock generator and the quads
times a height, so the linear model leaves a residual, which the table
states beside every layout's own error.
"""
import concurrent.futures
import math
import pathlib
import subprocess
import sys

import numpy

from megquad import kits, sim

REPO  = pathlib.Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "area"
BLOCK = "gyrator_core"

TABLES = {
    "sky130": REPO / "sizing" / "area_sky130.toml",
}

FEATURES = ("switch_um", "inverter_um", "squares")
TERMS    = ("frame_um2", "switch_um_um2", "inverter_um_um2", "squares_um2")

# Fit rules. The variance inflation factor of a term is read on the
# standardised feature columns.
MIN_LAYOUTS = 6
VIF_LIMIT   = 10.0

# One Magic run of the core takes about 2 s
TIMEOUT_S = 300

# A searched point must be drawn within this share of its modelled area
ERROR_LIMIT_PCT = 10.0

PHASE_BUFFERS = len(kits.PHASES)
SWITCHES      = 16


class AreaError(Exception):
    """A layout, a fit or a table that gives no valid area."""


def point(fingers, finger_um, stages, taper, unit_wn_um, feedback_um):
    """A design point with the pfet of the unit inverter twice the nfet."""
    return {"switch": {"fingers": fingers, "finger_um": finger_um},
            "clock":  {"stages": stages, "taper": taper, "unit_wn_um": unit_wn_um,
                       "unit_wp_um": 2 * unit_wn_um, "feedback_um": feedback_um}}


# ----------------------------------------------------------------
# Layouts of the fit
# ----------------------------------------------------------------

# Fingers, finger width, stages, taper, unit nfet and resistor length
# are spread over the part of the search's range where its chosen
# points fall (fingers of 8 um and more, resistors of 4 um and more, as
# the search and the layout draw them), each
# set apart from the others, so that the three features do not move
# together. The bounding box follows the finger count and the finger
# width apart, which one switch term cannot, so a fit over the whole
# range missed the committed point by 11%.
FIT_POINTS = {
    "sky130": {
        "fit1":  point( 6, 10.0,  4,  3.0, 1.2,   6.0),
        "fit2":  point( 8,  8.0,  4,  3.6, 0.8,  10.0),
        "fit3":  point(10,  9.0,  4,  2.4, 1.6,   4.5),
        "fit4":  point(12,  8.5,  4,  2.8, 1.0,   8.0),
        "fit5":  point( 8, 10.5,  4,  2.6, 2.0,   4.0),
        "fit6":  point( 6,  8.5,  4,  3.4, 1.4,   5.5),
        "fit7":  point(10, 10.0,  4,  3.2, 0.6,   5.0),
        "fit8":  point(12, 10.0,  4,  2.5, 1.3,  12.0),
        "fit9":  point( 8,  9.0,  2,  8.0, 2.2,   6.0),
        "fit10": point(10,  8.0,  2,  6.5, 1.5,   7.0),
        "fit11": point( 6, 11.0,  4,  2.9, 1.0,   4.2),
        "fit12": point( 4, 10.0,  4,  3.0, 1.5,   9.0),
    },
}

# Near the point that the search is expected to choose
HELD_OUT = {
    "sky130": {
        "held": point(8, 9.3, 4, 2.9, 1.2, 4.0),
    },
}


def check_kit(kit_name):
    if kit_name not in TABLES:
        raise AreaError(f"kit '{kit_name}' has no area model; known: {', '.join(sorted(TABLES))}")


def layout_points(kit_name):
    """Every layout of a kit by name, held out last, with its role."""
    check_kit(kit_name)
    points = {name: ("fit", found) for name, found in FIT_POINTS[kit_name].items()}
    points.update({name: ("held_out", found) for name, found in HELD_OUT[kit_name].items()})
    return points


# ----------------------------------------------------------------
# Features
# ----------------------------------------------------------------

def features(kit_name, design):
    """Switch width, buffer inverter width (both in um) and resistor
    squares of a design point. The divider, latches and gates are the
    same at every point and sit in the frame."""
    check_kit(kit_name)
    switch, clock = kits.point_tables(kit_name, design)
    buffer = kits.clock_size(kit_name, clock)["buffer"]
    resistors = PHASE_BUFFERS * sum(stage["feedback"] for stage in buffer)
    resistor = clock["feedback"]
    return {
        "switch_um":   SWITCHES * switch["fingers"] * switch["finger_um"],
        "inverter_um": PHASE_BUFFERS * sum(stage["wn_um"] + stage["wp_um"] for stage in buffer),
        "squares":     resistors * resistor["length_um"] / resistor["width_um"],
    }


# ----------------------------------------------------------------
# Drawn layouts
# ----------------------------------------------------------------

def gds_path(folder):
    return pathlib.Path(folder) / "gds" / f"{BLOCK}.gds"


def bounding_box(path):
    """Width and height of the top cell of a GDS file, in um."""
    import klayout.db

    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise AreaError(f"no GDS at {path}")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: can't read the GDS ({error})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [BLOCK]:
        raise AreaError(f"{path}: top cells {tops}, not {BLOCK} alone")
    box = layout.top_cell().dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"{path}: the top cell {BLOCK} is empty")
    return box.width(), box.height()


def point_header(kit_name, name):
    return [f"Layout {name} of the area fit, written by megquad/area.py for {kit_name}.",
            "It is redrawn on every run."]


def draw(kit_name, name, design, folder):
    """Draw one point in Magic in its own process, in folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    point_file = folder / "point.toml"
    point_file.write_text(kits.point_text(design, point_header(kit_name, name)))
    gds = gds_path(folder)
    if gds.exists():
        gds.unlink()

    command = [sys.executable, "-m", "megquad", "layout", BLOCK, "--kit", kit_name,
               "--point", str(point_file), "--out", str(folder)]
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True,
                                timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise AreaError(f"layout {name}: Magic ran past {TIMEOUT_S} s in {folder}") from None
    (folder / "layout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join(line for line in (result.stderr or result.stdout).splitlines()[-10:])
        raise AreaError(f"layout {name} failed (exit {result.returncode}), "
                        f"log {folder / 'layout.log'}:\n{tail}")
    return read_layout(kit_name, name, design, folder)


def read_layout(kit_name, name, design, folder):
    """Features and drawn area of a point already drawn in folder. The
    point file beside the GDS must hold the point asked for."""
    folder = pathlib.Path(folder)
    if not (folder / "point.toml").is_file():
        raise AreaError(f"layout {name} is not drawn in {folder}, run without --summary-only")
    try:
        drawn = kits.read_point(folder / "point.toml")
    except kits.PointError as error:
        raise AreaError(f"layout {name}: {error}") from None
    if drawn != design:
        raise AreaError(f"layout {name}: {folder} holds another point than the one asked for, "
                        "draw it again")
    width, height = bounding_box(gds_path(folder))
    return {"name": name, "point": design, "features": features(kit_name, design),
            "width_um": width, "height_um": height, "area_um2": width * height}


def measure(kit_name, points, out=None, jobs=2):
    """Draw every point (a dict by name) in its own folder under out,
    at most jobs at a time, and return a row for each."""
    check_kit(kit_name)
    if jobs < 1:
        raise AreaError("jobs must be at least 1")
    out = pathlib.Path(out or BUILD / kit_name)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(draw, kit_name, name, design, out / name)
                   for name, design in points.items()]
        failures = []
        rows = []
        for future in futures:
            try:
                rows.append(future.result())
            except AreaError as error:
                failures.append(str(error))
    if failures:
        raise AreaError("\n".join(failures))
    return rows


def collect(kit_name, points, out=None):
    """Rows of points drawn by an earlier run under out."""
    check_kit(kit_name)
    out = pathlib.Path(out or BUILD / kit_name)
    return [read_layout(kit_name, name, design, out / name) for name, design in points.items()]


# ----------------------------------------------------------------
# Fit
# ----------------------------------------------------------------

def design_matrix(rows):
    try:
        columns = numpy.array([[float(row["features"][name]) for name in FEATURES] for row in rows])
        areas = numpy.array([float(row["area_um2"]) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise AreaError(f"a layout has no feature or area ({error})") from None
    if not numpy.all(numpy.isfinite(columns)) or not numpy.all(numpy.isfinite(areas)):
        raise AreaError("a layout has a feature or an area that is not a finite number")
    return columns, areas


def check_spread(columns):
    """A feature that does not vary between the layouts is confounded
    with the frame."""
    spread = columns.std(axis=0)
    scale = numpy.abs(columns.mean(axis=0)) + 1.0
    flat = [name for name, value, size in zip(FEATURES, spread, scale) if value <= 1e-6 * size]
    if flat:
        raise AreaError(f"the fit is confounded: {', '.join(flat)} does not vary between "
                        "the layouts, so its term can't be told from the frame")


def inflation(columns):
    """Variance inflation factor of each feature column, the diagonal of
    the inverse of their correlation matrix."""
    standard = (columns - columns.mean(axis=0)) / columns.std(axis=0)
    correlation = standard.T @ standard / len(standard)
    if numpy.linalg.matrix_rank(correlation) < len(FEATURES):
        raise AreaError("the fit is confounded: the features are linearly dependent")
    return dict(zip(FEATURES, numpy.diag(numpy.linalg.inv(correlation))))


def fit(rows, vif_limit=VIF_LIMIT):
    """Least-squares coefficients of the area model, with the residual
    of the fitted layouts. Terms that the layouts can't tell apart
    raise AreaError, because any split between them would fit."""
    if len(rows) < MIN_LAYOUTS:
        raise AreaError(f"{len(rows)} layouts can't fit the area model; at least {MIN_LAYOUTS} "
                        f"are needed, because {len(TERMS)} terms would fit fewer exactly")
    columns, areas = design_matrix(rows)
    check_spread(columns)
    matrix = numpy.column_stack([numpy.ones(len(rows)), columns])
    if numpy.linalg.matrix_rank(matrix) < len(TERMS):
        raise AreaError("the fit is confounded: the design matrix is rank-deficient")
    factors = inflation(columns)
    over = [f"{name} {value:.3g}" for name, value in factors.items() if value > vif_limit]
    if over:
        raise AreaError(f"the fit is confounded: variance inflation {', '.join(over)} is above "
                        f"{vif_limit:g}, so the features move together; draw layouts that vary "
                        "them independently")

    solution, *_ = numpy.linalg.lstsq(matrix, areas, rcond=None)
    residual = matrix @ solution - areas
    return {
        "coefficients": dict(zip(TERMS, (float(value) for value in solution))),
        "rms_um2":      float(math.sqrt(numpy.mean(residual ** 2))),
        "max_um2":      float(numpy.max(numpy.abs(residual))),
        "vif":          {name: float(value) for name, value in factors.items()},
        "layouts":      len(rows),
    }


def model_area(coefficients, values):
    """Modelled area of a point's features, in um2."""
    return coefficients["frame_um2"] + sum(coefficients[term] * values[name]
                                           for term, name in zip(TERMS[1:], FEATURES))


def layout_error(coefficients, row):
    """Modelled minus drawn area of one layout, in um2 and in % of drawn."""
    modelled = model_area(coefficients, row["features"])
    error = modelled - row["area_um2"]
    return {"modelled_um2": modelled, "error_um2": error,
            "error_pct": 100.0 * error / row["area_um2"]}


def held_out_error(coefficients, rows):
    """Error of the model on the layouts left out of the fit: every
    layout's own error, and the greatest in um2 and in %."""
    if not rows:
        raise AreaError("no layout is held out of the fit")
    errors = {row["name"]: layout_error(coefficients, row) for row in rows}
    worst = max(errors.values(), key=lambda error: abs(error["error_um2"]))
    return {"layouts": errors, "error_um2": worst["error_um2"], "error_pct": worst["error_pct"]}


# ----------------------------------------------------------------
# Table
# ----------------------------------------------------------------

def number(value):
    return repr(round(float(value), 6))


def quoted(text):
    return '"' + text + '"'


def table_lines(kit_name, result, rows):
    lines = [
        f"# Generated by `python3 -m megquad area --kit {kit_name}` (megquad/area.py).",
        "# Do not edit by hand, run the generator again.",
        "#",
        f"# The area of {BLOCK} is the bounding box of its GDS top cell, fitted as",
        "#   area = frame_um2 + switch_um_um2 * switch_um",
        "#          + inverter_um_um2 * inverter_um + squares_um2 * squares",
        "# The switch width counts the 16 switches and the inverter width the",
        "# nfet and pfet of the four phase buffers. Each term is in um2 per um",
        "# of width or per square. An error is the modelled minus the drawn area.",
        "",
        f"kit   = {quoted(kit_name)}",
        f"block = {quoted(BLOCK)}",
        "",
        "[coefficients]",
    ]
    fitted = result["fit"]
    for term in TERMS:
        lines.append(f"{term:<20} = {number(fitted['coefficients'][term])}")

    lines += ["", "[fit]",
              f"{'layouts':<20} = {fitted['layouts']}",
              f"{'rms_um2':<20} = {number(fitted['rms_um2'])}",
              f"{'max_um2':<20} = {number(fitted['max_um2'])}",
              f"{'vif_limit':<20} = {number(VIF_LIMIT)}"]
    for name in FEATURES:
        lines.append(f"{'vif_' + name:<20} = {number(fitted['vif'][name])}")

    held = result["held_out"]
    lines += ["", "[held_out]",
              f"{'layouts':<20} = [{', '.join(quoted(name) for name in held['layouts'])}]",
              f"{'error_um2':<20} = {number(held['error_um2'])}",
              f"{'error_pct':<20} = {number(held['error_pct'])}"]

    for row in rows:
        error = result["errors"][row["name"]]
        lines += ["", "[[layout]]",
                  f"{'name':<20} = {quoted(row['name'])}",
                  f"{'role':<20} = {quoted(row['role'])}"]
        for name in FEATURES:
            lines.append(f"{name:<20} = {number(row['features'][name])}")
        lines += [f"{'width_um':<20} = {number(row['width_um'])}",
                  f"{'height_um':<20} = {number(row['height_um'])}",
                  f"{'drawn_um2':<20} = {number(row['area_um2'])}",
                  f"{'modelled_um2':<20} = {number(error['modelled_um2'])}",
                  f"{'error_pct':<20} = {number(error['error_pct'])}"]
        for line in kits.point_text(row["point"], []).strip().splitlines():
            if line.startswith("["):
                lines += ["", f"[layout.{line[1:-1]}]"]
            elif line:
                lines.append(line)
    return lines


def write_table(path, kit_name, result, rows):
    """Write the fit, its layouts and their errors to path."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(table_lines(kit_name, result, rows)) + "\n")
    return path


def load_table(kit_name, path=None):
    """The area table of a kit, checked."""
    check_kit(kit_name)
    path = pathlib.Path(path or TABLES[kit_name])
    data = sim.read_toml(path, AreaError,
                         f"no area table, run python3 -m megquad area --kit {kit_name}")
    if data.get("kit") != kit_name:
        raise AreaError(f"{path}: the table is for kit {data.get('kit')!r}, not '{kit_name}'")
    coefficients = data.get("coefficients")
    if not isinstance(coefficients, dict):
        raise AreaError(f"{path}: no [coefficients] table")
    for term in TERMS:
        value = coefficients.get(term)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AreaError(f"{path}: coefficients.{term} = {value!r} is not a finite number")
    data["coefficients"] = {term: float(coefficients[term]) for term in TERMS}
    return data


def modelled_area(kit_name, design, table=None):
    """Modelled area of gyrator_core at a design point, in um2."""
    table = table or load_table(kit_name)
    return model_area(table["coefficients"], features(kit_name, design))


# ----------------------------------------------------------------
# Run
# ----------------------------------------------------------------

def evaluate(kit_name, rows):
    """Fit on the fit layouts and judge every layout, held out or not."""
    fitted_points = [row["point"] for row in rows if row["role"] == "fit"]
    for row in rows:
        if row["role"] == "held_out" and row["point"] in fitted_points:
            raise AreaError(f"layout {row['name']} is held out but its point is also fitted")
    fitted = fit([row for row in rows if row["role"] == "fit"])
    coefficients = fitted["coefficients"]
    held = held_out_error(coefficients, [row for row in rows if row["role"] == "held_out"])
    errors = {row["name"]: layout_error(coefficients, row) for row in rows}
    return {"fit": fitted, "held_out": held, "errors": errors}


def report_lines(result, rows):
    lines = [f"{'layout':<8}{'role':<10}{'fingers':>8}{'finger':>8}{'stages':>7}{'taper':>7}"
             f"{'unit_wn':>8}{'feedback':>9}{'switch_um':>11}{'inverter_um':>12}{'squares':>9}"
             f"{'drawn_um2':>11}{'modelled':>10}{'error_%':>9}"]
    for row in rows:
        switch, clock = row["point"]["switch"], row["point"]["clock"]
        values = row["features"]
        error = result["errors"][row["name"]]
        lines.append(f"{row['name']:<8}{row['role']:<10}{switch['fingers']:>8d}"
                     f"{switch['finger_um']:>8.2f}{clock['stages']:>7d}{clock['taper']:>7.2f}"
                     f"{clock['unit_wn_um']:>8.2f}{clock['feedback_um']:>9.2f}"
                     f"{values['switch_um']:>11.1f}{values['inverter_um']:>12.1f}"
                     f"{values['squares']:>9.1f}{row['area_um2']:>11.1f}"
                     f"{error['modelled_um2']:>10.1f}{error['error_pct']:>9.2f}")

    fitted, held = result["fit"], result["held_out"]
    coefficients = fitted["coefficients"]
    lines += ["",
              f"{'frame':<24}{coefficients['frame_um2']:12.3f} um2",
              f"{'switch':<24}{coefficients['switch_um_um2']:12.4f} um2 per um",
              f"{'inverter':<24}{coefficients['inverter_um_um2']:12.4f} um2 per um",
              f"{'resistor':<24}{coefficients['squares_um2']:12.4f} um2 per square",
              f"{'variance inflation':<24}"
              + ", ".join(f"{name} {value:.2f}" for name, value in fitted["vif"].items())
              + f" (limit {VIF_LIMIT:g})",
              f"{'residual':<24}{fitted['rms_um2']:12.3f} um2 rms, {fitted['max_um2']:.3f} um2 "
              f"greatest, over {fitted['layouts']} layouts",
              f"{'held-out error':<24}{held['error_um2']:12.3f} um2, {held['error_pct']:.2f} %"]
    beyond = [row["name"] for row in rows
              if abs(result["errors"][row["name"]]["error_pct"]) > ERROR_LIMIT_PCT]
    if beyond:
        lines.append(f"note: {len(beyond)} of {len(rows)} layouts lie more than {ERROR_LIMIT_PCT:g} % "
                     f"from their modelled area: {', '.join(beyond)}")
    return lines


def add_commands(parser):
    parser.add_argument("--kit", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=None, help="default build/area")
    parser.add_argument("--summary-only", action="store_true",
                        help="refit and rewrite the table from the layouts drawn in --out")


def run(args):
    try:
        points = layout_points(args.kit)
        out = pathlib.Path(args.out or BUILD) / args.kit
        designs = {name: design for name, (_, design) in points.items()}
        if args.summary_only:
            rows = collect(args.kit, designs, out)
        else:
            rows = measure(args.kit, designs, out, args.jobs)
        for row in rows:
            row["role"] = points[row["name"]][0]
        result = evaluate(args.kit, rows)
        path = write_table(TABLES[args.kit], args.kit, result, rows)
    except (AreaError, kits.PointError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print("\n".join(report_lines(result, rows)))
    print(path)
    return 0

