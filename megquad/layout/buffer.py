# ----------------------------------------------------------------
# buffer.py: inverter stages, feedback resistors and the phase buffer
# ----------------------------------------------------------------
from megquad.layout.devices import Placed
from megquad.layout.geometry import (
    HEAD_PATCH, PIN_HEIGHT, PLATE_HALF, RISER, STRIPE_HALF, VIA, VIA_SPAN, snap)
from megquad.layout.straps import gate_bar, gate_column, stripe_via, stripes_m1, to_rail, via1, via2

# ----------------------------------------------------------------
# Stages, origin at the stage centre
# ----------------------------------------------------------------


def stage_cell(stage):
    kind = "fb_inverter" if stage["feedback"] else "inverter"
    return f"{kind}_{stage['number']}"


def stage_cells(geo):
    return [stage_cell(stage) for stage in geo.stages]


def stage_parts(geo, number):
    n = geo.stage(number, "n")
    p = geo.stage(number, "p")
    return Placed(n, 0.0, snap(geo.nt - n.finger)), Placed(p, 0.0, geo.pb)


def stage_input(geo, number):
    """Input via x, above the first source stripe."""
    n, _ = stage_parts(geo, number)
    return n.stripe(0)


def stage_output(geo, number):
    """Left x of the output bar, at the first drain stripe."""
    n, _ = stage_parts(geo, number)
    return snap(n.stripe(1) - STRIPE_HALF)


def draw_stage(geo, script, number):
    n, p = stage_parts(geo, number)
    fingers = n.device.fingers

    script.comment("devices")
    n.draw(script)
    p.draw(script)
    stripes_m1(script, n)
    stripes_m1(script, p)

    script.comment("gates")
    if fingers == 1:
        gate_column(script, geo, n.x)
    else:
        low, high = n.gate(0) - 0.165, n.gate(fingers - 1) + 0.165
        script.rect("poly", low, geo.nt + 0.10, high, geo.pb - 0.10)
        script.rect("li", low, geo.nt + 0.19, high, geo.pb - 0.235)
    tie = snap(n.left - 0.35) if fingers > 1 and number in geo.slot_stages() else None
    start = stage_input(geo, number) - 0.16 if tie is None else tie - 0.1
    gate_bar(script, geo, start, n.gate(fingers - 1) + 0.145)
    if fingers > 1:
        # The generator contacts each finger's gate at one end only,
        # alternating between the gap and the rail side. The rail-side
        # contacts are tied back to the gap through the well gap on the
        # left, so that both rows of contacts are driven.
        for part, side in ((p, "top"), (n, "bottom")):
            gates = [snap(part.x + x) for x in part.device.pad_gates(side)]
            y = part.pad_y(side)
            left = gates[0] - 0.2 if tie is None else tie - 0.1
            script.rect("m1", left, y - 0.115, gates[-1] + 0.2, y + 0.115)
        if tie is not None:
            script.rect("m1", tie - 0.1, n.pad_y("bottom") - 0.115, tie + 0.1,
                        p.pad_y("top") + 0.115)
    if number > 1:
        via1(script, stage_input(geo, number), geo.gap_mid)

    script.comment("sources")
    for index in range(0, fingers + 1, 2):
        x = n.stripe(index)
        if fingers == 1:
            to_rail(script, geo, x, "p", low=p.y1)
            to_rail(script, geo, x, "n", low=n.y0)
            continue
        stripe_via(script, p, index, low=max(p.y0, p.y1 - VIA_SPAN))
        stripe_via(script, n, index, high=min(n.y1, n.y0 + VIA_SPAN))
        to_rail(script, geo, x, "p", layer="m2", low=p.y1)
        to_rail(script, geo, x, "n", layer="m2", low=n.y0)
        script.rect("via1", x - STRIPE_HALF, geo.vdd_bottom + 0.17, x + STRIPE_HALF, geo.vdd_top - 0.17)
        script.rect("via1", x - STRIPE_HALF, 0.17, x + STRIPE_HALF, geo.vss_top - 0.17)

    script.comment("drains")
    for index in range(1, fingers + 1, 2):
        x = n.stripe(index)
        stripe_via(script, p, index, high=min(p.y1, p.y0 + VIA_SPAN))
        stripe_via(script, n, index, low=max(n.y0, n.y1 - VIA_SPAN))
        script.rect("m2", x - STRIPE_HALF, n.y1, x + STRIPE_HALF, p.y0)
    last = n.stripe(fingers if fingers % 2 else fingers - 1)
    script.rect("m2", stage_output(geo, number), geo.out_low, last + STRIPE_HALF, geo.out_high)

    if number == len(geo.stages):
        script.comment("output plate")
        script.rect("m3", -PLATE_HALF, PIN_HEIGHT, PLATE_HALF, geo.out_high)
        half = PLATE_HALF - 0.1
        script.rect("via2", -half, geo.out_low + 0.1, half, geo.out_high - 0.1)

    if geo.stages[number - 1]["feedback"]:
        draw_feedback(geo, script, number, n, p)


def draw_feedback(geo, script, number, n, p):
    """Resistor from Y to A in its well gap: after stage 2, before the
    last stage."""
    last = number == len(geo.stages)
    slot = number if last else number + 1
    x = snap(geo.resistor_x(slot) - geo.stage_x[number - 1])
    low_head = snap(sum(geo.head_low) / 2)
    high_head = snap(sum(geo.head_high) / 2)

    script.comment("feedback resistor")
    script.place("feedback_resistor", x, geo.res_centre)
    for y in (low_head, high_head):
        script.rect("m1", x - 0.15, y - HEAD_PATCH, x + 0.15, y + HEAD_PATCH)
        via1(script, x, y)

    if not last:
        script.comment("resistor to Y through the gap, to A over the pfet")
        script.rect("m2", x - STRIPE_HALF, low_head, x + STRIPE_HALF, geo.out_high)
        script.rect("m2", stage_output(geo, number), geo.out_low, x + STRIPE_HALF, geo.out_high)
        route = snap(max(p.y1, geo.head_high[1]) + 0.35)
        input_x = stage_input(geo, number)
        script.rect("m2", x - STRIPE_HALF, high_head, x + STRIPE_HALF, route + 0.15)
        script.rect("m2", input_x - STRIPE_HALF, route - 0.15, x + STRIPE_HALF, route + 0.15)
        script.rect("m2", input_x - STRIPE_HALF, geo.gap_mid, input_x + STRIPE_HALF, route + 0.15)
        return

    script.comment("resistor to A through the gap")
    script.rect("m2", x - STRIPE_HALF, geo.out_low, x + STRIPE_HALF, high_head)
    gate_bar(script, geo, x - 0.16, stage_input(geo, number))

    script.comment("resistor to Y under the nfet")
    via_x = x
    script.rect("m2", via_x - RISER / 2, low_head - 0.3, via_x + RISER / 2, low_head + 0.3)
    via2(script, via_x, low_head)
    script.rect("m3", via_x - 0.2, low_head - 0.2, 0, low_head + 0.2)


# ----------------------------------------------------------------
# Buffer, origin at the first stage
# ----------------------------------------------------------------


def draw(geo, script):
    script.comment("stages")
    for stage, x in zip(geo.stages, geo.stage_x):
        script.place(stage_cell(stage), x, 0)

    script.comment("stage to stage")
    for number in range(2, len(geo.stages) + 1):
        left = geo.stage_x[number - 2] + stage_output(geo, number - 1)
        right = geo.stage_x[number - 1] + stage_input(geo, number) + VIA / 2
        script.rect("m2", left, geo.out_low, right, geo.out_high)
