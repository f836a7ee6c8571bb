# ----------------------------------------------------------------
# sparam.py: carrier S-parameters with the image term
# ----------------------------------------------------------------
"""Reads the two transients of an S-parameter bench and solves the
direct and image terms at the carrier.

The switched core maps a carrier at f_c onto its own conjugate,
because 2 f_c is a harmonic of the clock, so every port reads
Y = A X + B X*. Runs with the source at two phases give A and B.
S-parameters are normalised as S = 2 V_port / V_source.
"""
import math
import pathlib
import re

import numpy

from megquad import kits

# ----------------------------------------------------------------
# Columns and paths
# ----------------------------------------------------------------

REPO = pathlib.Path(__file__).resolve().parent.parent

# Columns that the benches write
SOURCE = "v(sp)-v(sn)"
PORTS = {
    "tx":  "v(txp)-v(txn)",
    "ant": "v(antp)-v(antn)",
    "rx":  "v(rxp)-v(rxn)",
}
RF_PINS = ("p1p", "p1n", "l1p", "l1n", "l2p", "l2n", "p2p", "p2n")
RF_PAIRS = ("p1", "l1", "l2", "p2")

# Driven port and the paths each bench reports
BENCHES = {
    "tx":  {"driven": "tx",  "paths": {"21": "ant", "31": "rx"}},
    "ant": {"driven": "ant", "paths": {"32": "rx", "12": "tx"}},
}

# Source phases of the two runs, in degrees
PHASES = (0, 90)

# Log of a bench run, with the kit facts that the deck prints
RUN_LOG = "run.log"
PRINTED = {"periods": "bench_periods", "window": "bench_window", "steps": "bench_steps"}


class MeasureError(Exception):
    """A waveform or a solve that gives no valid figure."""


# ----------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------

def read_waveform(path, columns, t_stop):
    """Read an ngspice wrdata file (single scale, with names) into a
    dict of arrays. Fails on a missing file or column, a garbled line,
    a time axis that does not rise, or a run that stops short."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time'")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    # A run that stopped on a small time step still leaves a file.
    if time[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1]:.6g} s before the stop time {t_stop:.6g} s")

    waves = {"time": time}
    for name in columns:
        waves[name] = data[:, names.index(name)]
    return waves


def kit_include(kit_name):
    """Path of a kit's bench include, from the kit table."""
    try:
        return REPO / kits.operating_point(kit_name)["bench_include"]
    except KeyError as error:
        raise MeasureError(str(error).strip("\"'")) from None


def deck_counts(path, bench="sparam"):
    """The counts of one bench in a kit's include, {periods, window,
    steps}, from its .param lines BENCH_periods, BENCH_window and steps.
    Fails on a missing file, a missing or repeated count, one that is
    not a whole number above zero, or a window longer than the run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no include")
    names = {f"{bench}_periods": "periods", f"{bench}_window": "window", "steps": "steps"}
    found = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name in names:
                if names[name] in found:
                    raise MeasureError(f"{path}: {name} is set twice")
                found[names[name]] = value

    counts = {}
    for name, count in names.items():
        if count not in found:
            raise MeasureError(f"{path}: no .param {name}")
        counts[count] = whole_count(found[count], f"{path}: {name}")
    check_window(counts, path)
    return counts


def whole_count(text, what):
    if not re.fullmatch(r"[0-9]+(\.0*)?", text) or float(text) < 1:
        raise MeasureError(f"{what}={text} is not a whole count")
    return int(float(text))


def check_window(counts, where):
    if counts["window"] > counts["periods"]:
        raise MeasureError(f"{where}: a window of {counts['window']} T_m is longer than the run "
                           f"of {counts['periods']} T_m")


def printed(path, name):
    """One value that a deck printed as 'name = value' in its log.
    Fails on a missing log, a value that is missing, printed twice,
    not a number or not finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no bench log")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) >= 2 and fields[0].strip() == name:
            text = fields[1].split()[0] if fields[1].split() else ""
            try:
                found.append(float(text))
            except ValueError:
                raise MeasureError(f"{path}: {name} has no numeric value '{text}'") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} is printed {len(found)} times, expected once")
    if not math.isfinite(found[0]):
        raise MeasureError(f"{path}: {name} is not finite")
    return found[0]


def check_frequency(path, name, expected):
    """A frequency that the deck printed, against the kit table."""
    value = printed(path, name)
    if not math.isclose(value, expected, rel_tol=1e-9):
        raise MeasureError(f"{path}: the run used {name} = {value:.6g}, the kit's is {expected:.6g}; "
                           "the configuration names another kit's include")


def run_counts(folder, kit_name, carrier=True):
    """Counts of a bench run as ngspice used them, from the values that
    the deck printed in its log, after the input clock (and the carrier
    where carrier is set) are checked against the kit table."""
    try:
        entry = kits.operating_point(kit_name)
    except KeyError as error:
        raise MeasureError(str(error).strip("\"'")) from None
    log = pathlib.Path(folder) / RUN_LOG
    check_frequency(log, "bench_f_in_hz", entry["f_in"])
    if carrier:
        check_frequency(log, "bench_f_c_hz", entry["f_c"])
    counts = {}
    for count, name in PRINTED.items():
        value = printed(log, name)
        counts[count] = whole_count(f"{value:g}", f"{log}: {name}")
    check_window(counts, log)
    return counts


# ----------------------------------------------------------------
# Phasors and the image solve
# ----------------------------------------------------------------

def window(t_m, counts):
    """Start and end of the measured window, the window periods that
    end at periods T_m."""
    t_stop = counts["periods"] * t_m
    return t_stop - counts["window"] * t_m, t_stop


def resample(time, wave, start, stop, points):
    """Uniform samples over [start, stop), end point excluded."""
    grid = start + (stop - start) * numpy.arange(points) / points
    return grid, numpy.interp(grid, time, wave)


def phasor(time, wave, frequency, start, stop, points):
    """Complex amplitude at one frequency, with t = 0 as reference.
    The window must hold whole periods of the frequency."""
    grid, samples = resample(time, wave, start, stop, points)
    return 2 * numpy.mean(samples * numpy.exp(-2j * math.pi * frequency * grid))


def mean_level(time, wave, start, stop, points):
    return float(numpy.mean(resample(time, wave, start, stop, points)[1]))


def solve_image(sources, outputs):
    """Solve Y = A X + B X* from two runs (X1, Y1) and (X2, Y2)."""
    (x1, x2), (y1, y2) = sources, outputs
    matrix = numpy.array([[x1, numpy.conj(x1)], [x2, numpy.conj(x2)]])
    determinant = abs(numpy.linalg.det(matrix))
    if determinant <= 1e-3 * abs(x1) * abs(x2):
        raise MeasureError("the two runs have the same source phase, so A and B are not separable")
    direct, image = numpy.linalg.solve(matrix, numpy.array([y1, y2]))
    return complex(direct), complex(image)


def worst_transmission(direct, image):
    """Least magnitude of A X + B X* over the source phase, for |X| = 1."""
    return abs(abs(direct) - abs(image))


def worst_leakage(direct, image):
    """Greatest magnitude of A X + B X* over the source phase, for |X| = 1."""
    return abs(direct) + abs(image)


def to_db(magnitude):
    """Loss in dB of a magnitude. A magnitude of zero fails."""
    if not magnitude > 0:
        raise MeasureError(f"magnitude {magnitude} has no loss in dB")
    return -20 * math.log10(magnitude)


# ----------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------

def measure(bench, folder, kit_name="sky130", counts=None):
    """Figures of one S-parameter bench from the files in a run folder,
    over the window of the given counts or, by default, of the counts
    that the run printed in its log. A run may go on past the window."""
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench '{bench}'")
    try:
        entry = kits.operating_point(kit_name)
    except KeyError as error:
        raise MeasureError(str(error).strip("\"'")) from None
    f_c, t_m = entry["f_c"], entry["t_m"]
    counts = counts or run_counts(folder, kit_name)
    start, stop = window(t_m, counts)
    points = counts["window"] * counts["steps"]
    setup = BENCHES[bench]
    pins = [f"v({pin})" for pin in RF_PINS]
    columns = [SOURCE] + [PORTS[port] for port in setup["paths"].values()] + pins

    runs = []
    for degrees in PHASES:
        waves = read_waveform(pathlib.Path(folder) / f"sparam_phase{degrees}.txt", columns, stop)
        runs.append(waves)

    figures = {}
    sources = [phasor(run["time"], run[SOURCE], f_c, start, stop, points) for run in runs]
    for path, port in setup["paths"].items():
        outputs = [2 * phasor(run["time"], run[PORTS[port]], f_c, start, stop, points) for run in runs]
        direct, image = solve_image(sources, outputs)
        figures[f"a{path}_mag"] = abs(direct)
        figures[f"b{path}_mag"] = abs(image)
        figures[f"a{path}_deg"] = math.degrees(numpy.angle(direct))
        figures[f"min_s{path}_db"] = -to_db(worst_transmission(direct, image))
        figures[f"max_s{path}_db"] = -to_db(worst_leakage(direct, image))

    if bench == "tx":
        figures["il_tx_ant_db"] = to_db(worst_transmission(figures["a21_mag"], figures["b21_mag"]))
        figures["iso_tx_rx_db"] = to_db(worst_leakage(figures["a31_mag"], figures["b31_mag"]))
    else:
        figures["il_ant_rx_db"] = to_db(worst_transmission(figures["a32_mag"], figures["b32_mag"]))
        figures["iso_ant_tx_db"] = to_db(worst_leakage(figures["a12_mag"], figures["b12_mag"]))

    figures.update(dc_levels(runs, start, stop, points))
    return figures


def dc_levels(runs, start, stop, points):
    """DC levels of the RF pin pairs over the window, in mV, each the
    one of greatest size over the runs: the common mode of each pair,
    which settles through the ports, and apart from it the differential
    DC, which holds the carrier mixed down by the clock's third
    harmonic. The worst of each is the greatest size over the pairs."""
    figures = {"dc_cm_worst_mv": 0.0, "dc_dm_worst_mv": 0.0}
    for pair in RF_PAIRS:
        common, differential = [], []
        for run in runs:
            plus = mean_level(run["time"], run[f"v({pair}p)"], start, stop, points)
            minus = mean_level(run["time"], run[f"v({pair}n)"], start, stop, points)
            common.append(1e3 * (plus + minus) / 2)
            differential.append(1e3 * (plus - minus))
        for kind, levels in (("cm", common), ("dm", differential)):
            level = max(levels, key=abs)
            figures[f"dc_{kind}_{pair}_mv"] = level
            figures[f"dc_{kind}_worst_mv"] = max(figures[f"dc_{kind}_worst_mv"], abs(level))
    return figures
