# ----------------------------------------------------------------
# clock_gen.py: divider, four buffers, rails and pins
# ----------------------------------------------------------------
from megquad import kits
from megquad.layout import latch, nor2
from megquad.layout.buffer import stage_input
from megquad.layout.geometry import (
    EDGE, GROUND_STRAP, PIN_HEIGHT, PLATE_HALF, STRAP_VIA, TRACK, snap, um)
from megquad.layout.straps import draw_wells

# Top cell pins in schematic order
PINS = ("CKP", "CKN", "ip", "qp", "in", "qn", "VDD", "VSS")


def strap_vias(geo, starts, ends):
    """Via groups between the rails and the metal3 straps, one in the
    middle of each ground strap piece and one midway between pins."""
    middles = [snap((start + end) / 2) for start, end in zip(starts, ends)]
    return [x for x in middles if x - STRAP_VIA / 2 >= EDGE and x + STRAP_VIA / 2 <= geo.width - EDGE]


def draw(geo, script):

    script.comment("divider")
    script.place("divider", 0, 0)

    script.comment("buffers")
    for x in geo.buffer_x:
        script.place("buffer", x, 0)

    for phase, gate, buffer in zip(kits.PHASES, geo.gate_x, geo.buffer_x):
        script.comment(f"gate route {phase}")
        script.rect("m1", gate + nor2.output(geo), geo.bar_low,
                    buffer + stage_input(geo, 1) - 0.16, geo.bar_high)

    last = geo.stage_x[-1]
    for phase, buffer in zip(kits.PHASES, geo.buffer_x):
        script.comment(f"output route {phase}")
        x = buffer + last
        script.rect("m3", x - PLATE_HALF, 0, x + PLATE_HALF, PIN_HEIGHT)

    script.comment("supply rails")
    for layer in ("m1", "m2"):
        script.rect(layer, 0, 0, geo.width, geo.vss_top)
        script.rect(layer, 0, geo.vdd_bottom, geo.width, geo.vdd_top)

    # The metal3 straps cut the rail resistance seen by the far buffer
    # roughly fourfold. The ground strap stops short of each phase pin,
    # and short via groups keep the extracted supply nets small.
    script.comment("supply straps")
    inset = 0.16
    script.rect("m3", 0, geo.strap_low, geo.width, geo.vdd_top)
    pins = [buffer + last for buffer in geo.buffer_x]
    starts = [0.0] + [x + PLATE_HALF + 0.3 for x in pins]
    ends = [x - PLATE_HALF - 0.3 for x in pins] + [geo.width]
    for x in strap_vias(geo, starts, ends):
        start = max(value for value in starts if value < x)
        end = min(value for value in ends if value > x)
        script.rect("m3", start, 0, end, GROUND_STRAP)
        script.rect("via2", x - STRAP_VIA / 2, geo.vdd_bottom + inset, x + STRAP_VIA / 2,
                    geo.vdd_top - inset)
        script.rect("via2", x - STRAP_VIA / 2, inset, x + STRAP_VIA / 2, geo.vss_top - inset)

    draw_wells(geo, script)

    script.comment("pins")
    for index, (name, box) in enumerate(pin_boxes(geo).items(), start=1):
        script.pin(name, index, *box)

    script.comment("latch outputs")
    for name, (layer, x0, y0, x1, y1) in state_boxes(geo).items():
        script.rect("m3", x0, y0, x1, y1)
        script.raw(f"box_um {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        script.raw(f"label {name} c {layer}")


def output_x(geo):
    """Centre x of each phase's output plate."""
    last = geo.stage_x[-1]
    return {phase: snap(buffer + last) for phase, buffer in zip(kits.PHASES, geo.buffer_x)}


def pin_boxes(geo):
    """Layer and box of every pin, in schematic order."""
    boxes = {}
    for bus in ("CKP", "CKN"):
        y = geo.tracks[bus]
        boxes[bus] = ("metal3", 0, y - TRACK / 2, 1.0, y + TRACK / 2)
    for phase, x in output_x(geo).items():
        boxes[phase] = ("metal3", x - PLATE_HALF, 0, x + PLATE_HALF, PIN_HEIGHT)
    # Supplies are labelled midway between the outer last stages, which
    # draw most of the current, so that the phases see matched rails.
    last = geo.stage_x[-1]
    middle = snap((geo.buffer_x[0] + geo.buffer_x[-1]) / 2 + last)
    boxes["VDD"] = ("metal1", middle - 0.5, geo.vdd_bottom, middle + 0.5, geo.vdd_top)
    boxes["VSS"] = ("metal1", middle - 0.5, 0, middle + 0.5, geo.vss_top)
    return {name: boxes[name] for name in PINS}


def state_boxes(geo):
    """Layer and box of the latch outputs M and S, labelled for .ic."""
    boxes = {}
    for name, column in (("M", 0), ("S", 1)):
        x = geo.latch_x[column] + latch.taps(geo)["Q"][0]
        y = geo.tracks[name]
        boxes[name] = ("metal3", x - 0.5, y - TRACK / 2, x + 0.5, y + TRACK / 2)
    return boxes
