# ----------------------------------------------------------------
# switch_pair.py: two switches mirrored about the line channel
# ----------------------------------------------------------------


def draw(geo, script):
    script.comment("switches")
    script.place("switch_fet", 0, geo.center)
    script.place("switch_fet", 0, -geo.center, "v")

    script.comment("port landings")
    edge = geo.stripe_edge
    script.rect("m2", -edge, geo.center + geo.spine_low, edge, geo.bus_high)
    script.rect("m2", -edge, -geo.center - geo.spine_low, edge, -geo.bus_high)

    script.comment("gate frame")
    inner = geo.center - geo.gate_high
    for side in (-1, 1):
        script.rect("m1", side * geo.frame_in, -inner, side * geo.frame_out, inner)
        script.rect("m1", side * geo.frame_in, -geo.center - geo.gate_high,
                    side * geo.frame_out, -geo.bus_high)
