# ----------------------------------------------------------------
# kits.py: kit table and the quad phase map
# ----------------------------------------------------------------
import contextlib
import math
import os
import pathlib
import tomllib

REPO = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------
# Kit table
# ----------------------------------------------------------------

KITS = {
    "sky130": {
        "pdk":          "sky130A",
        "switch":       "sky130_fd_pr__nfet_01v8",
        "length_um":    0.15,
        "vdd":          1.80,
        "f_in":         1.0e9,
        "f_m":          0.5e9,
        "f_c":          1.5e9,
        "models":       "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        # the combined library holds the resistors too
        "resistor_models": "",
        "resistor_section": "",
        "magicrc":      "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc",
        # device cards
        "pfet":             "sky130_fd_pr__pfet_01v8",
        "fingers_key":      "nf",
        "size_suffix":      "",
        "lib_section":      "{process}",
        "osdi":             [],
        "inverter":         {"wn_um": 1.0, "wp_um": 2.0},
        # the feedback resistor's width is part of its device name
        "resistor_width":   False,
        # one ndc,nsc contact in the extraction rules of sky130A.tech (185000 milliohm)
        "diff_contact_ohm": 185.0,
        # bench frequencies and counts, named in the kit's configuration
        "bench_include":    "benches/kit_sky130.inc",
    },
    "ihp-sg13g2": {
        "pdk":          "ihp-sg13g2",
        "switch":       "sg13_lv_nmos",
        "length_um":    0.13,
        "vdd":          1.20,
        "f_in":         4.0e9,
        "f_m":          2.0e9,
        "f_c":          6.0e9,
        "models":       "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        "resistor_models": "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib",
        "resistor_section": "res_{res}",
        "magicrc":      "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
        # device cards
        "pfet":             "sg13_lv_pmos",
        "fingers_key":      "ng",
        "size_suffix":      "u",
        "lib_section":      "mos_{process}",
        # the poly resistors are r3_cmc models
        "osdi":             ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                             "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"],
        "inverter":         {"wn_um": 1.0, "wp_um": 2.0},
        "resistor_width":   True,
        # one alldiffcont contact in the extraction rules of ihp-sg13g2-extract.tech (17000 milliohm)
        "diff_contact_ohm": 17.0,
        "bench_include":    "benches/kit_sg13g2.inc",
    },
}

# ----------------------------------------------------------------
# Design points
# ----------------------------------------------------------------

# A searched kit reads its switch and clock sizes from the point that
# `megquad size` wrote. The other kits keep their tables below.
POINTS = {
    "sky130": REPO / "sizing" / "point_sky130.toml",
}

POINT_KEYS = {
    "switch": {"fingers": int, "finger_um": float},
    "clock":  {"stages": int, "taper": float, "unit_wn_um": float, "unit_wp_um": float,
               "feedback_um": float},
}


class PointError(Exception):
    """A design point file that is missing, garbled or out of range."""


def read_point(path):
    """Switch and clock sizes of a design point file, checked."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise PointError(f"no design point at {path}, run python3 -m megquad size") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PointError(f"{path}: not a design point ({error})") from None
    point = {}
    for group, keys in POINT_KEYS.items():
        table = data.get(group)
        if not isinstance(table, dict):
            raise PointError(f"{path}: no [{group}] table")
        point[group] = {}
        for key, kind in keys.items():
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or (kind is int and not isinstance(value, int)) \
                    or not math.isfinite(value) or value <= 0:
                raise PointError(f"{path}: {group}.{key} = {value!r} is not a positive "
                                 f"{'whole number' if kind is int else 'number'}")
            point[group][key] = kind(value)
    if point["clock"]["stages"] % 2:
        raise PointError(f"{path}: a buffer needs an even stage count, not "
                         f"{point['clock']['stages']}")
    return point


def point_text(point, header):
    """A design point file: header lines as comments, then the sizes."""
    lines = [f"# {line}".rstrip() for line in header] + [""]
    for group, keys in POINT_KEYS.items():
        lines.append(f"[{group}]")
        for key, kind in keys.items():
            value = point[group][key]
            lines.append(f"{key:<14} = {int(value) if kind is int else float(value)!r}")
        lines.append("")
    return "\n".join(lines)


def point_tables(kit_name, point):
    """SWITCH and CLOCK entries of a kit at a design point."""
    if kit_name not in CLOCK_BASE:
        raise PointError(f"kit '{kit_name}' has no design point")
    clock = dict(CLOCK_BASE[kit_name])
    sizes = point["clock"]
    clock.update(stages=sizes["stages"], taper=sizes["taper"],
                 inverter={"wn_um": sizes["unit_wn_um"], "wp_um": sizes["unit_wp_um"]},
                 feedback=dict(clock["feedback"], length_um=sizes["feedback_um"]))
    return dict(point["switch"]), clock


@contextlib.contextmanager
def design_point(kit_name, point):
    """The kit's tables set to another point while the block is built."""
    saved = SWITCH[kit_name], CLOCK[kit_name]
    SWITCH[kit_name], CLOCK[kit_name] = point_tables(kit_name, point)
    try:
        yield
    finally:
        SWITCH[kit_name], CLOCK[kit_name] = saved


# ----------------------------------------------------------------
# Switch size
# ----------------------------------------------------------------

# Width of one switch is fingers times finger width. The SG13G2 width is
# the study's 45 um, drawn in fingers of 7.5 um where the study's
# schematic had 2.5 um, because the extracted quads lost less and ran
# 3.3 times faster so.
SWITCH = {
    "ihp-sg13g2": {"fingers": 6, "finger_um": 7.5},
}

# ----------------------------------------------------------------
# Clock generator
# ----------------------------------------------------------------

# Buffer stage k (from 1) is the unit inverter scaled by taper**(k-1),
# split into equal fingers of at most finger_max_um on the nfet. The
# pfet has as many fingers, each wider by the unit's ratio. Even stages
# carry the feedback resistor from output to input. A searched kit
# takes its stages, taper, unit inverter and resistor length from its
# design point.
CLOCK_BASE = {
    "sky130": {
        "finger_max_um":  5.0,
        "latch":          {"wn_um": 1.0, "wp_um": 2.0},
        "nor":            {"wn_um": 1.0, "wp_um": 4.0},
        "feedback":       {"device": "sky130_fd_pr__res_xhigh_po_0p35", "width_um": 0.35},
    },
}

CLOCK = {
    # The point that the SG13G2 schematic study chose, before the
    # least-area search. Its unit inverter and latch are wider than the
    # kit's unit, because a phase is only 125 ps wide.
    "ihp-sg13g2": {
        "stages":         4,
        "taper":          2.14,
        "finger_max_um":  5.0,
        "inverter":       {"wn_um": 5.0, "wp_um": 10.0},
        "latch":          {"wn_um": 8.0, "wp_um": 16.0},
        "nor":            {"wn_um": 2.0, "wp_um": 8.0},
        "feedback":       {"device": "rhigh", "width_um": 0.5, "length_um": 10.0},
    },
}

for _kit, _path in POINTS.items():
    SWITCH[_kit], CLOCK[_kit] = point_tables(_kit, read_point(_path))

# ----------------------------------------------------------------
# Divider connections
# ----------------------------------------------------------------

# Latch ports and the gate of each phase, read by both the divider
# template and its layout. The master is transparent while CKP is low
# and the slave while CKP is high. Each phase is NOR(A, B), with a latch
# output on A and the input clock on B, so ip = M and CKP.
LATCHES = {
    "master": {"D": "SB", "CK": "CKN", "CKB": "CKP", "Q": "M", "QB": "MB"},
    "slave":  {"D": "M", "CK": "CKP", "CKB": "CKN", "Q": "S", "QB": "SB"},
}

GATES = {
    "ip": {"A": "MB", "B": "CKN"},
    "qp": {"A": "SB", "B": "CKP"},
    "in": {"A": "M", "B": "CKN"},
    "qn": {"A": "S", "B": "CKP"},
}

# ----------------------------------------------------------------
# Phase map of the two quads
# ----------------------------------------------------------------

# Gate phase of each pair. A straight pair joins P+ to L+ and P- to L-,
# a crossed pair joins P+ to L- and P- to L+. The right quad runs one
# slot behind the left one.
PHASES = ("ip", "qp", "in", "qn")

PHASE_MAP = {
    "left":  {"straight": ("ip", "qp"), "crossed": ("in", "qn")},
    "right": {"straight": ("qp", "in"), "crossed": ("qn", "ip")},
}


def operating_point(name):
    """Table entry of a kit with T_m added, paths left unexpanded."""
    if name not in KITS:
        raise KeyError(f"unknown kit '{name}', known: {', '.join(sorted(KITS))}")
    entry = dict(KITS[name])
    entry["name"] = name
    entry["t_m"] = 1.0 / entry["f_m"]
    return entry


def kit(name):
    """Table entry of a kit, with $PDK_ROOT expanded in its paths."""
    entry = operating_point(name)
    root = os.environ.get("PDK_ROOT")

    def expand(path):
        if "$PDK_ROOT" in path:
            if not root:
                raise RuntimeError("PDK_ROOT is not set")
            path = path.replace("$PDK_ROOT", root)
        return path

    for key in ("models", "magicrc", "resistor_models"):
        entry[key] = expand(entry[key])
    entry["osdi"] = [expand(path) for path in entry["osdi"]]
    return entry


def switch_size(name, table=None):
    """Fingers, finger width and total width of one switch, from the
    kit's SWITCH entry or from table in its place."""
    if name not in SWITCH:
        raise KeyError(f"unknown kit '{name}', known: {', '.join(sorted(SWITCH))}")
    size = dict(table or SWITCH[name])
    size["width_um"] = size["fingers"] * size["finger_um"]
    return size


def quad_pairs(side):
    """The four pairs of one quad as (kind, phase), straight pairs first."""
    sides = PHASE_MAP[side]
    return [("straight", phase) for phase in sides["straight"]] + \
           [("crossed", phase) for phase in sides["crossed"]]


def clock_size(name, table=None):
    """Clock generator table of a kit, or table in its place, with the
    buffer stages worked out. A table may carry its own unit inverter."""
    if name not in CLOCK:
        raise KeyError(f"no clock generator for kit '{name}'")
    size = dict(table or CLOCK[name])
    unit = size.get("inverter", KITS[name]["inverter"])
    ratio = unit["wp_um"] / unit["wn_um"]
    stages = []
    for number in range(1, size["stages"] + 1):
        width = unit["wn_um"] * size["taper"] ** (number - 1)
        fingers = max(1, math.ceil(width / size["finger_max_um"] - 1e-9))
        finger_n = round(width / fingers, 2)
        finger_p = round(finger_n * ratio, 2)
        stages.append({
            "number":    number,
            "feedback":  number % 2 == 0,
            "fingers":   fingers,
            "finger_n":  finger_n,
            "finger_p":  finger_p,
            "wn_um":     round(fingers * finger_n, 2),
            "wp_um":     round(fingers * finger_p, 2),
        })
    size["buffer"] = stages
    return size
