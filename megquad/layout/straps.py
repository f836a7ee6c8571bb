# ----------------------------------------------------------------
# straps.py: vias, stripes, rings and taps shared by the cells
# ----------------------------------------------------------------
import math

from megquad.layout.geometry import (
    DROP_GAP, DROP_WIDTH, RAIL, RING, RISER, STRIPE_HALF, TAP_CUT, TAP_INSET,
    TAP_LI_GROW, TAP_PITCH, TAP_SPAN, VIA, VIA2, VIA4_INSET, VIA_PATCH, snap)

# ----------------------------------------------------------------
# Switch straps
# ----------------------------------------------------------------


def bus_stack(script, x0, y0, x1, y1, m5_y0=None, m5_y1=None, vias=True):
    """Metal3 to metal5 bar with its via3 and via4 arrays."""
    m5_y0 = y0 if m5_y0 is None else m5_y0
    m5_y1 = y1 if m5_y1 is None else m5_y1
    script.rect("m3", x0, y0, x1, y1)
    script.rect("m4", x0, y0, x1, y1)
    script.rect("m5", x0, m5_y0, x1, m5_y1)
    if vias:
        script.via("via3", x0, y0, x1, y1)
        script.via("via4", x0, m5_y0, x1, m5_y1, VIA4_INSET)


def drop_pieces(x0, x1):
    """Split a drop into pieces under 3 um wide.

    A wider metal2 drop would count as wide metal, which needs 0.28 um to
    every neighbour, and the stripes above the spine are only 0.22 apart.
    """
    count = math.ceil((x1 - x0 + DROP_GAP) / (DROP_WIDTH + DROP_GAP))
    width = snap((x1 - x0 - (count - 1) * DROP_GAP) / count)
    pieces = []
    for index in range(count):
        left = snap(x0 + index * (width + DROP_GAP))
        right = x1 if index == count - 1 else snap(left + width)
        pieces.append((left, right))
    return pieces


# ----------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------


def contact_centres(low, high, anchor):
    """Centres on the tap pitch, counted from anchor, that lie in low..high."""
    first = math.ceil((low - anchor) / TAP_PITCH - 1e-9)
    last = math.floor((high - anchor) / TAP_PITCH + 1e-9)
    return [snap(anchor + index * TAP_PITCH) for index in range(first, last + 1)]


def draw_ring(script, x0, y0, x1, y1, anchor=None, li=True):
    """Substrate tap ring, psd and metal1 continuous on every side.

    Each contact is one cut on the tap pitch from anchor: on SKY130 a
    licon and an mcon on their own li patch (li true), on SG13G2 one
    contact straight to metal1. Contacts are kept sparse because a
    continuous contact row gives the extracted VSS net thousands of
    resistors, which set the run time of every extracted bench.
    """
    anchor = anchor or ((x0 + x1) / 2, (y0 + y1) / 2)
    sides = [
        (x0, y0, x1, y0 + RING),
        (x0, y1 - RING, x1, y1),
        (x0, y0, x0 + RING, y1),
        (x1 - RING, y0, x1, y1),
    ]
    for left, bottom, right, top in sides:
        for layer in ("psd", "m1"):
            script.rect(layer, left, bottom, right, top)

    half = TAP_CUT / 2
    grow = half + TAP_LI_GROW
    for left, bottom, right, top in sides:
        cx, cy = (left + right) / 2, (bottom + top) / 2
        if right - left > top - bottom:
            points = [(x, cy) for x in contact_centres(left + RING + 0.2 + half,
                                                       right - RING - 0.2 - half, anchor[0])]
        else:
            points = [(cx, y) for y in contact_centres(bottom + RING + 0.2 + half,
                                                       top - RING - 0.2 - half, anchor[1])]
        for x, y in points:
            if li:
                script.rect("li", x - grow, y - grow, x + grow, y + grow)
            script.rect("psc", x - half, y - half, x + half, y + half)
            if li:
                script.rect("mcon", x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------
# Clock cell straps
# ----------------------------------------------------------------


def via1(script, x, y, vertical=True):
    """Via1 with the metal1 and metal2 patches around it, VIA_PATCH
    long on each side along the stripe."""
    half = VIA / 2
    long = VIA_PATCH
    xs, ys = (half, long) if vertical else (long, half)
    script.rect("m1", x - xs, y - ys, x + xs, y + ys)
    script.rect("m2", x - xs, y - ys, x + xs, y + ys)
    script.rect("via1", x - half, y - half, x + half, y + half)


def via2(script, x, y):
    """Via2 on a riser, under a metal3 track."""
    half = VIA2 / 2
    script.rect("m2", x - RISER / 2, y - half - 0.045, x + RISER / 2, y + half + 0.045)
    script.rect("m3", x - half - 0.025, y - half - 0.025, x + half + 0.025, y + half + 0.025)
    script.rect("via2", x - half, y - half, x + half, y + half)


def stripes_m1(script, placed):
    for index in range(len(placed.device.stripes)):
        x = placed.stripe(index)
        script.rect("m1", x - STRIPE_HALF, placed.y0, x + STRIPE_HALF, placed.y1)


def stripe_via(script, placed, index, low=None, high=None):
    """Via1 and metal2 along a stripe, inset for the metal1 overlap."""
    x = placed.stripe(index)
    low = placed.y0 if low is None else low
    high = placed.y1 if high is None else high
    script.rect("m2", x - STRIPE_HALF, low, x + STRIPE_HALF, high)
    script.rect("via1", x - STRIPE_HALF, low + 0.03, x + STRIPE_HALF, high - 0.03)


def to_rail(script, geo, x, kind, layer="m1", low=None):
    """Strap from a stripe to its supply rail."""
    if kind == "p":
        script.rect(layer, x - STRIPE_HALF, low, x + STRIPE_HALF, geo.vdd_bottom + RAIL / 2)
    else:
        script.rect(layer, x - STRIPE_HALF, geo.vss_top - RAIL / 2, x + STRIPE_HALF, low)


def gate_column(script, geo, x):
    """Poly from an nfet's gap contact up to its pfet."""
    script.rect("poly", x - 0.075, geo.nt + 0.40, x + 0.075, geo.pb - 0.10)


def gate_bar(script, geo, x0, x1):
    script.rect("m1", x0, geo.bar_low, x1, geo.bar_high)


# ----------------------------------------------------------------
# Wells and supply taps of the clock generator
# ----------------------------------------------------------------


def tap_positions(geo):
    """Substrate contacts, one in the middle of each span of the strip. A
    span of 24 um keeps every n-diffusion within the kit's 15 um latch-up
    reach of a contact (LU.2), the row being 18 um high."""
    count = math.ceil(geo.width / TAP_SPAN)
    step = geo.width / count
    return [snap((index + 0.5) * step) for index in range(count)]


def well_tap_positions(geo):
    """Well contacts, one over the divider and one over the last well gap
    of each buffer. The gaps are walls that the well's reach must climb
    round (LU.3), and a contact right above a gap reaches both sides."""
    first = geo.slot_edges(geo.slot_stages()[0])[0]
    positions = [snap((geo.buffer_x[0] + first) / 2)]
    last = geo.slot_stages()[-1]
    for buffer in geo.buffer_x:
        left, right = geo.slot_edges(last)
        positions.append(snap(buffer + (left + right) / 2))
    return positions


def draw_wells(geo, script):
    script.comment("n-well, with a gap round each feedback resistor")
    edges = []
    for buffer in geo.buffer_x:
        for number in geo.slot_stages():
            left, right = geo.slot_edges(number)
            edges.append((snap(buffer + left), snap(buffer + right)))
    x = 0.0
    for left, right in edges:
        script.rect("nwell", x, geo.well_bottom, left, geo.slot_top)
        x = right
    script.rect("nwell", x, geo.well_bottom, geo.width, geo.slot_top)
    script.rect("nwell", 0, geo.slot_top, geo.width, geo.height)

    script.comment("well and substrate taps")
    inset = 0.3
    top_low, top_high = geo.vdd_bottom + TAP_INSET, geo.vdd_top - TAP_INSET
    script.rect("nsd", inset, top_low, geo.width - inset, top_high)
    script.rect("psd", inset, TAP_INSET, geo.width - inset, geo.vss_top - TAP_INSET)
    strips = (((top_low + top_high) / 2, "nsc", well_tap_positions(geo)),
              (geo.vss_top / 2, "psc", tap_positions(geo)))
    for y, contact, positions in strips:
        for x in positions:
            script.rect("li", x - 0.225, y - 0.085, x + 0.225, y + 0.085)
            script.rect(contact, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            script.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
