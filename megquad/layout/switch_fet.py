# ----------------------------------------------------------------
# switch_fet.py: one switch from the kit's nfet generator
# ----------------------------------------------------------------
from megquad.layout.geometry import GRID, STRIPE_HALF, um

# Half width of a split via1 column, inside the stripe's metal1
VIA1_HALF = 0.10


def draw(geo, script):
    parameters = f"w {geo.finger:g} l {geo.length:g} nf {geo.fingers} m 1 guard 0"
    if geo.generator_extra:
        parameters += f" {geo.generator_extra}"
    space = geo.namespace
    script.comment("kit generator")
    script.raw("box values 0 0 0 0")
    script.raw(f"set parameters [dict merge [{space}::{geo.device}_defaults] {{{parameters}}}]")
    script.raw(f"{space}::{geo.device}_draw $parameters")
    script.raw("select top cell")
    script.raw(f"set expected {um(geo.diff_edge)}")
    script.raw("set drawn [magic::i2u [lindex [box values] 2]]")
    script.raw("if {abs($drawn - $expected) > 0.001} {")
    script.raw("    error \"generator half width $drawn um, straps drawn for $expected um\"")
    script.raw("}")

    script.comment("gate contacts of the generator")
    script.raw(f"proc gate_contact {{x y {{probe {um(GRID)}}}}} {{")
    script.raw("    box_um [expr {$x - $probe}] [expr {$y - $probe}] [expr {$x + $probe}] [expr {$y + $probe}]")
    script.raw("    select clear")
    script.raw("    select area pc")
    script.raw("    set found [expr {[lindex [what -list] 0] ne \"\"}]")
    script.raw("    select clear")
    script.raw("    return $found")
    script.raw("}")
    drawn = " ".join(f"{um(x)} {um(y)}" for x, y in geo.generator_pads)
    added = " ".join(f"{um(x)} {um(y)}" for x, y in geo.added_pads)
    script.raw(f"foreach {{x y}} {{{drawn}}} {{")
    script.raw("    if {![gate_contact $x $y]} {error \"no generator gate contact at $x $y um\"}")
    script.raw("}")
    if geo.added_pads:
        script.raw(f"foreach {{x y}} {{{added}}} {{")
        script.raw("    if {[gate_contact $x $y]} {error \"generator gate contact at $x $y um, straps add one there\"}")
        script.raw("}")
        draw_added_pads(geo, script)

    draw_stripes(geo, script)

    script.comment("spines")
    script.rect("m2", -geo.stripe_edge, geo.spine_low, geo.stripe_edge, geo.spine_high)
    script.rect("m2", -geo.stripe_edge, -geo.spine_high, geo.stripe_edge, -geo.spine_low)

    script.comment("gate frame")
    script.rect("m1", -geo.frame_out, geo.gate_low, geo.frame_out, geo.gate_high)
    script.rect("m1", -geo.frame_out, -geo.gate_high, geo.frame_out, -geo.gate_low)
    for side in (-1, 1):
        script.rect("m1", side * geo.frame_in, -geo.gate_high, side * geo.frame_out, geo.gate_high)


def draw_added_pads(geo, script):
    script.comment("gate contacts at the other end")
    cut, poly, li = geo.pad_cut / 2, geo.pad_poly / 2, geo.pad_li / 2
    line = geo.length / 2
    for x, y in geo.added_pads:
        end = geo.half_finger if y > 0 else -geo.half_finger
        script.rect("poly", x - line, end, x + line, y)
        script.rect("mcon", x - cut, y - cut, x + cut, y + cut)
        script.rect("pc", x - cut, y - cut, x + cut, y + cut)
        script.rect("poly", x - poly, y - poly, x + poly, y + poly)
        script.rect("li", x - li, y - cut, x + li, y + cut)


def draw_stripes(geo, script):
    """Via1 and metal2 from each stripe to its spine, even stripes up and
    odd ones down. Split vias sit on the stripe's half towards its spine,
    inside the metal1 that the generator drew over the contacts."""
    script.comment("source and drain stripes")
    for index, x in enumerate(geo.stripes):
        x0, x1 = x - STRIPE_HALF, x + STRIPE_HALF
        if geo.split_vias:
            sign = 1 if index % 2 == 0 else -1
            script.rect("via1", x - VIA1_HALF, sign * geo.via_gap, x + VIA1_HALF, sign * geo.via_half)
            script.rect("m2", x0, sign * geo.via_gap, x1, sign * geo.spine_high)
            continue
        script.rect("m1", x0, -geo.half_finger, x1, geo.half_finger)
        script.rect("via1", x0, -geo.via_half, x1, geo.via_half)
        if index % 2 == 0:
            script.rect("m2", x0, -geo.via_half, x1, geo.spine_high)
        else:
            script.rect("m2", x0, -geo.spine_high, x1, geo.via_half)
