# ----------------------------------------------------------------
# gyrator_core.py: clock generator, switch quads and phase routes
# ----------------------------------------------------------------
from megquad import kits
from megquad.layout import clock_gen, switch_quads
from megquad.layout.geometry import ClockGeometry, SwitchGeometry, snap, um
from megquad.layout.straps import via1

# Pins of the top cell in schematic order
PINS = ("CKP", "CKN", "P1P", "P1N", "L1P", "L1N", "L2P", "L2N", "P2P", "P2N", "VDD", "VSS")

# Phase routes (um)
ROUTE         = 1.60
JOG_SPACE     = 0.50
JOG_CLEAR     = 0.40
RING_CLEAR    = 0.40
GROUND_TIE    = 2.00

# n-well moat between the cells (um)
MOAT_CLEAR    = 0.34
MOAT_TAP      = 0.80
MOAT_STRAP    = 0.80
MOAT_OFFSET   = 0.80


class CoreGeometry:
    """Placement of the two cells and the course of every phase route.

    The clock generator is placed upside down, so that its phase plates
    face the trunks of the quads above it. Every route climbs on metal4
    from its plate, jogs on metal3 in the channel between the cells and
    climbs again on metal4 to the middle of its trunk. The buffers sit
    at twice the pair pitch, which makes every jog 1.5 pair pitches
    long, and every upper climb runs on to the top trunk, so the four
    routes hold the same metal on each layer and the same vias.
    """

    def __init__(self, kit_name):
        self.clock = clock = ClockGeometry(kit_name)
        self.switch = switch = SwitchGeometry(kit_name)

        # clock generator, origin of the flipped cell at its top edge
        self.clock_y = clock.height
        plates = clock_gen.output_x(clock)
        feeds = switch_quads.trunk_feeds(switch)
        plate_mid = (min(plates.values()) + max(plates.values())) / 2
        feed_mid = (min(x for x, _, _ in feeds.values()) + max(x for x, _, _ in feeds.values())) / 2
        self.quads_x = snap(plate_mid - feed_mid)

        # jog levels, the fewest that keep overlapping jogs apart
        self.plates = plates
        self.risers = {phase: snap(self.quads_x + feeds[phase][0]) for phase in kits.PHASES}
        self.levels = self.assign_levels()
        count = max(self.levels.values()) + 1
        first = self.clock_y + JOG_CLEAR + ROUTE / 2
        self.level_y = [snap(first + index * (ROUTE + JOG_SPACE)) for index in range(count)]

        # switch quads above the channel
        top_jog = self.level_y[-1] + ROUTE / 2
        self.quads_y = snap(top_jog + RING_CLEAR - switch.ring_bottom)
        self.trunks = {phase: (snap(self.quads_y + low), snap(self.quads_y + high))
                       for phase, (_, low, high) in feeds.items()}
        self.riser_top = snap(self.quads_y + switch.trunks[0][1])

        self.left = min(0.0, self.quads_x)
        self.right = max(clock.width, self.quads_x + switch.width)

    def jog_span(self, phase):
        x0, x1 = sorted((self.plates[phase], self.risers[phase]))
        return x0 - ROUTE / 2, x1 + ROUTE / 2

    def assign_levels(self):
        levels = {}
        for phase in kits.PHASES:
            x0, x1 = self.jog_span(phase)
            level = 0
            while any(levels[other] == level and
                      x0 < self.jog_span(other)[1] + JOG_SPACE and
                      self.jog_span(other)[0] - JOG_SPACE < x1
                      for other in levels):
                level += 1
            levels[phase] = level
        return levels

    def moat(self):
        """n-well strip across the whole core between the clock generator's
        ground rail and the quads' ring, tied to VDD at its right end.

        It stops the substrate between the two cells, so the clock chain's
        substrate noise reaches the switches only through the ground metal.
        Magic's substrate network of each cell then stays apart from the
        other's, which cut the matrix factor time of an extracted transient
        by about 40%.
        """
        low = snap(self.clock_y + MOAT_CLEAR)
        high = snap(self.quads_y + self.switch.ring_bottom - MOAT_CLEAR)
        return self.left, low, self.right, high

    def moat_tap(self):
        """Centre of the moat's n-tap, right of the clock generator, where
        the VDD strap climbs from the end of the supply rail."""
        _, low, _, high = self.moat()
        return snap(self.clock.width + MOAT_OFFSET + MOAT_STRAP / 2), snap((low + high) / 2)

    def moat_strap(self):
        """Metal2 from the end of the VDD rail up to the moat's tap."""
        rail = self.clock_box(("metal2", 0, self.clock.vdd_bottom, self.clock.width,
                               self.clock.vdd_top))
        x, y = self.moat_tap()
        half = MOAT_STRAP / 2
        return [("m2", rail[3] - half, rail[2], x + half, rail[4]),
                ("m2", x - half, rail[2], x + half, y + half)]

    def clock_box(self, box):
        """A box of the clock generator in core coordinates."""
        layer, x0, y0, x1, y1 = box
        return layer, x0, snap(self.clock_y - y1), x1, snap(self.clock_y - y0)

    def quads_box(self, box):
        """A box of the switch quads in core coordinates."""
        layer, x0, y0, x1, y1 = box
        return (layer, snap(self.quads_x + x0), snap(self.quads_y + y0),
                snap(self.quads_x + x1), snap(self.quads_y + y1))

    def route(self, phase):
        """Metal boxes of one phase route, plate to trunk, and its vias."""
        half = ROUTE / 2
        plate = self.clock_box(clock_gen.pin_boxes(self.clock)[phase])
        plate_low, plate_high = plate[2], plate[4]
        x_plate, x_riser = self.plates[phase], self.risers[phase]
        y_jog = self.level_y[self.levels[phase]]
        low, high = self.trunks[phase]
        x0, x1 = self.jog_span(phase)
        metal = [
            ("m4", x_plate - half, plate_low, x_plate + half, y_jog + half),
            ("m3", x0, y_jog - half, x1, y_jog + half),
            ("m4", x_riser - half, y_jog - half, x_riser + half, self.riser_top),
            ("m3", x_riser - half, low, x_riser + half, high),
        ]
        vias = [
            ("via3", x_plate - half, plate_low, x_plate + half, plate_high),
            ("via3", x_plate - half, y_jog - half, x_plate + half, y_jog + half),
            ("via3", x_riser - half, y_jog - half, x_riser + half, y_jog + half),
            ("via3", x_riser - half, low, x_riser + half, high),
            ("via2", x_riser - half, low, x_riser + half, high),
        ]
        return metal, vias

    def route_metal(self, phase):
        """Drawn length of each layer of one route, along its centre line."""
        lengths = {}
        for layer, x0, y0, x1, y1 in self.route(phase)[0]:
            lengths[layer] = lengths.get(layer, 0.0) + max(x1 - x0, y1 - y0)
        return {layer: round(value, 3) for layer, value in lengths.items()}

    def pin_boxes(self):
        boxes = {}
        for name, box in clock_gen.pin_boxes(self.clock).items():
            if name in PINS:
                boxes[name] = self.clock_box(box)
        for name, box in switch_quads.pin_boxes(self.switch).items():
            if name in PINS and name != "VSS":
                boxes[name] = self.quads_box(box)
        return {name: boxes[name] for name in PINS}

    def label_boxes(self):
        """Inner nets labelled for the benches: phases at the trunk feeds
        and the latch outputs."""
        boxes = {}
        for phase in kits.PHASES:
            boxes[phase] = self.quads_box(switch_quads.pin_boxes(self.switch)[phase])
        for name, box in clock_gen.state_boxes(self.clock).items():
            boxes[name] = self.clock_box(box)
        return boxes

    def ground_tie(self):
        """Metal1 tie from the clock generator's ground rail to the ring,
        one only, so that the ground net holds no loop between the cells."""
        rail = self.clock_box(("metal1", 0, 0, self.clock.width, self.clock.vss_top))
        ring_bottom = snap(self.quads_y + self.switch.ring_bottom)
        left = max(rail[1], self.quads_x)
        right = min(rail[3], snap(self.quads_x + self.switch.width))
        middle = snap((left + right) / 2)
        # The tie overlaps only the upper half of the rail, clear of the
        # stripes that leave the rail's far edge, and stays under 3 um wide,
        # where metal1 counts as wide and needs 0.28 um to every stripe.
        return (snap(middle - GROUND_TIE / 2), snap((rail[2] + rail[4]) / 2),
                snap(middle + GROUND_TIE / 2), snap(ring_bottom + 0.3))


def draw(core, script):
    script.comment("cells")
    script.place("clock_gen", 0, core.clock_y, "v")
    script.place("switch_quads", core.quads_x, core.quads_y)

    for phase in kits.PHASES:
        script.comment(f"phase route {phase}")
        metal, vias = core.route(phase)
        for box in metal:
            script.rect(*box)
        for layer, x0, y0, x1, y1 in vias:
            script.via(layer, x0, y0, x1, y1)

    script.comment("n-well moat and its tap")
    script.rect("nwell", *core.moat())
    x, y = core.moat_tap()
    half = MOAT_TAP / 2
    script.rect("nsd", x - half, y - half, x + half, y + half)
    script.rect("li", x - 0.2, y - half + 0.1, x + 0.2, y + half - 0.1)
    for dy in (-0.18, 0.18):
        script.rect("nsc", x - 0.085, y + dy - 0.085, x + 0.085, y + dy + 0.085)
        script.rect("mcon", x - 0.085, y + dy - 0.085, x + 0.085, y + dy + 0.085)
    script.rect("m1", x - 0.2, y - half + 0.1, x + 0.2, y + half - 0.1)
    via1(script, x, y)
    for box in core.moat_strap():
        script.rect(*box)

    script.comment("ground tie")
    script.rect("m1", *core.ground_tie())

    script.comment("pins")
    for index, (name, box) in enumerate(core.pin_boxes().items(), start=1):
        script.pin(name, index, *box)

    script.comment("inner nets")
    for name, (layer, x0, y0, x1, y1) in core.label_boxes().items():
        script.raw(f"box_um {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        script.raw(f"label {name} c {layer}")
