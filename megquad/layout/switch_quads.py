# ----------------------------------------------------------------
# switch_quads.py: two mirrored quads, phase trunks and guard ring
# ----------------------------------------------------------------
from megquad import kits
from megquad.layout import switch_quad
from megquad.layout.geometry import KIT_GEOMETRY, RING, TAP_CUT, snap
from megquad.layout.straps import bus_stack, contact_centres, draw_ring

# Pins of the top cell in schematic order
PINS = ("P1P", "P1N", "L1P", "L1N", "L2P", "L2N", "P2P", "P2N",
        "ip", "qp", "in", "qn", "VSS")


def quad_frames(geo, side):
    """Block x of the two gate-frame legs of every column of one quad."""
    frames = {}
    for index, (name, _, _) in enumerate(switch_quad.columns(side)):
        x = geo.column_center(index)
        if side == "left":
            center = geo.quad_left + x
        else:
            center = geo.quad_right - x
        frames[name] = [(center - geo.frame_out, center - geo.frame_in),
                        (center + geo.frame_in, center + geo.frame_out)]
    return frames


def column_phases(side):
    """Phase of each column of one quad, read from the kit's phase map."""
    sides = kits.PHASE_MAP[side]
    return {name: sides[kind][slot] for name, kind, slot in switch_quad.columns(side)}


def trunk_spans(geo):
    """Left and right x of each phase trunk, from the outer leg of its
    left-quad column to the outer leg of its right-quad column."""
    legs = {phase: [] for phase in kits.PHASES}
    for side in ("left", "right"):
        phases = column_phases(side)
        for name, pair in quad_frames(geo, side).items():
            legs[phases[name]] += [x for leg in pair for x in leg]
    return {phase: (min(xs), max(xs)) for phase, xs in legs.items()}


def trunk_feeds(geo):
    """Feed point of each phase trunk (x, bottom, top), at its middle."""
    feeds = {}
    for number, phase in enumerate(kits.PHASES):
        left, right = trunk_spans(geo)[phase]
        low, high = geo.trunks[number]
        feeds[phase] = (snap((left + right) / 2), low, high)
    return feeds


def pin_boxes(geo):
    """Layer and box of every pin, in schematic order."""
    label = 1.0
    boxes = {}
    for sign, suffix in ((1, "P"), (-1, "N")):
        y0, y1 = sorted((sign * geo.bus_low, sign * geo.bus_high))
        boxes[f"P1{suffix}"] = ("metal3", 0, y0, label, y1)
        boxes[f"P2{suffix}"] = ("metal3", geo.width - label, y0, geo.width, y1)
        y0, y1 = sorted((sign * geo.track_low, sign * geo.channel))
        inner_left = geo.quad_left + geo.quad_width
        inner_right = geo.quad_right - geo.quad_width
        boxes[f"L1{suffix}"] = ("metal3", inner_left - label, y0, inner_left, y1)
        boxes[f"L2{suffix}"] = ("metal3", inner_right, y0, inner_right + label, y1)
    for phase, (x, low, high) in trunk_feeds(geo).items():
        boxes[phase] = ("metal2", x - label / 2, low, x + label / 2, high)
    boxes["VSS"] = ("metal1", RING, geo.ring_bottom, RING + 2 * label, geo.ring_bottom + RING)
    return {name: boxes[name] for name in PINS}


def draw(geo, script):
    ring_top = geo.ring_top
    ring_bottom = geo.ring_bottom

    script.comment("quads")
    script.place(switch_quad.CELLS["left"], geo.quad_left, 0)
    script.place(switch_quad.CELLS["right"], geo.quad_right, 0, "h")

    script.comment("port buses to the outer edges")
    for sign in (1, -1):
        bus_stack(script, 0, sign * geo.bus_low, geo.quad_left, sign * geo.bus_high, vias=False)
        bus_stack(script, geo.quad_right, sign * geo.bus_low, geo.width, sign * geo.bus_high,
                  vias=False)

    script.comment("phase trunks")
    spans = trunk_spans(geo)
    for phase, (low, high) in zip(kits.PHASES, geo.trunks):
        left, right = spans[phase]
        script.rect("m2", left, low, right, high)

    script.comment("gate taps")
    trunk_of = {phase: geo.trunks[number] for number, phase in enumerate(kits.PHASES)}
    for side in ("left", "right"):
        phases = column_phases(side)
        for name, legs in quad_frames(geo, side).items():
            low, high = trunk_of[phases[name]]
            for x0, x1 in legs:
                script.rect("m1", x0, -geo.bus_high, x1, geo.tap_bottom)
                script.rect("via1", x0, low + 0.05, x1, high - 0.05)

    # Side contacts are counted from y = 0, where the channel row's li ends
    rules = KIT_GEOMETRY[script.kit_name]
    script.comment("substrate ring")
    draw_ring(script, 0, ring_bottom, geo.width, ring_top, anchor=(geo.width / 2, 0),
              li=rules["tap_li"])

    if rules["channel_taps"]:
        script.comment("channel tap row")
        half = TAP_CUT / 2
        script.rect("psd", RING, -0.2, geo.width - RING, 0.2)
        script.rect("li", 0, -half, geo.width, half)
        for x in contact_centres(RING + 0.3 + half, geo.width - RING - 0.3 - half, geo.width / 2):
            script.rect("psc", x - half, -half, x + half, half)

    script.comment("pins")
    for index, (name, box) in enumerate(pin_boxes(geo).items(), start=1):
        script.pin(name, index, *box)
