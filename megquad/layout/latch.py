# ----------------------------------------------------------------
# latch.py: divider latch, origin at the input pass gate
# ----------------------------------------------------------------
from megquad.layout.devices import Placed
from megquad.layout.geometry import STRIPE_HALF, snap
from megquad.layout.straps import gate_bar, gate_column, stripe_via, stripes_m1, to_rail, via1


def parts(geo):
    x1, x2, x3, x4 = geo.latch_columns
    devices = geo.devices
    n_low = snap(geo.nt - devices["latch_inv_nfet"].finger)
    return {
        "pass_n": Placed(devices["latch_pass_nfet"], x1, n_low),
        "pass_p": Placed(devices["latch_pass_pfet"], x1, geo.pb),
        "inv1_n": Placed(devices["latch_inv_nfet"], x2, n_low),
        "inv1_p": Placed(devices["latch_inv_pfet"], x2, geo.pb),
        "inv2_n": Placed(devices["latch_inv_nfet"], x3, n_low),
        "inv2_p": Placed(devices["latch_inv_pfet"], x3, geo.pb),
        "back_n": Placed(devices["latch_pass_nfet"], x4, n_low),
        "back_p": Placed(devices["latch_pass_pfet"], x4, geo.pb),
    }


def taps(geo):
    """Riser x and start y of every latch port, from the latch origin."""
    placed = parts(geo)
    x1, x2, x3, x4 = geo.latch_columns
    low_pad = placed["pass_n"].pad_y("bottom")
    high_pad = placed["pass_p"].pad_y("top")
    return {
        "CK_n":  (snap(x1 - 0.70), low_pad),
        "D":     (snap(x1 - 0.22), snap(geo.pb + 1.5)),
        "CKB_p": (snap(x1 + 0.45), high_pad),
        "QB":    (placed["inv1_p"].stripe(1), placed["inv1_p"].y1),
        "Q":     (placed["inv2_p"].stripe(1), placed["inv2_p"].y1),
        "CK_p":  (snap(x4 + 0.45), high_pad),
        "CKB_n": (snap(x4 + 0.95), low_pad),
    }


def draw(geo, script):
    placed = parts(geo)
    ports = taps(geo)

    script.comment("devices")
    for part in placed.values():
        part.draw(script)
        stripes_m1(script, part)

    script.comment("pass gates, joined across the gap")
    for name in ("pass", "back"):
        n, p = placed[f"{name}_n"], placed[f"{name}_p"]
        for index in range(2):
            x = n.stripe(index)
            script.rect("m1", x - STRIPE_HALF, n.y1, x + STRIPE_HALF, p.y0)

    script.comment("pass gate contacts")
    for name, side in (("pass", "in"), ("back", "out")):
        n, p = placed[f"{name}_n"], placed[f"{name}_p"]
        y = p.pad_y("top")
        script.rect("m1", p.x - 0.145, y - 0.115, p.x + 0.61, y + 0.215)
        via1(script, p.x + 0.45, y + 0.05)
        y = n.pad_y("bottom")
        reach = p.x - 0.86 if side == "in" else p.x + 1.11
        script.rect("m1", min(reach, n.x - 0.145), y - 0.175, max(reach, n.x + 0.145), y + 0.115)
        via1(script, n.x - 0.70 if side == "in" else n.x + 0.95, y - 0.03, vertical=False)

    script.comment("inverters")
    for name in ("inv1", "inv2"):
        n, p = placed[f"{name}_n"], placed[f"{name}_p"]
        gate_column(script, geo, n.x)
        to_rail(script, geo, p.stripe(0), "p", low=p.y1)
        to_rail(script, geo, n.stripe(0), "n", low=n.y0)
        stripe_via(script, p, 1, high=p.y1)
        stripe_via(script, n, 1)
        script.rect("m2", p.stripe(1) - STRIPE_HALF, n.y1, p.stripe(1) + STRIPE_HALF, p.y0)

    script.comment("X into the first inverter")
    gate_bar(script, geo, placed["pass_n"].stripe(1) - STRIPE_HALF, placed["inv1_n"].x + 0.145)

    script.comment("QB into the second inverter")
    inv1, inv2 = placed["inv1_n"], placed["inv2_n"]
    gate_bar(script, geo, inv2.stripe(0) - 0.16, inv2.x + 0.145)
    script.rect("m2", inv1.stripe(1) - STRIPE_HALF, geo.out_low, inv2.stripe(0) + STRIPE_HALF,
                geo.out_high)
    via1(script, inv2.stripe(0), geo.gap_mid)

    script.comment("Q into the feedback gate")
    back = placed["back_n"]
    script.rect("m2", inv2.stripe(1) - STRIPE_HALF, geo.out_low, back.stripe(0) + STRIPE_HALF,
                geo.out_high)
    via1(script, back.stripe(0), geo.gap_mid)

    script.comment("X back from the feedback gate")
    low = 3.85
    for name in ("pass_n", "back_n"):
        part = placed[name]
        x = part.stripe(1)
        y = snap(part.y0 + 0.5)
        via1(script, x, y)
        script.rect("m2", x - STRIPE_HALF, low, x + STRIPE_HALF, y)
    script.rect("m2", placed["pass_n"].stripe(1) - STRIPE_HALF, low,
                placed["back_n"].stripe(1) + STRIPE_HALF, low + 0.30)

    script.comment("D")
    x, y = ports["D"]
    via1(script, x, y)
