# ----------------------------------------------------------------
# size.py: least-area search of the core
# ----------------------------------------------------------------
"""Least-area search of gyrator_core over the switch and the clock chain.

The switch width and finger count, the buffer's stage count and taper,
the unit inverter and the feedback resistor's length are searched for
the least modelled area that meets every binding row at every corner
of the model. The models are the switch-loss model of megquad.model,
the clock-chain model of megquad.chain at the point's sizes and the
fitted area model of megquad.area. Each row's model figure is carried
to the extracted core by the gap measured between the model and the
signed-off extracted core at each corner, which is the row's margin.

The chosen point is run on the schematic at every corner, and each
figure is carried to the extracted core by the shift measured between
schematic and extraction at the signed-off point. Where a row misses,
the gaps are measured again at the chosen point and the search is
repeated, at most ROUNDS times. A searched point that misses a row
after its redraw is added to the calibration as a miss, and every gap
is then the less favourable of the signed-off point's and each miss's.
"""
import argparse
import concurrent.futures
import dataclasses
import functools
import itertools
import math
import multiprocessing
import os
import pathlib
import sys

import numpy
import scipy.interpolate
import scipy.optimize

from megquad import chain, kits, mc, model, sim, sparam

REPO = pathlib.Path(__file__).resolve().parent.parent

CALIBRATION = {"sky130": REPO / "sizing" / "calibration_sky130.toml"}
BUILD = REPO / "build" / "size"

# ----------------------------------------------------------------
# Search ranges
# ----------------------------------------------------------------

# Finger counts are even, so that half_fingers can halve a switch at
# its finger width. Fingers of 8 um and more keep the extracted core's
# instances few (the megquad architecture, section 9), and the gate RC
# rule bounds them from above. The area model is fitted over the same
# ranges. The layout stacks the feedback resistor's upper head over its
# stage's gate and output bars, which needs about 3.7 um of resistor
# with stages of 5 um fingers (ClockGeometry fails a shorter one).
SEARCH = {
    "sky130": {
        "fingers":      (4, 6, 8, 10, 12),
        "stages":       (2, 4),
        "width_um":     (40.0, 130.0),
        "finger_um":    (8.0, 12.0),
        "taper":        (1.5, 12.0),
        "unit_wn_um":   (0.5, 2.5),
        "feedback_um":  (4.0, 20.0),
    },
}

# Continuous variables, each start of the local solver drawn with this seed
VARIABLES = ("finger_um", "taper", "unit_wn_um", "feedback_um")
SEED   = 1
STARTS = 8
ROUNDS = 5

# The local solver keeps this share of each row's scale in hand, so
# that the point still meets its rows on the layout grid
ROUNDING = 0.01

# Layout grid of the written point (um, and the taper's step)
GRID = {"finger_um": 0.01, "taper": 0.01, "unit_wn_um": 0.01, "feedback_um": 0.05}

# ----------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------

# The model's gate drive ramps from 0 to VDD, a bench edge is read from
# 10% to 90%
RAMP_SHARE = 0.8

# A feedback resistor may pull the level of the stage that drives it
# by this share of VDD at the slow corner
FEEDBACK_LOAD = 0.05

# Carrier figures are tabled over width, ramp and layout term, and
# interpolated in between
TABLE_WIDTHS   = tuple(float(width) for width in range(40, 140, 10))
TABLE_RAMPS_PS = (80.0, 140.0, 200.0, 260.0, 320.0)
TABLE_SIDEBANDS = 24

THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")

CARRIER = ("il_tx_ant_db", "iso_tx_rx_db", "il_ant_rx_db")
CLOCK_FIGURES = ("duty_ip_pct", "duty_qp_pct", "duty_in_pct", "duty_qn_pct", "power_mw",
                 "edge_max_ps")
PHASE_ROWS = tuple(f"phase_fwd_s{slot}" for slot in range(4)) + \
             tuple(f"phase_rev_s{slot}" for slot in range(4))

# Phase bench: r = 100/sqrt(g) - 100 between its 50 ohm ports
PHASE_OHM = 100.0


# The device table is read once per process, as the search asks for it
# at every step
cached_device = functools.lru_cache(maxsize=None)(sim.device)


class SizeError(Exception):
    """A calibration, a range or a run that gives no valid point."""


# ----------------------------------------------------------------
# Points
# ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    fingers:     int
    finger_um:   float
    stages:      int
    taper:       float
    unit_wn_um:  float
    unit_wp_um:  float
    feedback_um: float

    @property
    def width_um(self):
        return self.fingers * self.finger_um

    @property
    def name(self):
        return (f"f{self.fingers}x{self.finger_um:g}_n{self.stages}_t{self.taper:g}"
                f"_u{self.unit_wn_um:g}_r{self.feedback_um:g}")

    def table(self):
        """The point as kits.read_point gives it."""
        return {
            "switch": {"fingers": self.fingers, "finger_um": self.finger_um},
            "clock":  {"stages": self.stages, "taper": self.taper,
                       "unit_wn_um": self.unit_wn_um, "unit_wp_um": self.unit_wp_um,
                       "feedback_um": self.feedback_um},
        }

    @classmethod
    def from_table(cls, table):
        switch, clock = table["switch"], table["clock"]
        return cls(switch["fingers"], switch["finger_um"], clock["stages"], clock["taper"],
                   clock["unit_wn_um"], clock["unit_wp_um"], clock["feedback_um"])


def kit_point(kit_name):
    """The kit's committed point."""
    if kit_name not in kits.POINTS:
        raise SizeError(f"kit '{kit_name}' has no searched point, known: "
                        f"{', '.join(sorted(kits.POINTS))}")
    try:
        return Point.from_table(kits.read_point(kits.POINTS[kit_name]))
    except kits.PointError as error:
        raise SizeError(str(error)) from None


def search_ranges(kit_name):
    if kit_name not in SEARCH:
        raise SizeError(f"no search ranges for kit '{kit_name}', known: "
                        f"{', '.join(sorted(SEARCH))}")
    return SEARCH[kit_name]


def unit_ratio(kit_name):
    unit = kits.KITS[kit_name]["inverter"]
    return unit["wp_um"] / unit["wn_um"]


# ----------------------------------------------------------------
# Rows of the specification
# ----------------------------------------------------------------

def spec_rows(kit_name):
    """Binding rows of the locked limits, by name: every row at the
    corners, none with samples or stretch."""
    path = sim.limits_file(kit_name)
    limits = sim.read_toml(path, SizeError, "no limits file")
    rows = {}
    for entry in limits.get("spec", []):
        if entry.get("samples") or entry.get("stretch"):
            continue
        bench, _, figure = entry["figure"].partition(".")
        try:
            low, high = mc.limit_of(entry, "min", path), mc.limit_of(entry, "max", path)
        except mc.MismatchError as error:
            raise SizeError(str(error)) from None
        rows[entry["name"]] = mc.Row(entry["name"], bench, figure, entry.get("unit", ""), 0,
                                     low, high)
    needed = {"il_tx_ant", "il_ant_rx", "isolation", "power", "area", *PHASE_ROWS,
              "duty_ip", "duty_qp", "duty_in", "duty_qn"}
    missing = sorted(needed - set(rows))
    if missing:
        raise SizeError(f"{path.name}: no row {', '.join(missing)}")
    return rows


# ----------------------------------------------------------------
# Clock-chain model at a point
# ----------------------------------------------------------------

def stage_widths(point):
    """nfet width of each buffer stage, unrounded."""
    return [point.unit_wn_um * point.taper ** index for index in range(point.stages)]


def chain_model(kit_name, corner, point, cal, devices=None):
    """Last-stage edge, the greatest stage effort and the power of the
    clock generator at a point, from the chain calibration per width."""
    device = (devices or cached_device)(kit_name, corner)
    constants = cal["chain"][corner]
    ratio = point.unit_wp_um / point.unit_wn_um

    widths = stage_widths(point)
    c_in = [constants["c_in_ff_um"] * width for width in widths]
    load = 4 * device["c_g_ff_um"] * point.width_um
    last_effort = load / c_in[-1]
    inner = point.taper if point.stages > 1 else 0.0

    # The NOR gate's logical effort g over the unit inverter times its
    # fan-out h leaves the unit inverter's gate width over the kit unit's
    base = kits.KITS[kit_name]["inverter"]
    nor_effort = (point.unit_wn_um + point.unit_wp_um) / (base["wn_um"] + base["wp_um"])

    delay = device["tau_ps"] * (last_effort + device["p"])
    resistor = constants["r_fb_ohm_um"] * point.feedback_um
    terms = chain.terms_mw(kit_name, float(device["vdd"]), load, sum(c_in[1:]), sum(widths),
                           ratio * sum(widths), constants, len(kits.PHASES) * (point.stages // 2),
                           resistor)
    return {
        "edge_ps":      constants["edge_ratio"] * delay,
        "last_effort":  last_effort,
        "inner_effort": inner,
        "nor_effort":   nor_effort,
        "power_mw":     sum(terms.values()),
        "r_fb_ohm":     resistor,
        # the first stage drives the first resistor and is the weakest
        "drive_ohm":    device["r_on_ohm_um"] / point.unit_wn_um,
    }


def effort_limit(kit_name, cal, devices=None):
    """The stage effort whose modelled edge, carried to the extracted
    core, meets the edge rule at the slow corner."""
    corner = chain.SLOW_CORNER
    device = (devices or cached_device)(kit_name, corner)
    edge = chain.edge_limit_ps(kit_name) / cal["gaps"][corner]["edge"]
    return edge / (cal["chain"][corner]["edge_ratio"] * device["tau_ps"]) - device["p"]


# ----------------------------------------------------------------
# Carrier figures
# ----------------------------------------------------------------

def carrier_exact(kit_name, corner, width_um, ramp_ps, layout_ohm_um,
                  sidebands=TABLE_SIDEBANDS, devices=None):
    """Loss on both paths and isolation of the switch-loss model."""
    device = (devices or cached_device)(kit_name, corner)
    arguments = dict(r_on_ohm_um=device["r_on_ohm_um"], c_off_ff_um=device["c_off_ff_um"],
                     curve=model.drive_curve(device), width_um=width_um,
                     layout_ohm_um=layout_ohm_um, edge=ramp_ps * 1e-12, sidebands=sidebands)
    from_tx = model.carrier_response(kit_name, "tx", **arguments)
    from_ant = model.carrier_response(kit_name, "ant", **arguments)
    (a21, b21), (a31, b31) = from_tx["ant"], from_tx["rx"]
    a32, b32 = from_ant["rx"]
    return {
        "il_tx_ant_db": model.loss_db(sparam.worst_transmission(a21, b21)),
        "iso_tx_rx_db": model.loss_db(sparam.worst_leakage(a31, b31)),
        "il_ant_rx_db": model.loss_db(sparam.worst_transmission(a32, b32)),
    }


def layout_range(kit_name):
    """Least and greatest layout term over the searched fingers, in ohm um."""
    ranges = search_ranges(kit_name)
    values = []
    for fingers in ranges["fingers"]:
        for finger_um in ranges["finger_um"]:
            values.append(model.layout_term(kit_name, fingers, finger_um)["switch_ohm_um"])
    low, high = min(values), max(values)
    return (low, high) if high > low else (low, low * 1.01)


def _table_entry(job):
    kit_name, corner, width, ramp, layout = job
    return carrier_exact(kit_name, corner, width, ramp, layout)


class CarrierTable:
    """The carrier figures of every corner on a grid of width, ramp and
    layout term, interpolated linearly in between."""

    def __init__(self, kit_name, corners, jobs=2):
        self.kit_name = kit_name
        self.layouts = layout_range(kit_name)
        grid = [(width, ramp, layout) for width in TABLE_WIDTHS for ramp in TABLE_RAMPS_PS
                for layout in self.layouts]
        work = [(kit_name, corner, *cell) for corner in corners for cell in grid]
        if jobs > 1:
            # Forked workers inherit the parent's BLAS threads and stall on
            # them, so each worker is a fresh process of one thread
            context = multiprocessing.get_context("spawn")
            saved = {name: os.environ.get(name) for name in THREAD_VARIABLES}
            os.environ.update({name: "1" for name in THREAD_VARIABLES})
            try:
                with concurrent.futures.ProcessPoolExecutor(max_workers=jobs,
                                                            mp_context=context) as pool:
                    results = list(pool.map(_table_entry, work, chunksize=8))
            finally:
                for name, value in saved.items():
                    if value is None:
                        os.environ.pop(name, None)
                    else:
                        os.environ[name] = value
        else:
            results = [_table_entry(job) for job in work]
        shape = (len(TABLE_WIDTHS), len(TABLE_RAMPS_PS), len(self.layouts))
        axes = (TABLE_WIDTHS, TABLE_RAMPS_PS, self.layouts)
        self.interpolants = {}
        for index, corner in enumerate(corners):
            chunk = results[index * len(grid):(index + 1) * len(grid)]
            for name in CARRIER:
                values = numpy.array([entry[name] for entry in chunk]).reshape(shape)
                self.interpolants[(corner, name)] = scipy.interpolate.RegularGridInterpolator(
                    axes, values, bounds_error=False, fill_value=None)

    def exact(self, corner, width_um, ramp_ps, layout_ohm_um):
        return carrier_exact(self.kit_name, corner, width_um, ramp_ps, layout_ohm_um)

    def figures(self, corner, width_um, ramp_ps, layout_ohm_um):
        return {name: float(self.interpolants[(corner, name)]((width_um, ramp_ps,
                                                               layout_ohm_um)))
                for name in CARRIER}


# ----------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------

CHAIN_KEYS     = ("c_in_ff_um", "c_dn_ff_um", "c_dp_ff_um", "c_div_ff", "e_short_fj_um",
                  "r_fb_ohm_um", "edge_ratio")
FIGURE_KEYS    = CARRIER + CLOCK_FIGURES
EXTRACTED_KEYS = FIGURE_KEYS + ("gain_least",)
MODEL_KEYS     = CARRIER + ("r_series_ohm", "power_mw", "edge_ps")


def gain_of(r_series_ohm):
    return (PHASE_OHM / (PHASE_OHM + r_series_ohm)) ** 2


def r_of(gain):
    if not 0 < gain <= 1:
        raise SizeError(f"phase gain {gain!r} lies outside 0 to 1")
    return PHASE_OHM / math.sqrt(gain) - PHASE_OHM


def model_figures(kit_name, corner, point, cal, exact=True, table=None, devices=None):
    """Model figures of a point at one corner, before the gaps."""
    clock = chain_model(kit_name, corner, point, cal, devices)
    layout = model.layout_term(kit_name, point.fingers, point.finger_um)["switch_ohm_um"]
    device = (devices or cached_device)(kit_name, corner)
    # A ramp past the table fails the edge rule anyway, and past T_m/4
    # the model has no slot to put it in
    ramp = min(ramp_of(clock["edge_ps"], cal["gaps"][corner]["edge"]), TABLE_RAMPS_PS[-1])
    if table is None:
        carrier = carrier_exact(kit_name, corner, point.width_um, ramp, layout, devices=devices)
    elif exact:
        # a table with no exact figures of its own is its own exact model
        carrier = getattr(table, "exact", table.figures)(corner, point.width_um, ramp, layout)
    else:
        carrier = table.figures(corner, point.width_um, ramp, layout)
    figures = dict(carrier)
    figures.update({
        "r_series_ohm": model.series_resistance(device["r_on_ohm_um"], point.width_um, layout),
        "power_mw":     clock["power_mw"],
        "edge_ps":      clock["edge_ps"],
    })
    return figures, clock


def ramp_of(model_edge_ps, edge_gap):
    """Ramp of the model's gate drive for a modelled 10% to 90% edge,
    carried to the extracted core."""
    return model_edge_ps * edge_gap / RAMP_SHARE


def chain_constants(kit_name, corner, point, calibrated=None, devices=None):
    """Chain calibration of one corner per width, from the chain table
    made at the point's sizes."""
    cal = calibrated or chain.calibration(kit_name, corner)
    device = (devices or cached_device)(kit_name, corner)
    widths = stage_widths(point)
    c_in_ff_um = cal["c_in_ff"] / point.unit_wn_um
    load = 4 * device["c_g_ff_um"] * point.width_um
    last_effort = load / (c_in_ff_um * widths[-1])
    return {
        "c_in_ff_um":    c_in_ff_um,
        "c_dn_ff_um":    cal["c_dn_ff_um"],
        "c_dp_ff_um":    cal["c_dp_ff_um"],
        "c_div_ff":      cal["c_div_ff"],
        "e_short_fj_um": cal["e_short_fj_um"],
        "r_fb_ohm_um":   cal["r_fb_ohm"] / point.feedback_um,
        "edge_ratio":    max(cal["edge_rise_ps"], cal["edge_fall_ps"])
                         / (device["tau_ps"] * (last_effort + device["p"])),
    }


def derive_gaps(measured, modelled, r_series=None):
    """Gap of every modelled figure at one corner: the extracted figure
    less the model's in dB, and their ratio elsewhere. The series
    resistance is measured on the extracted phase bench alone, because
    the schematic has no wiring, so a schematic round keeps its gap."""
    gaps = {
        "il_tx_ant_db": measured["il_tx_ant_db"] - modelled["il_tx_ant_db"],
        "iso_tx_rx_db": measured["iso_tx_rx_db"] - modelled["iso_tx_rx_db"],
        "il_ant_rx_db": measured["il_ant_rx_db"] - modelled["il_ant_rx_db"],
        "power":        measured["power_mw"] / modelled["power_mw"],
        "edge":         measured["edge_max_ps"] / modelled["edge_ps"],
    }
    gaps["r_series"] = r_series if r_series is not None else \
        modelled["r_series_ohm"] / r_of(measured["gain_least"])
    return gaps


# Sense of each gap: +1 where a greater gap predicts a worse figure
GAP_SENSE = {"il_tx_ant_db": 1, "il_ant_rx_db": 1, "iso_tx_rx_db": -1, "power": 1, "edge": 1,
             "r_series": -1}


def worse_gaps(first, second):
    """The less favourable of two measurements of every gap."""
    return {key: max(first[key], second[key]) if sense > 0 else min(first[key], second[key])
            for key, sense in GAP_SENSE.items()}


def check_numbers(table, keys, label):
    values = {}
    for key in keys:
        value = table.get(key) if isinstance(table, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise SizeError(f"{label}: {key} = {value!r} is not a finite number")
        values[key] = float(value)
    return values


def load_calibration(kit_name, path=None, rounds=True):
    """The calibration of a kit's search: the chain constants, and the
    model, schematic and extracted figures at the signed-off point of
    every corner, with the rounds of recalibration after it. The gaps
    come from the last round that measured them."""
    if kit_name not in CALIBRATION and path is None:
        raise SizeError(f"no search calibration for kit '{kit_name}', known: "
                        f"{', '.join(sorted(CALIBRATION))}")
    path = pathlib.Path(path or CALIBRATION[kit_name])
    data = sim.read_toml(path, SizeError,
                         f"no search calibration, run python3 -m megquad size calibrate --kit {kit_name}")
    if data.get("kit") != kit_name:
        raise SizeError(f"{path}: kit {data.get('kit')!r}, not {kit_name}")
    corners = [corner["name"] for corner in sim.corners(kit_name)]
    try:
        point = Point.from_table(data["point"])
    except (KeyError, TypeError) as error:
        raise SizeError(f"{path}: no signed-off point ({error})") from None

    cal = {"path": path, "point": point, "chain": {}, "extracted": {}, "schematic": {},
           "model": {}, "gaps": {}, "shifts": {}, "rounds": [], "misses": [],
           "source": data.get("source", {})}
    for corner in corners:
        label = f"{path.name}: {corner}"
        cal["chain"][corner] = check_numbers(data.get("chain", {}).get(corner), CHAIN_KEYS,
                                             f"{label} chain")
        for part, keys in (("extracted", EXTRACTED_KEYS), ("schematic", FIGURE_KEYS),
                           ("model", MODEL_KEYS)):
            cal[part][corner] = check_numbers(data.get(part, {}).get(corner), keys,
                                              f"{label} {part}")
        cal["gaps"][corner] = derive_gaps(cal["extracted"][corner], cal["model"][corner])
        cal["shifts"][corner] = {key: cal["extracted"][corner][key] - cal["schematic"][corner][key]
                                 for key in FIGURE_KEYS}

    for number, entry in enumerate(data.get("miss", []), start=1):
        label = f"{path.name}: miss {number}"
        try:
            miss_point = Point.from_table(entry["point"])
        except (KeyError, TypeError) as error:
            raise SizeError(f"{label}: no point ({error})") from None
        found = {"point": miss_point, "extracted": {}, "model": {},
                 "source": entry.get("source", {})}
        for corner in corners:
            found["extracted"][corner] = check_numbers(entry.get("extracted", {}).get(corner),
                                                       EXTRACTED_KEYS, f"{label} {corner} extracted")
            found["model"][corner] = check_numbers(entry.get("model", {}).get(corner),
                                                   MODEL_KEYS, f"{label} {corner} model")
            cal["gaps"][corner] = worse_gaps(cal["gaps"][corner], derive_gaps(
                found["extracted"][corner], found["model"][corner]))
        cal["misses"].append(found)

    for number, entry in enumerate(data.get("round", []) if rounds else [], start=1):
        label = f"{path.name}: round {number}"
        try:
            round_point = Point.from_table(entry["point"])
        except (KeyError, TypeError) as error:
            raise SizeError(f"{label}: no point ({error})") from None
        found = {"point": round_point, "schematic": {}, "model": {}}
        for corner in corners:
            found["schematic"][corner] = check_numbers(entry.get("schematic", {}).get(corner),
                                                       FIGURE_KEYS, f"{label} {corner} schematic")
            found["model"][corner] = check_numbers(entry.get("model", {}).get(corner),
                                                   MODEL_KEYS, f"{label} {corner} model")
            predicted = {key: found["schematic"][corner][key] + cal["shifts"][corner][key]
                         for key in FIGURE_KEYS}
            cal["gaps"][corner] = derive_gaps(predicted, found["model"][corner],
                                              cal["gaps"][corner]["r_series"])
        cal["rounds"].append(found)
    return cal


# ----------------------------------------------------------------
# Predicted rows
# ----------------------------------------------------------------

def predict(kit_name, point, cal, exact=True, table=None, devices=None):
    """Every modelled figure of a point at every corner carried to the
    extracted core by its gap, with the design rules' figures."""
    predicted = {}
    for corner in cal["chain"]:
        figures, clock = model_figures(kit_name, corner, point, cal, exact, table, devices)
        gaps = cal["gaps"][corner]
        predicted[corner] = {
            "il_tx_ant_db": figures["il_tx_ant_db"] + gaps["il_tx_ant_db"],
            "iso_tx_rx_db": figures["iso_tx_rx_db"] + gaps["iso_tx_rx_db"],
            "il_ant_rx_db": figures["il_ant_rx_db"] + gaps["il_ant_rx_db"],
            "gain_least":   gain_of(figures["r_series_ohm"] / gaps["r_series"]),
            "power_mw":     figures["power_mw"] * gaps["power"],
            "edge_ps":      figures["edge_ps"] * gaps["edge"],
            "clock":        clock,
        }
    return predicted


def gate_ratio(kit_name, corner, point, edge_ps, devices=None):
    gate = model.finger_gate(kit_name, corner, point.fingers, point.finger_um,
                             devices or cached_device)
    return gate["tau_far_ps"] / edge_ps


# Resolution of each bench on the extracted core, which the search keeps
# in hand beside the gaps: the settling tolerances of the counts and
# the spread of the phase bench's slot gains at T_m/150 (gyrator_core
# on SKY130: block report, section 3.1)
RESOLUTION = {"il_tx_ant": 0.001, "il_ant_rx": 0.001, "isolation": 0.005, "power": 0.005,
              "phase": 0.005}


def margins(kit_name, point, predicted, rows, cal, area_um2, devices=None, gate=True):
    """Each row's least margin over the corners as (margin, corner),
    in the row's unit, negative past its limit less the bench's
    resolution."""
    found = {}

    def keep(name, value, corner):
        value -= RESOLUTION.get(name, 0.0)
        if name not in found or value < found[name][0]:
            found[name] = (value, corner)

    limit_effort = effort_limit(kit_name, cal, devices)
    slow = chain.SLOW_CORNER
    for corner, values in predicted.items():
        keep("il_tx_ant", rows["il_tx_ant"].margin(values["il_tx_ant_db"]), corner)
        keep("il_ant_rx", rows["il_ant_rx"].margin(values["il_ant_rx_db"]), corner)
        keep("isolation", rows["isolation"].margin(values["iso_tx_rx_db"]), corner)
        keep("power", rows["power"].margin(values["power_mw"]), corner)
        keep("phase", min(rows[name].margin(values["gain_least"]) for name in PHASE_ROWS), corner)
        if gate:
            keep("gate_rc", model.GATE_RC_SHARE
                 - gate_ratio(kit_name, corner, point, values["edge_ps"], devices), corner)
    clock = predicted[slow]["clock"]
    keep("edge", chain.edge_limit_ps(kit_name) - predicted[slow]["edge_ps"], slow)
    keep("effort", limit_effort - max(clock["inner_effort"], clock["nor_effort"]), slow)
    keep("feedback", clock["r_fb_ohm"] * FEEDBACK_LOAD / (1 - FEEDBACK_LOAD)
         - clock["drive_ohm"], slow)
    keep("area", rows["area"].margin(area_um2), "all")
    return found


def drawable(kit_name, point):
    """Whether the layout generator draws the point's clock generator."""
    from megquad.layout.geometry import ClockGeometry
    with kits.design_point(kit_name, point.table()):
        try:
            ClockGeometry(kit_name)
        except ValueError:
            return False
    return True


# Size of each margin that the search compares across rows
SCALES = {"il_tx_ant": 1.0, "il_ant_rx": 1.0, "isolation": 1.0, "power": 1.0, "phase": 0.1,
          "gate_rc": 0.05, "edge": 100.0, "effort": 1.0, "feedback": 1e3, "area": 1e3,
          "layout": 1.0}


def unmet(found):
    return sorted(name for name, (value, _) in found.items() if value < 0)


# ----------------------------------------------------------------
# Area
# ----------------------------------------------------------------

def area_terms(kit_name, point):
    """The area model's sizes of a point, unrounded: switch width of the
    16 switches, inverter width of the four buffers and resistor squares."""
    widths = stage_widths(point)
    ratio = point.unit_wp_um / point.unit_wn_um
    resistor = kits.CLOCK_BASE[kit_name]["feedback"]["width_um"]
    return {
        "switch_um":   16 * point.width_um,
        "inverter_um": len(kits.PHASES) * (1 + ratio) * sum(widths),
        "squares":     len(kits.PHASES) * (point.stages // 2) * point.feedback_um / resistor,
    }


def area_model(kit_name, table=None):
    """The fitted area model as a function of a point."""
    from megquad import area
    try:
        coefficients = (table or area.load_table(kit_name))["coefficients"]
        missing = [term for term in area.TERMS if term not in coefficients]
    except (area.AreaError, KeyError, TypeError) as error:
        raise SizeError(f"area model: {error}") from None
    if missing:
        raise SizeError(f"area model: no {', '.join(missing)}")

    def modelled(point):
        return area.model_area(coefficients, area_terms(kit_name, point))
    return modelled


# ----------------------------------------------------------------
# Search
# ----------------------------------------------------------------

@dataclasses.dataclass
class Candidate:
    point:    Point
    area_um2: float
    margins:  dict

    @property
    def met(self):
        return not unmet(self.margins)

    def shortfall(self):
        """Sum of the scaled misses, zero when every row is met."""
        return sum(-value / SCALES[name] for name, (value, _) in self.margins.items()
                   if value < 0)


def least(candidates):
    """The candidate of least area among those that meet every row, or
    None when none does."""
    best = None
    for candidate in candidates:
        if candidate.met and (best is None or candidate.area_um2 < best.area_um2):
            best = candidate
    return best


def closest(candidates):
    """The candidate that misses by least, for a specification that no
    point meets."""
    best = None
    for candidate in candidates:
        if best is None or (candidate.shortfall(), candidate.area_um2) < \
                (best.shortfall(), best.area_um2):
            best = candidate
    return best


class Problem:
    """The continuous search of one finger and stage count."""

    def __init__(self, kit_name, fingers, stages, cal, rows, table, area, devices=None):
        self.kit_name, self.fingers, self.stages = kit_name, fingers, stages
        self.cal, self.rows, self.table, self.area, self.devices = cal, rows, table, area, devices
        ranges = search_ranges(kit_name)
        low_width, high_width = ranges["width_um"]
        self.bounds = [
            (max(ranges["finger_um"][0], low_width / fingers),
             min(ranges["finger_um"][1], high_width / fingers)),
            ranges["taper"], ranges["unit_wn_um"], ranges["feedback_um"],
        ]
        self.ratio = unit_ratio(kit_name)

    @property
    def feasible_box(self):
        return all(low < high for low, high in self.bounds)

    def point(self, values):
        finger_um, taper, unit, feedback = (float(value) for value in values)
        return Point(self.fingers, finger_um, self.stages, taper, unit, self.ratio * unit,
                     feedback)

    def unscaled(self, scaled):
        return [low + value * (high - low) for value, (low, high) in zip(scaled, self.bounds)]

    def evaluate(self, point, exact=False):
        predicted = predict(self.kit_name, point, self.cal, exact, self.table, self.devices)
        area_um2 = self.area(point)
        found = margins(self.kit_name, point, predicted, self.rows, self.cal, area_um2,
                        self.devices)
        if exact:
            found["layout"] = (1.0 if drawable(self.kit_name, point) else -1.0, "all")
        return Candidate(point, area_um2, found)

    def solve(self, starts=None, seed=SEED):
        """Local solves from seeded starts; the least-area point that
        meets every row of the tabled model, or the closest miss."""
        if not self.feasible_box:
            return None
        starts = STARTS if starts is None else starts
        generator = numpy.random.default_rng(seed)
        cache = {}

        def margins_of(scaled):
            key = tuple(numpy.round(scaled, 12))
            if key not in cache:
                candidate = self.evaluate(self.point(self.unscaled(scaled)))
                cache[key] = numpy.array([value / SCALES[name] - ROUNDING for name, (value, _)
                                          in sorted(candidate.margins.items())])
            return cache[key]

        def objective(scaled):
            return self.area(self.point(self.unscaled(scaled))) / 1e3

        found = []
        starts = numpy.vstack([numpy.full(len(VARIABLES), 0.5),
                               generator.uniform(0.05, 0.95, size=(starts, len(VARIABLES)))])
        for start in starts:
            result = scipy.optimize.minimize(
                objective, start, method="SLSQP", bounds=[(0.0, 1.0)] * len(VARIABLES),
                constraints=[{"type": "ineq", "fun": margins_of}],
                options={"maxiter": 300, "ftol": 1e-7})
            found.append(self.evaluate(self.point(self.unscaled(numpy.clip(result.x, 0, 1)))))
        return least(found) or closest(found)

    def on_grid(self, values):
        return Point(self.fingers, values["finger_um"], self.stages, values["taper"],
                     values["unit_wn_um"], round(self.ratio * values["unit_wn_um"], 6),
                     values["feedback_um"])

    def finish(self, candidate, steps=400):
        """The point on the layout grid, checked with the exact model.

        Each size is taken to the grid step below and above it, and the
        least-area combination that meets every row of the tabled model
        is kept. The fingers then widen by one grid step at a time until
        the exact model meets every row, or the exact check is returned
        as it is."""
        point = candidate.point
        options = []
        for name in VARIABLES:
            step = GRID[name]
            value = getattr(point, name)
            low = round(math.floor(value / step + 1e-9) * step, 6)
            options.append((name, sorted({low, round(low + step, 6)})))
        trials = []
        for combination in itertools.product(*[values for _, values in options]):
            values = dict(zip(VARIABLES, combination))
            if all(low - 1e-9 <= value <= high + 1e-9
                   for value, (low, high) in zip(combination, self.bounds)):
                trials.append(self.evaluate(self.on_grid(values)))
        chosen = least(trials) or closest(trials) or candidate
        values = {name: getattr(chosen.point, name) for name in VARIABLES}

        checked = None
        for _ in range(steps):
            checked = self.evaluate(self.on_grid(values), exact=True)
            if checked.met or not chosen.met:
                return checked
            misses = unmet(checked.margins)
            if any(name not in ("il_tx_ant", "il_ant_rx", "isolation", "phase")
                   for name in misses):
                return checked
            values["finger_um"] = round(values["finger_um"] + GRID["finger_um"], 6)
        return checked


def search(kit_name, cal, rows=None, table=None, area=None, jobs=2, devices=None,
           log=None):
    """The least-area point over every finger and stage count. Returns
    (chosen, every finished candidate); chosen misses rows only when
    no candidate meets them all."""
    ranges = search_ranges(kit_name)
    rows = rows or spec_rows(kit_name)
    area = area or area_model(kit_name)
    if table is None:
        table = CarrierTable(kit_name, list(cal["chain"]), jobs)
    finished = []
    for stages in ranges["stages"]:
        for fingers in ranges["fingers"]:
            problem = Problem(kit_name, fingers, stages, cal, rows, table, area, devices)
            candidate = problem.solve()
            if candidate is None:
                continue
            done = problem.finish(candidate)
            finished.append(done)
            if log:
                state = "meets" if done.met else "misses " + ", ".join(unmet(done.margins))
                log(f"  {stages} stages, {fingers:2d} fingers: {done.point.name:<40} "
                    f"{done.area_um2:9.1f} um2, {state}")
    if not finished:
        raise SizeError(f"{kit_name}: no finger count fits the width range")
    return least(finished) or closest(finished), finished


# ----------------------------------------------------------------
# Confirmation on the schematic
# ----------------------------------------------------------------

CONFIRM_BENCHES = ("clock", "sparam_tx", "sparam_ant")

# Figures of the benches as their runs name them
RUN_FIGURES = {
    "il_tx_ant_db": "sparam_tx.il_tx_ant_db",
    "iso_tx_rx_db": "sparam_tx.iso_tx_rx_db",
    "il_ant_rx_db": "sparam_ant.il_ant_rx_db",
    **{name: f"clock.{name}" for name in CLOCK_FIGURES},
}

# Row of each figure that the schematic judges
JUDGED = {
    "il_tx_ant": "il_tx_ant_db", "il_ant_rx": "il_ant_rx_db", "isolation": "iso_tx_rx_db",
    "power": "power_mw", "duty_ip": "duty_ip_pct", "duty_qp": "duty_qp_pct",
    "duty_in": "duty_in_pct", "duty_qn": "duty_qn_pct",
}


def run_figures(figures, label="runs"):
    """The figures of the search from confirm.simulate's, by corner."""
    found = {}
    for corner, values in figures.items():
        found[corner] = {}
        for key, name in RUN_FIGURES.items():
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise SizeError(f"{label}: {corner} has no figure {name}")
            found[corner][key] = float(value)
    return found


def judge(kit_name, point, figures, cal=None, rows=None, area=None, devices=None):
    """Rows of a point from its schematic runs, each carried to the
    extracted core by the shift measured at the signed-off point, with
    the phase rows from the model's series resistance, the area from
    the area model and the last-stage edge rule at the slow corner.
    figures is {corner: {bench.figure: value}} as confirm.simulate
    returns it."""
    cal = cal or load_calibration(kit_name)
    rows = dict(rows or spec_rows(kit_name))
    if isinstance(point, dict):
        point = Point.from_table(point)
    measured = run_figures(figures)
    missing = sorted(set(cal["shifts"]) - set(measured))
    if missing:
        raise SizeError(f"{point.name}: no runs at {', '.join(missing)}")

    found = {}

    def keep(name, value, corner):
        row = rows[name]
        margin = row.margin(value)
        if name not in found or margin < found[name]["margin"]:
            found[name] = {"worst": value, "corner": corner, "limit": row.limits,
                           "margin": margin, "met": margin >= 0}

    for corner in cal["shifts"]:
        shift = cal["shifts"][corner]
        for name, key in JUDGED.items():
            keep(name, measured[corner][key] + shift[key], corner)
        device = (devices or cached_device)(kit_name, corner)
        layout = model.layout_term(kit_name, point.fingers, point.finger_um)["switch_ohm_um"]
        r_model = model.series_resistance(device["r_on_ohm_um"], point.width_um, layout)
        gain = gain_of(r_model / cal["gaps"][corner]["r_series"])
        for name in PHASE_ROWS:
            keep(name, gain, corner)
    keep("area", (area or area_model(kit_name))(point), "all")

    # The edge rule of the last stage at the slow corner, from the
    # measured edges
    slow = chain.SLOW_CORNER
    rows["edge"] = mc.Row("edge", "clock", "edge_max_ps", "ps", 0, None,
                          chain.edge_limit_ps(kit_name))
    keep("edge", measured[slow]["edge_max_ps"] + cal["shifts"][slow]["edge_max_ps"], slow)
    return {"met": all(entry["met"] for entry in found.values()), "rows": found}


# ----------------------------------------------------------------
# Calibration from the signed-off core
# ----------------------------------------------------------------

def extracted_figures(kit_name, run, corners):
    """Figures of the signed-off core from the run folders of a signoff
    run (spec/BENCH/CORNER)."""
    from megquad import clock
    run = pathlib.Path(run)
    found = {}
    for corner in corners:
        folders = {bench: run / "spec" / bench / corner
                   for bench in ("clock", "sparam_tx", "sparam_ant", "phase")}
        for bench, folder in folders.items():
            if not folder.is_dir():
                raise SizeError(f"no run folder {folder}")
        try:
            values = {f"clock.{key}": value
                      for key, value in clock.measure(folders["clock"], kit_name).items()}
            for bench in ("sparam_tx", "sparam_ant"):
                values.update({f"{bench}.{key}": value for key, value in sparam.measure(
                    bench.split("_")[1], folders[bench], kit_name).items()})
            log = folders["phase"] / "run.log"
            gains = [model.bench_figure(log, f"{kind}_s{slot}")
                     for kind in ("fwd_gain", "rev_inv") for slot in range(4)]
        except (sparam.MeasureError, model.ModelError) as error:
            raise SizeError(f"{run}: {corner}: {error}") from None
        found[corner] = run_figures({corner: values}, str(run))[corner]
        found[corner]["gain_least"] = min(gains)
    return found


def model_at_edges(kit_name, point, constants, extracted):
    """Model figures of an extracted point at every corner, with the
    extracted last-stage edge as the model's gate ramp."""
    cal = {"chain": constants, "gaps": {}}
    modelled = {}
    for corner, figures in extracted.items():
        clock = chain_model(kit_name, corner, point, cal)
        cal["gaps"][corner] = {"edge": figures["edge_max_ps"] / clock["edge_ps"]}
        modelled[corner], _ = model_figures(kit_name, corner, point, cal)
    return modelled


def head_commit():
    import subprocess
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                            cwd=REPO, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizeError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def calibrate(kit_name, run, jobs=2, out=BUILD, log=print):
    """Calibration of the search at the kit's committed point: chain
    constants from the chain table, the extracted figures of a signoff
    run of that point, its schematic runs, and the model's figures."""
    from megquad import confirm
    point = kit_point(kit_name)
    corners = [corner["name"] for corner in sim.corners(kit_name)]
    cal = {"point": point, "chain": {}}
    for corner in corners:
        try:
            cal["chain"][corner] = chain_constants(kit_name, corner, point)
        except chain.ChainError as error:
            raise SizeError(str(error)) from None
    extracted = extracted_figures(kit_name, run, corners)
    log(f"size: schematic runs of {point.name} at {', '.join(corners)}")
    schematic = run_figures(confirm.simulate(kit_name, point.table(),
                                             pathlib.Path(out) / kit_name / "calibration",
                                             corners, CONFIRM_BENCHES, jobs))
    return {"point": point, "chain": cal["chain"], "extracted": extracted,
            "schematic": schematic,
            "model": model_at_edges(kit_name, point, cal["chain"], extracted), "rounds": [],
            "source": {"run": str(run), "tree": head_commit()}}


def record_miss(kit_name, run, path=None):
    """The calibration with the extracted figures of the committed point
    added as a miss: a searched point that missed a row after its
    redraw. Every gap of the search is then the less favourable of the
    signed-off point's and each miss's."""
    path = pathlib.Path(path or CALIBRATION[kit_name])
    cal = load_calibration(kit_name, path, rounds=False)
    data = raw_calibration(cal)
    point = kit_point(kit_name)
    corners = list(cal["chain"])
    extracted = extracted_figures(kit_name, run, corners)
    miss = {"point": point, "extracted": extracted,
            "model": model_at_edges(kit_name, point, cal["chain"], extracted),
            "source": {"run": str(run), "tree": head_commit()}}
    data["misses"] = [dict(entry) for entry in cal["misses"]] + [miss]
    data["rounds"] = []
    return data


# ----------------------------------------------------------------
# Files
# ----------------------------------------------------------------

def toml_number(value):
    if isinstance(value, int) and not isinstance(value, bool):
        return f"{value}"
    text = f"{float(value):.9g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def point_lines(point, prefix):
    lines = []
    for group, values in point.table().items():
        lines.append(f"[{prefix}.{group}]" if prefix else f"[{group}]")
        lines += [f"{key:<16} = {toml_number(value)}" for key, value in values.items()]
        lines.append("")
    return lines


def figure_lines(section, values, keys):
    lines = [f"[{section}]"]
    lines += [f"{key:<16} = {toml_number(values[key])}" for key in keys]
    return lines + [""]


def calibration_text(kit_name, data):
    lines = [
        f"# Generated by `python3 -m megquad size --kit {kit_name}` (megquad/size.py)",
        "# from its calibration at the signed-off point and its rounds. Do not edit",
        "# by hand, run the generator again.",
        "#",
        "# Chain constants per um (fF/um, ohm/um of resistor length, fJ/um),",
        "# figures of the signed-off point on the extracted core, on the schematic",
        "# and in the model at each corner, in dB, %, mW and ps. Each miss holds",
        "# the extracted and model figures of a searched point that missed a row",
        "# after its redraw; each round the schematic and model figures of a",
        "# chosen point that missed a row on the schematic.",
        "",
        f'kit = "{kit_name}"',
        "",
        "[source]",
        *[f'{key:<16} = "{value}"' for key, value in data["source"].items()],
        "",
    ]
    lines += point_lines(data["point"], "point")
    for corner in data["chain"]:
        lines += figure_lines(f"chain.{corner}", data["chain"][corner], CHAIN_KEYS)
    for part, keys in (("extracted", EXTRACTED_KEYS), ("schematic", FIGURE_KEYS),
                       ("model", MODEL_KEYS)):
        for corner in data[part]:
            lines += figure_lines(f"{part}.{corner}", data[part][corner], keys)
    for entry in data.get("misses", []):
        lines += ["[[miss]]", ""]
        lines += ["[miss.source]"]
        lines += [f'{key:<16} = "{value}"' for key, value in entry["source"].items()]
        lines.append("")
        lines += point_lines(entry["point"], "miss.point")
        for corner in entry["extracted"]:
            lines += figure_lines(f"miss.extracted.{corner}", entry["extracted"][corner],
                                  EXTRACTED_KEYS)
            lines += figure_lines(f"miss.model.{corner}", entry["model"][corner], MODEL_KEYS)
    for entry in data["rounds"]:
        lines += ["[[round]]", ""]
        lines += point_lines(entry["point"], "round.point")
        for corner in entry["schematic"]:
            lines += figure_lines(f"round.schematic.{corner}", entry["schematic"][corner],
                                  FIGURE_KEYS)
            lines += figure_lines(f"round.model.{corner}", entry["model"][corner], MODEL_KEYS)
    return "\n".join(lines)


def write_calibration(kit_name, data, path=None):
    path = pathlib.Path(path or CALIBRATION[kit_name])
    path.write_text(calibration_text(kit_name, data))
    return path


def point_file_text(kit_name, chosen, verdict, rounds, transients):
    header = [
        f"Generated by `python3 -m megquad size --kit {kit_name}` (megquad/size.py).",
        "Do not edit by hand, run the generator again. The netlist and layout",
        "generators read [switch] and [clock]; `make` checks that the model part",
        "of the search gives them again.",
    ]
    text = kits.point_text(chosen.point.table(), header)
    lines = ["", "[model]", f"{'area_um2':<16} = {chosen.area_um2:.6g}"]
    for name, (value, corner) in sorted(chosen.margins.items()):
        lines.append(f"{name + '_margin':<24} = {value:.6g}  # {corner}")
    lines += ["", "[confirmation]", f"{'rounds':<16} = {rounds}",
              f"{'transients':<16} = {transients}",
              f"{'met':<16} = {'true' if verdict['met'] else 'false'}"]
    for name, entry in sorted(verdict["rows"].items()):
        lines.append(f"{name + '_margin':<24} = {entry['margin']:.6g}  # {entry['corner']}")
    return text + "\n".join(lines) + "\n"


# ----------------------------------------------------------------
# Search with confirmation
# ----------------------------------------------------------------

def as_round(kit_name, point, schematic, cal):
    modelled = {corner: model_figures(kit_name, corner, point, cal)[0] for corner in schematic}
    return {"point": point, "schematic": schematic, "model": modelled}


def with_rounds(kit_name, data, rounds):
    """A calibration read back with the given rounds, as the search and
    its check read it."""
    text = calibration_text(kit_name, dict(data, rounds=rounds))
    folder = BUILD / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "calibration.toml"
    path.write_text(text)
    return load_calibration(kit_name, path)


def raw_calibration(cal):
    return {key: cal[key] for key in ("point", "chain", "extracted", "schematic", "model",
                                      "source", "misses")}


def run(kit_name, jobs=2, out=BUILD, log=print):
    """Search, confirm on the schematic and recalibrate, at most ROUNDS
    times. Writes the calibration and the point."""
    from megquad import confirm
    base = load_calibration(kit_name, rounds=False)
    data = raw_calibration(base)
    corners = list(base["chain"])
    rows = spec_rows(kit_name)
    area = area_model(kit_name)
    table = CarrierTable(kit_name, corners, jobs)
    rounds, cal, transients = [], base, 0
    for number in range(1, ROUNDS + 1):
        log(f"size: round {number}, search")
        chosen, _ = search(kit_name, cal, rows, table, area, jobs, log=log)
        log(f"size: round {number}, {chosen.point.name}, {chosen.area_um2:.1f} um2, "
            f"schematic runs")
        folder = pathlib.Path(out) / kit_name / f"round{number}"
        figures = confirm.simulate(kit_name, chosen.point.table(), folder, corners,
                                   CONFIRM_BENCHES, jobs)
        transients += confirm.transients(CONFIRM_BENCHES, corners)
        verdict = judge(kit_name, chosen.point, figures, cal, rows, area)
        for name, entry in sorted(verdict["rows"].items()):
            log(f"  {name:<14} {entry['worst']:10.4g} at {entry['corner']:<8} "
                f"margin {entry['margin']:+.4g}")
        if verdict["met"]:
            break
        rounds.append(as_round(kit_name, chosen.point, run_figures(figures), cal))
        cal = with_rounds(kit_name, data, rounds)
    write_calibration(kit_name, dict(data, rounds=rounds))
    path = kits.POINTS[kit_name]
    path.write_text(point_file_text(kit_name, chosen, verdict, number, transients))
    return chosen, verdict, number, transients


def check(kit_name, jobs=2, log=print):
    """The model part of the search on the committed calibration, and
    whether it gives the committed point again."""
    cal = load_calibration(kit_name)
    chosen, _ = search(kit_name, cal, jobs=jobs)
    committed = kit_point(kit_name)
    same = chosen.point == committed
    log(f"size: model part gives {chosen.point.name}, {chosen.area_um2:.1f} um2; "
        f"committed {committed.name}: {'the same' if same else 'DIFFERENT'}")
    return same, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="megquad size")
    add_arguments(parser)
    return command(parser.parse_args(argv))


def add_arguments(parser):
    parser.add_argument("--kit", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--check", action="store_true",
                        help="run the model part alone and compare with the committed point")
    parser.add_argument("--calibrate", metavar="RUN", default=None,
                        help="calibrate at the committed point from a signoff run folder")
    parser.add_argument("--miss", metavar="RUN", default=None,
                        help="add the committed point's extracted run as a miss")
    parser.add_argument("--out", default=str(BUILD))


def command(args):
    kit_name = {"sky130": "sky130", "sg13g2": "ihp-sg13g2"}.get(args.kit, args.kit)
    try:
        if args.jobs < 1:
            raise SizeError("--jobs must be at least 1")
        if args.calibrate:
            data = calibrate(kit_name, args.calibrate, args.jobs, args.out)
            print(write_calibration(kit_name, data))
            return 0
        if args.miss:
            print(write_calibration(kit_name, record_miss(kit_name, args.miss)))
            return 0
        if args.check:
            same, _ = check(kit_name, args.jobs)
            return 0 if same else 1
        chosen, verdict, rounds, transients = run(kit_name, args.jobs, args.out)
        print(f"size: {chosen.point.name}, {chosen.area_um2:.1f} um2 after {rounds} rounds "
              f"and {transients} transients, {'met' if verdict['met'] else 'NOT met'}")
        return 0 if verdict["met"] else 2
    except (SizeError, kits.PointError, sim.SimError, chain.ChainError, model.ModelError,
            KeyError) as error:
        print(f"size: {error.args[0] if error.args else error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
