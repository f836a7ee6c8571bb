# ----------------------------------------------------------------
# nor2.py: phase gate, origin at input A
# ----------------------------------------------------------------
from megquad.layout.devices import Placed
from megquad.layout.geometry import STRIPE_HALF, snap
from megquad.layout.straps import gate_bar, gate_column, stripes_m1, to_rail, via1


def parts(geo):
    devices = geo.devices
    x_a, x_b = 0.0, geo.nor_pitch
    n_low = snap(geo.nt - devices["nor_a_nfet"].finger)
    return {
        "a_n": Placed(devices["nor_a_nfet"], x_a, n_low),
        "b_n": Placed(devices["nor_b_nfet"], x_b, n_low),
        "a_p": Placed(devices["nor_a_pfet"], x_a, geo.pb),
        "b_p": Placed(devices["nor_b_pfet"], x_b, geo.pb),
    }


def taps(geo):
    placed = parts(geo)
    return {
        "A": (snap(placed["a_n"].x - 0.45), geo.gap_mid),
        "B": (placed["b_p"].x, snap(placed["b_p"].pad_y("top") + 0.17)),
    }


def output(geo):
    """Right end x of the output, from the NOR origin."""
    return snap(parts(geo)["b_p"].stripe(1) + STRIPE_HALF)


def draw(geo, script):
    placed = parts(geo)
    a_n, b_n, a_p, b_p = placed["a_n"], placed["b_n"], placed["a_p"], placed["b_p"]
    inputs = taps(geo)

    script.comment("devices")
    for part in placed.values():
        part.draw(script)
        stripes_m1(script, part)

    script.comment("gate poly across the gap")
    gate_column(script, geo, a_n.x)
    script.rect("poly", b_n.x - 0.075, geo.nt + 0.10, b_n.x + 0.075, geo.pb - 0.10)

    script.comment("supplies")
    to_rail(script, geo, a_p.stripe(0), "p", low=a_p.y1)
    to_rail(script, geo, a_n.stripe(0), "n", low=a_n.y0)
    to_rail(script, geo, b_n.stripe(1), "n", low=b_n.y0)

    script.comment("series node of the pfets")
    script.rect("m1", a_p.stripe(1) - STRIPE_HALF, a_p.y0, b_p.stripe(0) + STRIPE_HALF, a_p.y1)

    script.comment("output")
    script.rect("m1", a_n.stripe(1) - STRIPE_HALF, a_n.y0, b_n.stripe(0) + STRIPE_HALF, a_n.y1)
    left = b_n.stripe(0) - STRIPE_HALF
    script.rect("m1", left, geo.nt + 0.14, output(geo), geo.pb - 0.14)
    script.rect("m1", left, geo.nt, b_n.stripe(0) + STRIPE_HALF, geo.nt + 0.14)
    script.rect("m1", b_p.stripe(1) - STRIPE_HALF, geo.pb - 0.14, b_p.stripe(1) + STRIPE_HALF, geo.pb)

    script.comment("input A")
    x, y = inputs["A"]
    gate_bar(script, geo, x - 0.16, a_n.x + 0.145)
    via1(script, x, y)

    script.comment("input B")
    x, y = inputs["B"]
    pad = b_p.pad_y("top")
    script.rect("m1", x - 0.16, pad - 0.115, x + 0.16, pad + 0.245)
    via1(script, x, y)
