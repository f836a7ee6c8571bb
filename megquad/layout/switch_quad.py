# ----------------------------------------------------------------
# switch_quad.py: four pairs on shared port buses and line tracks
# ----------------------------------------------------------------
from megquad import kits
from megquad.layout.geometry import COLUMNS
from megquad.layout.straps import bus_stack, drop_pieces

# Cell of each quad
CELLS = {"left": "switch_quad", "right": "switch_quad_right"}


def columns(side):
    """Pair columns of one quad from its port edge inwards.

    The right quad holds at position j the phase of the left quad's
    position 3 - j. With the right quad mirrored, the two columns of a
    phase then lie one quad pitch apart, every phase trunk has the same
    length, and each is fed at its middle.
    """
    if side == "left":
        return COLUMNS
    if side != "right":
        raise KeyError(f"no quad side '{side}'")
    left = [kits.PHASE_MAP["left"][kind][slot] for _, kind, slot in COLUMNS]
    by_phase = {kits.PHASE_MAP["right"][kind][slot]: (name, kind, slot)
                for name, kind, slot in COLUMNS}
    if sorted(by_phase) != sorted(left):
        raise ValueError("the two quads of the phase map hold different phases")
    return tuple(by_phase[phase] for phase in reversed(left))


def draw_column_lines(geo, script, x, kind):
    """Line taps of one pair. Straight pairs stay on their own side of the
    channel, crossed pairs swap sides through half-width drops."""
    edge = geo.stripe_edge
    low, high = geo.track_low, geo.channel
    if kind == "straight":
        script.rect("m2", x - edge, low, x + edge, high)
        script.via("via2", x - edge, low, x + edge, high)
        script.rect("m2", x - edge, -high, x + edge, -low)
        script.via("via2", x - edge, -high, x + edge, -low)
        return
    clear = 0.30
    for x0, x1 in drop_pieces(x - edge, x - low):
        script.rect("m2", x0, -high + clear, x1, high)
        script.via("via2", x0, -high + clear, x1, -low)
    for x0, x1 in drop_pieces(x + low, x + edge):
        script.rect("m2", x0, -high, x1, high - clear)
        script.via("via2", x0, low, x1, high - clear)


def draw(geo, script, columns=COLUMNS):
    edge = geo.stripe_edge
    script.comment("pairs")
    for index in range(len(columns)):
        script.place("switch_pair", geo.column_center(index), 0)

    script.comment("port buses")
    for sign in (1, -1):
        bus_stack(script, 0, sign * geo.bus_low, geo.quad_width, sign * geo.bus_high)
        for index in range(len(columns)):
            x = geo.column_center(index)
            script.via("via2", x - edge, sign * geo.bus_low, x + edge, sign * geo.bus_high)

    script.comment("line tracks")
    start = geo.column_center(0) - edge
    for sign in (1, -1):
        bus_stack(script, start, sign * geo.track_low, geo.quad_width, sign * geo.channel,
                  sign * geo.m5_track_low, sign * geo.channel)
    for index, (_, kind, _) in enumerate(columns):
        draw_column_lines(geo, script, geo.column_center(index), kind)


def draw_right(geo, script):
    draw(geo, script, columns("right"))
