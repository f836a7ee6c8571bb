# ----------------------------------------------------------------
# switch_quad.py: four pairs on shared port buses and line tracks
# ----------------------------------------------------------------
from megquad.layout.geometry import COLUMNS
from megquad.layout.straps import bus_stack, drop_pieces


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


def draw(geo, script):
    edge = geo.stripe_edge
    script.comment("pairs")
    for index in range(len(COLUMNS)):
        script.place("switch_pair", geo.column_center(index), 0)

    script.comment("port buses")
    for sign in (1, -1):
        bus_stack(script, 0, sign * geo.bus_low, geo.quad_width, sign * geo.bus_high)
        for index in range(len(COLUMNS)):
            x = geo.column_center(index)
            script.via("via2", x - edge, sign * geo.bus_low, x + edge, sign * geo.bus_high)

    script.comment("line tracks")
    start = geo.column_center(0) - edge
    for sign in (1, -1):
        bus_stack(script, start, sign * geo.track_low, geo.quad_width, sign * geo.channel,
                  sign * geo.m5_track_low, sign * geo.channel)
    for index, (_, kind, _) in enumerate(COLUMNS):
        draw_column_lines(geo, script, geo.column_center(index), kind)
