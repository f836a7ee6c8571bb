# ----------------------------------------------------------------
# model.py: switch-loss and clock-chain models
# ----------------------------------------------------------------
"""Switch-loss model of the gyrator in its circulator bench, and the
logical-effort delay of the clock chain.

The switched network is solved at the carrier by conversion matrices:
every node voltage is a sum of sidebands f_c + k f_m, the lines, ports,
returns and capacitors act on each sideband alone, and each switch
couples the sidebands through the Fourier coefficients of its
conductance. With instant edges and no capacitance this is the
time-invariant gyrator with a series resistance 2 (r_on + r_layout)/W
in each differential path. The edges and the capacitance on the line
side add the image term, because the sideband k = -2 f_c/f_m lands on
-f_c, the conjugate of the carrier.
"""
import functools
import math

import numpy
import scipy.sparse
import scipy.sparse.linalg

from megquad import kits, sim, sparam

# ----------------------------------------------------------------
# Bench around the gyrator
# ----------------------------------------------------------------

Z0        = 50.0
SIDEBANDS = 40
SAMPLES   = 4096

# Edge of the ideal phase sources of the S-parameter benches, in T_m
BENCH_EDGE = 1.0 / 12

# Lines of the circulator as (port a, port b, delay in carrier
# periods, or None for the gyrator line of T_m/4)
RING = (
    (("txp", "txn"), ("antp", "antn"), 0.25),
    (("antp", "antn"), ("rxp", "rxn"), 0.25),
    (("rxp", "rxn"), ("p2p", "p2n"), 0.125),
    (("p1p", "p1n"), ("txp", "txn"), 0.125),
    (("l1p", "l1n"), ("l2p", "l2n"), None),
)
PORTS = {"tx": ("txp", "txn"), "ant": ("antp", "antn"), "rx": ("rxp", "rxn")}
RF_PINS = sparam.RF_PINS
NODES = ("txp", "txn", "antp", "antn", "rxp", "rxn") + RF_PINS

# Quad terminals (port +, port -, line +, line -) of each side
QUADS = {
    "left":  ("p1p", "p1n", "l1p", "l1n"),
    "right": ("p2p", "p2n", "l2p", "l2n"),
}

# ----------------------------------------------------------------
# Drawn finger
# ----------------------------------------------------------------

# Diffusion-contact column of one source or drain strip. The cuts sit
# in an area inset from the finger's ends, at the kit's size and
# pitch. Current crosses the diffusion from the gate edge to the
# middle of its strip, and the m2 stripe carries a strip's current
# from its via column up to the spine. Sheet resistances are the
# kits' Magic extraction values, where SG13G2's silicided diffusion
# has none. The SG13G2 finger takes its via1 cuts on one half of each
# stripe, which this strap model does not describe, so its numbers are
# the kit's contact rules alone.
FINGER = {
    "sky130": {
        "contact_inset":    0.06,
        "contact_size":     0.17,
        "contact_pitch":    0.34,
        "diffusion_sheet":  120.0,
        "strap_sheet":      0.125,
        "drawn":            True,
    },
    "ihp-sg13g2": {
        "contact_inset":    0.07,
        "contact_size":     0.16,
        "contact_pitch":    0.34,
        "diffusion_sheet":  0.0,
        "strap_sheet":      0.088,
        "drawn":            False,
    },
}


class ModelError(Exception):
    """A model input that gives no valid figure."""


def contacts_per_strip(kit_name, finger_um):
    """Diffusion contacts in one strip of a finger of the given width."""
    rules = finger_rules(kit_name)
    span = finger_um - 2 * rules["contact_inset"]
    if span < rules["contact_size"]:
        raise ModelError(f"finger of {finger_um} um holds no contact on {kit_name}")
    return int(math.floor((span - rules["contact_size"]) / rules["contact_pitch"] + 1e-9)) + 1


def finger_rules(kit_name):
    if kit_name not in FINGER:
        raise ModelError(f"unknown kit '{kit_name}', known: {', '.join(sorted(FINGER))}")
    return FINGER[kit_name]


def strip_weights(fingers):
    """Sum of squared current shares of the source strips and of the
    drain strips. End strips carry one finger, shared strips two."""
    if fingers < 1:
        raise ModelError("a switch needs at least one finger")
    strips = fingers + 1
    shares = [(1 if index in (0, strips - 1) else 2) / fingers for index in range(strips)]
    source = sum(share ** 2 for share in shares[0::2])
    drain = sum(share ** 2 for share in shares[1::2])
    return source, drain


def stripe_geometry(kit_name, finger_um):
    """Half length of the via1 column and the spine's near edge, from
    the finger centre, for a finger of the given width. These are the
    rules of geometry.SwitchGeometry, which draws the kit's size alone."""
    from megquad.layout import geometry
    rules = geometry.KIT_GEOMETRY[kit_name]
    vias = math.floor(finger_um / rules["via1_pitch"] + 1e-9)
    if vias < 1:
        raise ModelError(f"finger of {finger_um} um holds no via1 column on {kit_name}")
    via_half = geometry.snap(vias * rules["via1_pitch"] / 2)
    spine_low = geometry.snap(finger_um / 2 + geometry.SPINE_OFFSET)
    return via_half, spine_low


def strap_per_strip(kit_name, finger_um=None):
    """Resistance of the m2 stripe that joins a strip's via column to
    its spine, with the current picked up evenly along the column."""
    rules = finger_rules(kit_name)
    if not rules["drawn"]:
        return 0.0
    from megquad.layout import geometry
    if finger_um is None:
        finger_um = kits.switch_size(kit_name)["finger_um"]
    via_half, spine_low = stripe_geometry(kit_name, finger_um)
    width = 2 * geometry.STRIPE_HALF
    squares = (2 * via_half / 3 + (spine_low - via_half)) / width
    return rules["strap_sheet"] * squares


def diffusion_per_side(kit_name, finger_um):
    """Diffusion from one gate edge to the middle of its strip, one
    finger side."""
    rules = finger_rules(kit_name)
    if not rules["drawn"]:
        return 0.0
    from megquad.layout import geometry
    pitch = geometry.KIT_GEOMETRY[kit_name]["pitch"]
    length = kits.operating_point(kit_name)["length_um"]
    return rules["diffusion_sheet"] * (pitch - length) / 2 / finger_um


def layout_term(kit_name, fingers=None, finger_um=None):
    """Series resistance that the drawn switch adds to its channel.

    Returns the contact, diffusion and strap parts of one switch in
    ohm, and the contact part per side in ohm um, which is
    2 R_c w_f / n_c for a strip shared by two fingers.
    """
    entry = kits.operating_point(kit_name)
    size = kits.switch_size(kit_name)
    fingers = size["fingers"] if fingers is None else fingers
    finger_um = size["finger_um"] if finger_um is None else finger_um
    count = contacts_per_strip(kit_name, finger_um)
    strip = entry["diff_contact_ohm"] / count
    source, drain = strip_weights(fingers)
    contact_ohm = strip * (source + drain)
    diffusion_ohm = 2 * diffusion_per_side(kit_name, finger_um) / fingers
    strap_ohm = strap_per_strip(kit_name, finger_um) * (source + drain)
    total = contact_ohm + diffusion_ohm + strap_ohm
    width = fingers * finger_um
    return {
        "contacts_per_strip":   count,
        "contact_ohm":          contact_ohm,
        "diffusion_ohm":        diffusion_ohm,
        "strap_ohm":            strap_ohm,
        "switch_ohm":           total,
        "contact_side_ohm_um":  2 * strip * finger_um,
        "switch_ohm_um":        total * width,
    }


# ----------------------------------------------------------------
# Series resistance
# ----------------------------------------------------------------

def series_resistance(r_on_ohm_um, width_um, layout_ohm_um=0.0):
    """Series resistance of one quad's differential path, two switches
    in series with the line, as the phase bench reads it."""
    if not width_um > 0:
        raise ModelError(f"switch width {width_um} um is not positive")
    if not r_on_ohm_um > 0:
        raise ModelError(f"r_on {r_on_ohm_um} ohm um is not positive")
    return 2 * (r_on_ohm_um + layout_ohm_um) / width_um


def gyrator_resistance(kit_name, corner, with_layout=True, devices=None):
    """Model series resistance of the kit's drawn switch at a corner."""
    device = (devices or sim.device)(kit_name, corner)
    width = kits.switch_size(kit_name)["width_um"]
    extra = layout_term(kit_name)["switch_ohm_um"] if with_layout else 0.0
    return series_resistance(device["r_on_ohm_um"], width, extra)


def check_resistance(model_ohm, bench_ohm, tolerance=0.30):
    """Ratio of model to bench, and whether it lies within the tolerance."""
    if not (bench_ohm > 0 and math.isfinite(bench_ohm)):
        raise ModelError(f"bench series resistance {bench_ohm} ohm is not positive")
    if not (model_ohm > 0 and math.isfinite(model_ohm)):
        raise ModelError(f"model series resistance {model_ohm} ohm is not positive")
    ratio = model_ohm / bench_ohm
    return ratio, abs(ratio - 1) <= tolerance


def bench_figure(path, name):
    """One figure that a deck printed as 'name = value' in its log."""
    try:
        return sparam.printed(path, name)
    except sparam.MeasureError as error:
        raise ModelError(str(error)) from None


def phase_check(kit_name, corner, log_path, devices=None):
    """Model series resistance beside the phase bench's, with and
    without the layout term, and their ratio."""
    bench = bench_figure(log_path, "r_series_ohm")
    full = gyrator_resistance(kit_name, corner, devices=devices)
    bare = gyrator_resistance(kit_name, corner, with_layout=False, devices=devices)
    ratio, _ = check_resistance(full, bench)
    return {
        "r_bench_ohm":          bench,
        "r_model_ohm":          full,
        "r_model_bare_ohm":     bare,
        "r_model_ratio":        ratio,
    }


# ----------------------------------------------------------------
# Switch conductance over one modulation period
# ----------------------------------------------------------------

def gate_drive(t_m, slot, edge, samples=SAMPLES):
    """Gate voltage over VDD of one phase, a trapezoid that rises from
    the start of its slot over the edge and falls from the next slot
    start, as the benches' pulse sources do."""
    if not 0 <= edge < t_m / 4:
        raise ModelError(f"edge {edge} s does not fit a slot of {t_m / 4} s")
    time = numpy.arange(samples) * t_m / samples
    start = slot * t_m / 4
    local = numpy.mod(time - start, t_m)
    high = t_m / 4
    if edge == 0:
        return (local < high).astype(float)
    rise = numpy.clip(local / edge, 0, 1)
    fall = numpy.clip(1 - (local - high) / edge, 0, 1)
    return numpy.where(local < high, rise, fall)


def drive_curve(device):
    """Conductance over its full-drive value at gate drives 0, 1/8 ... 1
    of VDD, from a device table entry."""
    return [0.0] + [device[name] for name in sim.CURVE] + [1.0]


def switch_conductance(drive, curve, r_channel, r_layout):
    """Conductance of one switch for a gate drive in units of VDD. The
    channel follows the kit's conductance curve through the edge, and
    the layout term stays in series."""
    curve = numpy.asarray(curve, float)
    if curve.ndim != 1 or len(curve) < 2 or curve[0] != 0 or curve[-1] != 1 \
            or numpy.any(numpy.diff(curve) < 0):
        raise ModelError("a drive curve must rise from 0 to 1")
    levels = numpy.linspace(0, 1, len(curve))
    channel = numpy.interp(drive, levels, curve) / r_channel
    conductance = numpy.zeros_like(channel)
    on = channel > 0
    conductance[on] = 1 / (r_layout + 1 / channel[on])
    return conductance


# Ideal drive curve, conductance in proportion to gate drive
LINEAR = tuple(numpy.linspace(0, 1, sim.DRIVE_STEPS + 1))


def fourier(wave, count):
    """Complex coefficients c_k of a periodic wave for k in [-count, count]."""
    spectrum = numpy.fft.fft(wave) / len(wave)
    index = numpy.arange(-count, count + 1)
    return spectrum[index % len(wave)]


# ----------------------------------------------------------------
# Conversion-matrix solve
# ----------------------------------------------------------------

class Network:
    """Sparse system over nodes, line currents and sidebands."""

    def __init__(self, f_c, f_m, sidebands):
        self.f_c, self.f_m, self.sidebands = f_c, f_m, sidebands
        self.bands = numpy.arange(-sidebands, sidebands + 1)
        self.omega = 2 * math.pi * (f_c + self.bands * f_m)
        self.unknowns = list(NODES) + [f"line{index}_{conductor}_{end}"
                                       for index in range(len(RING))
                                       for conductor in (0, 1) for end in "ab"]
        self.position = {name: number for number, name in enumerate(self.unknowns)}
        self.size = len(self.unknowns) * len(self.bands)
        self.rows, self.cols, self.values = [], [], []
        self.rhs = numpy.zeros(self.size, complex)

    def index(self, name, band):
        return self.position[name] * len(self.bands) + band + self.sidebands

    def add(self, row, col, value):
        self.rows.append(row)
        self.cols.append(col)
        self.values.append(value)

    def admittance(self, a, b, values):
        """An element between a and b (b may be None for ground) with an
        admittance per sideband."""
        for position, band in enumerate(self.bands):
            value = values[position]
            ia = self.index(a, band)
            self.add(ia, ia, value)
            if b is not None:
                ib = self.index(b, band)
                self.add(ib, ib, value)
                self.add(ia, ib, -value)
                self.add(ib, ia, -value)

    def conductance(self, a, b, coefficients):
        """A time-varying conductance between a and b, from its Fourier
        coefficients for k in [-2 sidebands, 2 sidebands]."""
        out, source = numpy.meshgrid(self.bands, self.bands, indexing="ij")
        values = coefficients[2 * self.sidebands + out - source].ravel()
        offset = self.sidebands
        base_a = self.unknowns.index(a) * len(self.bands) + offset
        base_b = self.unknowns.index(b) * len(self.bands) + offset
        rows_a, rows_b = (base_a + out).ravel(), (base_b + out).ravel()
        cols_a, cols_b = (base_a + source).ravel(), (base_b + source).ravel()
        for rows, cols, sign in ((rows_a, cols_a, 1), (rows_a, cols_b, -1),
                                 (rows_b, cols_a, -1), (rows_b, cols_b, 1)):
            self.rows.extend(rows.tolist())
            self.cols.extend(cols.tolist())
            self.values.extend((sign * values).tolist())

    def line(self, number, port_a, port_b, delay):
        """Lossless differential line drawn as two uncoupled lines of
        Z0/2 from each conductor to ground, as in the benches, so that it
        carries the common mode too."""
        impedance = Z0 / 2
        for conductor, (a, b) in enumerate(zip(port_a, port_b)):
            name = f"line{number}_{conductor}"
            for position, band in enumerate(self.bands):
                theta = self.omega[position] * delay
                current_a = self.index(f"{name}_a", band)
                current_b = self.index(f"{name}_b", band)
                self.add(self.index(a, band), current_a, 1)
                self.add(self.index(b, band), current_b, 1)
                # V_a = cos V_b - j Z sin I_b and I_a = j sin/Z V_b - cos I_b
                self.add(current_a, self.index(a, band), 1)
                self.add(current_a, self.index(b, band), -math.cos(theta))
                self.add(current_a, current_b, 1j * impedance * math.sin(theta))
                self.add(current_b, current_a, 1)
                self.add(current_b, self.index(b, band), -1j * math.sin(theta) / impedance)
                self.add(current_b, current_b, math.cos(theta))

    def solve(self):
        # arrays first, because the lists hold over a million entries
        values = numpy.asarray(self.values, dtype=complex)
        rows, cols = numpy.asarray(self.rows), numpy.asarray(self.cols)
        matrix = scipy.sparse.coo_matrix((values, (rows, cols)),
                                         shape=(self.size, self.size)).tocsc()
        solution = scipy.sparse.linalg.spsolve(matrix, self.rhs)
        if not numpy.all(numpy.isfinite(solution)):
            raise ModelError("the network has no finite solution")
        return solution


def quad_switches(side):
    """(terminal a, terminal b, phase) of the eight switches of a quad."""
    pp, pn, lp, ln = QUADS[side]
    switches = []
    for kind, phase in kits.quad_pairs(side):
        if kind == "straight":
            switches += [(pp, lp, phase), (pn, ln, phase)]
        else:
            switches += [(pp, ln, phase), (pn, lp, phase)]
    return switches


def carrier_response(kit_name, driven, r_on_ohm_um, c_off_ff_um, curve=LINEAR,
                     width_um=None, layout_ohm_um=0.0, edge=None, sidebands=SIDEBANDS):
    """Direct and image terms A and B at every port for a drive at one
    port, normalised as S = 2 V_port / V_source."""
    entry = kits.operating_point(kit_name)
    f_c, f_m, t_m = entry["f_c"], entry["f_m"], entry["t_m"]
    image = -2 * f_c / f_m
    if abs(image - round(image)) > 1e-9 or abs(round(image)) > sidebands:
        raise ModelError(f"no sideband falls on -f_c within {sidebands} sidebands")
    image = int(round(image))
    if driven not in PORTS:
        raise ModelError(f"unknown port '{driven}'")
    width = kits.switch_size(kit_name)["width_um"] if width_um is None else width_um
    edge = BENCH_EDGE * t_m if edge is None else edge

    network = Network(f_c, f_m, sidebands)
    bands = network.bands

    # lines of the ring and the gyrator
    for number, (port_a, port_b, delay) in enumerate(RING):
        seconds = t_m / 4 if delay is None else delay / f_c
        network.line(number, port_a, port_b, seconds)

    # ports, 25 ohm from each pin
    for name, (plus, minus) in PORTS.items():
        for pin in (plus, minus):
            network.admittance(pin, None, numpy.full(len(bands), 2 / Z0))

    # off capacitance of the four switches at every RF pin
    capacitance = 4 * c_off_ff_um * 1e-15 * width
    for pin in RF_PINS:
        network.admittance(pin, None, 1j * network.omega * capacitance)

    # switches
    r_channel = r_on_ohm_um / width
    r_layout = layout_ohm_um / width
    coefficients = {}
    for slot, phase in enumerate(kits.PHASES):
        drive = gate_drive(t_m, slot, edge)
        wave = switch_conductance(drive, curve, r_channel, r_layout)
        coefficients[phase] = fourier(wave, 2 * sidebands)
    for side in QUADS:
        for a, b, phase in quad_switches(side):
            network.conductance(a, b, coefficients[phase])

    # unit source behind the driven port, as a Norton current
    plus, minus = PORTS[driven]
    network.rhs[network.index(plus, 0)] += 0.5 / (Z0 / 2)
    network.rhs[network.index(minus, 0)] += -0.5 / (Z0 / 2)
    solution = network.solve()

    terms = {}
    for name, (plus, minus) in PORTS.items():
        direct = solution[network.index(plus, 0)] - solution[network.index(minus, 0)]
        mirror = solution[network.index(plus, image)] - solution[network.index(minus, image)]
        terms[name] = (complex(2 * direct), complex(2 * numpy.conj(mirror)))
    return terms


def loss_db(magnitude):
    """Loss in dB, as the S-parameter benches take it."""
    try:
        return sparam.to_db(magnitude)
    except sparam.MeasureError as error:
        raise ModelError(str(error)) from None


def carrier_figures(kit_name, corner, with_layout=True, edge=None, devices=None,
                    driven=("tx", "ant")):
    """Model S-parameters at the carrier for one corner, in the terms
    of the S-parameter benches (worst source phase), for a drive at
    each of the given ports."""
    device = (devices or sim.device)(kit_name, corner)
    layout_ohm_um = layout_term(kit_name)["switch_ohm_um"] if with_layout else 0.0
    arguments = dict(r_on_ohm_um=device["r_on_ohm_um"],
                     c_off_ff_um=device["c_off_ff_um"], curve=drive_curve(device),
                     layout_ohm_um=layout_ohm_um, edge=edge)
    figures = {}
    if "tx" in driven:
        from_tx = carrier_response(kit_name, "tx", **arguments)
        (a21, b21), (a31, b31) = from_tx["ant"], from_tx["rx"]
        figures.update({
            "a21_mag":      abs(a21),
            "b21_mag":      abs(b21),
            "a31_mag":      abs(a31),
            "b31_mag":      abs(b31),
            "il_tx_ant_db": loss_db(sparam.worst_transmission(a21, b21)),
            "iso_tx_rx_db": loss_db(sparam.worst_leakage(a31, b31)),
        })
    if "ant" in driven:
        a32, b32 = carrier_response(kit_name, "ant", **arguments)["rx"]
        figures.update({
            "a32_mag":      abs(a32),
            "b32_mag":      abs(b32),
            "il_ant_rx_db": loss_db(sparam.worst_transmission(a32, b32)),
        })
    if not figures:
        raise ModelError(f"no known port among {', '.join(driven) or 'none'}")
    return figures


# ----------------------------------------------------------------
# Clock chain
# ----------------------------------------------------------------

def stage_delay(tau_ps, parasitic, effort):
    """Delay of one stage by logical effort, d = tau (g h + p)."""
    if not tau_ps > 0:
        raise ModelError(f"tau {tau_ps} ps is not positive")
    if not effort > 0:
        raise ModelError(f"stage effort {effort} is not positive")
    return tau_ps * (effort + parasitic)


def chain_delay(kit_name, corner, stages, taper, devices=None):
    """Delay of a chain of inverters of equal taper, in ps."""
    if stages < 1 or int(stages) != stages:
        raise ModelError(f"stage count {stages} is not a positive integer")
    device = (devices or sim.device)(kit_name, corner)
    return stages * stage_delay(device["tau_ps"], device["p"], taper)


# ----------------------------------------------------------------
# Finger gate
# ----------------------------------------------------------------

# Gate RC of one finger against the last-stage edge, the limit of the
# fewer, longer fingers in the megquad architecture, section 9
GATE_RC_SHARE = 0.05

# Poly sheet resistance (ohm/sq), one poly contact cut and one mcon
# (ohm) of the kits' Magic extraction rules, by resistor corner. The kit
# generator interleaves the gate contacts of a multi-finger device below
# a gate length of interleave_um, so each finger then has a contact at
# one end only.
GATE_POLY = {
    "sky130": {
        "nominal":       {"sheet": 48.2, "contact": 152.0, "mcon": 9.3},
        "high":          {"sheet": 55.8, "contact": 252.0, "mcon": 23.0},
        "low":           {"sheet": 42.2, "contact": 52.0,  "mcon": 1.6},
        "interleave_um": 0.26,
    },
}


@functools.lru_cache(maxsize=None)
def resistor_corner(kit_name, corner_name):
    """Resistor corner (nominal, high or low) of a sign-off corner."""
    import tomllib
    path = sim.limits_file(kit_name)
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    for corner in limits.get("corner", []):
        if corner.get("name") == corner_name:
            return corner.get("res", "nominal")
    raise ModelError(f"{kit_name}: no corner '{corner_name}' in {path.name}")


def gate_contact_ends(kit_name, fingers, length_um):
    """Ends of each finger that the kit generator contacts, drawn with
    topc 1 and botc 1. The switch layout adds a pad at the other end
    of a finger that the generator contacts at one end only
    (SwitchGeometry.added_pads), which finger_gate counts by default."""
    if kit_name not in GATE_POLY:
        raise ModelError(f"no gate poly rules for kit '{kit_name}'")
    if fingers > 1 and length_um < GATE_POLY[kit_name]["interleave_um"]:
        return 1
    return 2


def gate_line(near_ohm, far_ohm, poly_ohm, gate_ff, points=4001):
    """Elmore delays of a uniform RC line behind a pad at its near end
    and, unless far_ohm is None, another at its far end. The delay at
    x is C times the mean over y of the transfer resistance of the
    line with both pads grounded. Returns the latest delay, its place
    (0 at the near end) and the mean delay, in ps."""
    x = numpy.linspace(0.0, 1.0, points)
    near = near_ohm / poly_ohm
    if far_ohm is None:
        share = near + x - x * x / 2
    else:
        far = far_ohm / poly_ohm
        total = near + far + 1
        share = ((far + 1 - x) * (near * x + x * x / 2)
                 + (near + x) * ((far + 1) * (1 - x) - (1 - x * x) / 2)) / total
    delay = share * poly_ohm * gate_ff * 1e-3
    latest = int(numpy.argmax(delay))
    return float(delay[latest]), float(x[latest]), float(numpy.trapezoid(delay, x))


def gate_pad_necks(kit_name):
    """Poly from the finger end to the cut centre of the generator's
    gate pad and of the pad that the switch layout adds at the other
    end, in um."""
    from megquad.layout import geometry
    geo = geometry.SwitchGeometry(kit_name)
    near = geometry.snap(geo.pad_row - geo.half_finger - geo.pad_cut / 2)
    far = geometry.snap(geo.outer_row - geo.half_finger - geo.pad_cut / 2)
    return near, far


# far_neck_um of finger_gate for the pad that the switch layout draws
DRAWN_PAD = "drawn"


def finger_gate(kit_name, corner, fingers=None, finger_um=None, devices=None,
                far_neck_um=DRAWN_PAD):
    """Gate RC of one finger of the drawn switch.

    The poly over the finger is a uniform RC line behind the pad that
    the kit generator draws (cut, mcon and the poly neck to the
    diffusion edge). Where the generator contacts one end only, the
    switch layout draws a second pad at the other end, which is counted
    by default. A far_neck_um in um (poly from the finger end to the
    cut centre) counts a pad at that neck instead, and None leaves the
    generator's pad alone. tau_far is the Elmore delay from the pads to
    the latest point of the finger, which is also the lag of that point
    behind a ramp at the pads, and tau_mean its mean over the finger.
    """
    if kit_name not in GATE_POLY:
        raise ModelError(f"no gate poly rules for kit '{kit_name}'")
    size = kits.switch_size(kit_name)
    fingers = size["fingers"] if fingers is None else fingers
    finger_um = size["finger_um"] if finger_um is None else finger_um
    if not finger_um > 0:
        raise ModelError(f"finger width {finger_um} um is not positive")
    length = kits.operating_point(kit_name)["length_um"]
    rules = GATE_POLY[kit_name][resistor_corner(kit_name, corner)]
    device = (devices or sim.device)(kit_name, corner)

    def pad(neck_um):
        return rules["contact"] + rules["mcon"] + rules["sheet"] * neck_um / length

    near_neck, drawn_neck = gate_pad_necks(kit_name)
    if far_neck_um == DRAWN_PAD:
        far_neck_um = drawn_neck
    elif far_neck_um is not None:
        if isinstance(far_neck_um, bool) or not isinstance(far_neck_um, (int, float)) \
                or not (math.isfinite(far_neck_um) and far_neck_um >= 0):
            raise ModelError(f"far pad neck {far_neck_um!r} is not a length of 0 um or more")

    near = pad(near_neck)
    if gate_contact_ends(kit_name, fingers, length) == 2:
        far = near
    elif far_neck_um is None:
        far = None
    else:
        far = pad(far_neck_um)
    poly_ohm = rules["sheet"] * finger_um / length
    gate_ff = device["c_g_ff_um"] * finger_um
    latest, place, mean = gate_line(near, far, poly_ohm, gate_ff)
    return {
        "contact_ends":  1 if far is None else 2,
        "pad_ohm":       near,
        "far_pad_ohm":   far,
        "poly_ohm":      poly_ohm,
        "gate_ff":       gate_ff,
        "tau_far_ps":    latest,
        "far_at":        place,
        "tau_mean_ps":   mean,
    }


def gate_rc_check(tau_ps, edge_ps, share=GATE_RC_SHARE):
    """Gate RC over the last-stage edge, and whether it lies under the share."""
    if not (edge_ps > 0 and math.isfinite(edge_ps)):
        raise ModelError(f"last-stage edge {edge_ps} ps is not positive")
    if not (tau_ps >= 0 and math.isfinite(tau_ps)):
        raise ModelError(f"gate RC {tau_ps} ps is not a finite delay")
    ratio = tau_ps / edge_ps
    return ratio, ratio < share
