# ----------------------------------------------------------------
# geometry.py: kit rules, strap sizes and cell coordinates
# ----------------------------------------------------------------
import math

from megquad import kits

GRID = 0.005

# ----------------------------------------------------------------
# Kit geometry
# ----------------------------------------------------------------

# What the kit's MOS generators draw (finger pitch, diffusion past the
# outer stripe, gate contact centre past the diffusion, and, for the
# clock devices at l 0.15, the stripe offset and pad shift of a
# one-finger device), then where the switch's gate bars sit, the poly,
# cut and li sizes of a gate pad, and the spacing rules its straps are
# drawn to.
# The SKY130 generator contacts the fingers of a multi-finger device at
# alternate ends, so the straps add a pad row at the other end. The
# SG13G2 generator contacts every finger at both ends and is asked for no
# vias, so the straps draw the via1 of every stripe on the stripe's
# metal1.
# Every device script checks the generator's drawing against the
# straps (diffusion edge and gate contacts of the switch, gate box of
# each clock device, resistor length).
# The full rule deck rebuilds the resistor implant at least 1.27 um wide
# and keeps it 0.525 um from n+ diffusion, which puts n-diffusion
# 0.785 um from the resistor poly.
KIT_GEOMETRY = {
    "sky130": {
        # MOS generators
        "namespace":      "sky130",
        "pitch":          0.48,
        "diff_end":       0.145,
        "contact":        0.22,
        "pad":            {"nfet": 0.275, "pfet": 0.32},
        "pad_shift":      {"nfet": 0.155, "pfet": 0.18},
        "gate_end":       0.13,
        "gate_ends":      "alternate",
        "generator_extra": "",

        # switch and its straps
        "switch_device":  "sky130_fd_pr__nfet_01v8",
        "pad_gap":        0.16,
        "pad_poly":       0.33,
        "pad_cut":        0.17,
        "pad_li":         0.33,
        "poly_space":     0.21,
        "via1_pitch":     0.32,
        "m1_space":       0.14,
        "m1_grow":        0.0,
        "m5_space":       1.60,
        "m5_width":       1.60,
        "split_vias":     False,
        "line_gap":       0.40,

        # substrate contacts on li, and a tap row along the line channel
        "tap_li":         True,
        "channel_taps":   True,

        # feedback resistor and wells of the clock generator
        "resistor":       "sky130_fd_pr__res_xhigh_po_0p35",
        "res_head":       2.16,
        "res_trim":       0.16,
        "res_half":       0.175,
        "nwell_space":    1.27,
        "nwell_over":     0.18,
        "diff_space":     0.27,
        "res_ndiff":      0.785,
    },
    # The GDS widens the metal1 of a stripe to 0.30 um round its 0.16 um
    # contacts, 0.02 um past the 0.26 um drawn in Magic. The generator's
    # gate pads are metal1 from 0.115 um past the finger end, 0.185 um
    # from the end of the stripe's metal1, where M1.b asks for 0.18 um.
    # At 6 GHz the metal of the fingers couples port to line across every
    # switch. Each stripe therefore takes its via1 cuts on the half towards
    # its own spine (split_vias), so the metal2 of source and drain never
    # runs side by side along a finger, and the two line tracks stand 2 um
    # apart on every metal (switch_quads on SG13G2: block report, section 2,
    # gives the loss of each step). Every switch lies within 10 um of the
    # guard ring, so no tap row runs along the line channel.
    "ihp-sg13g2": {
        "namespace":      "sg13g2",
        "pitch":          0.51,
        "diff_end":       0.15,
        "pad":            {"nfet": 0.22},
        "gate_ends":      "both",
        "generator_extra": "viasrc 0 viadrn 0 viagate 0",

        "switch_device":  "sg13_lv_nmos",
        "pad_gap":        0.115,
        "m1_space":       0.18,
        "m1_grow":        0.02,
        "m5_space":       0.40,
        "m5_width":       0.20,
        "split_vias":     True,
        "via_end":        0.18,
        "via_gap":        0.00,
        "line_gap":       2.00,

        "tap_li":         False,
        "channel_taps":   False,
    },
}

# ----------------------------------------------------------------
# Switch strap sizes (um)
# ----------------------------------------------------------------

STRIPE_HALF   = 0.13
GATE_BAR      = 0.36
FRAME_WIDTH   = 0.30
FRAME_GAP     = 0.40
SPINE_OFFSET  = 0.60
SPINE         = 0.50
BUS           = 2.50
LINE_TRACK    = 2.50
DROP_WIDTH    = 2.80
DROP_GAP      = 0.30
QUAD_GAP      = 2.00
TRUNK         = 1.00
TRUNK_GAP     = 0.30
TRUNK_OFFSET  = 0.40
RING          = 0.60
RING_GAP      = 0.40
VIA_INSET     = 0.10
VIA4_INSET    = 0.15

# Substrate contacts, one licon cut each
TAP_PITCH     = 5.00
TAP_CUT       = 0.17
TAP_LI_GROW   = 0.08

# Pair columns of a quad, from the port edge inwards
COLUMNS = (("S1", "straight", 0), ("X1", "crossed", 0),
           ("S2", "straight", 1), ("X2", "crossed", 1))

# ----------------------------------------------------------------
# Clock generator sizes (um)
# ----------------------------------------------------------------

VIA           = 0.26
VIA_PATCH     = 0.16
VIA2          = 0.28
RISER         = 0.30
GAP           = 0.90
RAIL          = 0.60
TAP_INSET     = 0.08
PAD_CLEAR     = 0.14
TRACK         = 0.40
TRACK_PITCH   = 1.00
TRACK_CLEAR   = 1.05
PLATE_HALF    = 0.80
PIN_HEIGHT    = 1.00
GROUND_STRAP  = 1.40
STRAP_VIA     = 1.00
VIA_SPAN      = 0.90
RES_BOTTOM    = 1.10
M2_SPACE      = 0.14
HEAD_PATCH    = 0.90
SLOT_MARGIN   = 0.64
TAP_SPAN      = 24.0
EDGE          = 0.60

# Buses of the divider, bottom track first
BUSES = ("CKP", "CKN", "M", "MB", "S", "SB")

# ----------------------------------------------------------------
# Units
# ----------------------------------------------------------------


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# ----------------------------------------------------------------
# Switch quads
# ----------------------------------------------------------------


def has_clock_layout(kit_name):
    """Whether the clock generator of a kit is drawn."""
    return kit_name in kits.CLOCK and "resistor" in KIT_GEOMETRY.get(kit_name, {})


def natural_pair_width(kit_name):
    """Least pitch of the pair columns: both gate frames and their gap."""
    rules = KIT_GEOMETRY[kit_name]
    fingers = kits.switch_size(kit_name)["fingers"]
    stripe_edge = snap(fingers / 2 * rules["pitch"]) + STRIPE_HALF
    frame_out = snap(snap(stripe_edge + rules["m1_grow"] + rules["m1_space"]) + FRAME_WIDTH)
    return snap(2 * frame_out + FRAME_GAP)


class SwitchGeometry:
    """Every coordinate of the switch quads, from the kit's switch size."""

    def __init__(self, kit_name):
        if kit_name not in KIT_GEOMETRY:
            raise NotImplementedError(f"no layout for kit '{kit_name}'")
        rules = KIT_GEOMETRY[kit_name]
        kit = kits.operating_point(kit_name)
        size = kits.switch_size(kit_name)

        self.device = rules["switch_device"]
        self.fingers = int(size["fingers"])
        self.finger = float(size["finger_um"])
        self.length = float(kit["length_um"])
        if self.fingers < 2:
            raise ValueError("a switch needs at least two fingers")

        # device and its straps, origin at the device centre
        pitch = rules["pitch"]
        self.half_finger = self.finger / 2
        self.stripes = [snap((k - self.fingers / 2) * pitch) for k in range(self.fingers + 1)]
        self.stripe_edge = self.stripes[-1] + STRIPE_HALF
        self.diff_edge = snap(self.stripes[-1] + rules["diff_end"])
        self.namespace = rules["namespace"]
        self.generator_extra = rules["generator_extra"]
        self.split_vias = rules["split_vias"]
        if self.split_vias:
            self.via_gap = rules["via_gap"]
            self.via_half = snap(self.half_finger - rules["via_end"])
        else:
            via_count = math.floor(self.finger / rules["via1_pitch"] + 1e-9)
            if via_count < 1:
                raise ValueError("finger too short for a via1 column")
            self.via_half = snap(via_count * rules["via1_pitch"] / 2)
        # The SKY130 generator contacts each finger at one end only, even
        # fingers at the bottom. A second pad row beyond its own gives
        # every finger a contact at both ends, fed by a poly line between
        # two pads. The SG13G2 generator draws both rows itself.
        self.gates = [snap((k - (self.fingers - 1) / 2) * pitch) for k in range(self.fingers)]
        self.pad_row = snap(self.half_finger + rules["pad"]["nfet"])
        self.gate_low = snap(self.half_finger + rules["pad_gap"])
        if rules["gate_ends"] == "both":
            self.generator_pads = [(x, end * self.pad_row) for x in self.gates for end in (-1, 1)]
            self.added_pads = []
            self.outer_row = self.pad_row
            self.gate_high = snap(self.gate_low + GATE_BAR)
        else:
            self.outer_row = snap(self.pad_row + rules["pad_poly"] + rules["poly_space"])
            self.pad_cut = rules["pad_cut"]
            self.pad_poly = rules["pad_poly"]
            self.pad_li = rules["pad_li"]
            ends = [1 if k % 2 else -1 for k in range(self.fingers)]
            self.generator_pads = [(x, end * self.pad_row) for x, end in zip(self.gates, ends)]
            self.added_pads = [(x, -end * self.outer_row) for x, end in zip(self.gates, ends)]
            self.gate_high = snap(self.gate_low + self.outer_row - self.pad_row + GATE_BAR)
        self.frame_in = snap(self.stripe_edge + rules["m1_grow"] + rules["m1_space"])
        self.frame_out = snap(self.frame_in + FRAME_WIDTH)
        self.spine_low = snap(self.half_finger + SPINE_OFFSET)
        self.spine_high = snap(self.spine_low + SPINE)

        # pair, origin at the channel centre
        self.track_low = snap(rules["line_gap"] / 2)
        self.channel = snap(self.track_low + LINE_TRACK)
        self.center = snap(self.channel + SPINE + self.spine_low)
        self.bus_low = snap(self.center + self.spine_low)
        self.bus_high = snap(self.bus_low + BUS)
        # The pairs sit at half the buffer pitch of the clock generator, so
        # that the four phase routes of gyrator_core come out equal.
        self.pair_width = natural_pair_width(kit_name)
        if has_clock_layout(kit_name):
            self.pair_width = snap(ClockGeometry(kit_name).slice_pitch / 2)

        # quad, origin at its port edge and channel centre
        self.quad_width = snap(len(COLUMNS) * self.pair_width)
        self.m5_track_low = snap(max(rules["m5_space"] / 2, self.track_low))
        if self.channel - self.m5_track_low < rules["m5_width"]:
            raise ValueError("line track too narrow for metal5")

        # block, origin at the lower left of the guard ring
        self.quad_left = snap(RING + RING_GAP)
        self.quad_right = snap(self.quad_left + 2 * self.quad_width + QUAD_GAP)
        self.width = snap(self.quad_right + RING_GAP + RING)
        self.trunk_top = snap(-self.bus_high - TRUNK_OFFSET)
        self.trunks = []
        for index in range(len(kits.PHASES)):
            top = snap(self.trunk_top - index * (TRUNK + TRUNK_GAP))
            self.trunks.append((snap(top - TRUNK), top))
        self.tap_bottom = self.trunks[-1][0]
        self.ring_top = snap(self.bus_high + RING_GAP + RING)
        self.ring_bottom = snap(self.tap_bottom - RING_GAP - RING)
        self.height = snap(self.ring_top - self.ring_bottom)

    def column_center(self, index):
        return snap((index + 0.5) * self.pair_width)


# ----------------------------------------------------------------
# Clock generator
# ----------------------------------------------------------------


class Device:
    """One device cell drawn by a kit generator, origin at its centre."""

    def __init__(self, name, kind, generator, finger, fingers, pads, length, rules):
        self.name = name
        self.kind = kind
        self.generator = generator
        self.finger = float(finger)
        self.fingers = int(fingers)
        self.length = float(length)
        self.top = pads in ("top", "both") or self.fingers > 1
        self.bottom = pads in ("bottom", "both") or self.fingers > 1
        pitch = rules["pitch"]
        if self.fingers == 1:
            self.stripes = [-rules["contact"], rules["contact"]]
            self.gates = [0.0]
        else:
            self.stripes = [snap((j - self.fingers / 2) * pitch) for j in range(self.fingers + 1)]
            self.gates = [snap((k - (self.fingers - 1) / 2) * pitch) for k in range(self.fingers)]
        self.half = snap(self.stripes[-1] + rules["diff_end"])
        self.pad = rules["pad"][kind]
        self.shift = 0.0
        if self.fingers == 1 and self.top != self.bottom:
            sign = -1 if self.top else 1
            self.shift = sign * rules["pad_shift"][kind]

    def parameters(self):
        return (f"w {self.finger:g} l {self.length:g} nf {self.fingers} m 1 guard 0 "
                f"topc {int(self.top)} botc {int(self.bottom)}")

    def pad_gates(self, side):
        """Gates with a contact on one side. The generator alternates the
        contacts of a multi-finger device, first finger at the bottom."""
        if self.fingers == 1:
            return list(self.gates) if getattr(self, side) else []
        first = 1 if side == "top" else 0
        return self.gates[first::2]

    def gate_box(self):
        half_length = self.length / 2
        return (self.gates[0] - half_length, self.shift - self.finger / 2,
                self.gates[-1] + half_length, self.shift + self.finger / 2)


class ClockGeometry:
    """Every coordinate of the clock generator, from the kit's sizes."""

    def __init__(self, kit_name):
        if not has_clock_layout(kit_name):
            raise NotImplementedError(f"no clock layout for kit '{kit_name}'")
        self.rules = rules = KIT_GEOMETRY[kit_name]
        kit = kits.operating_point(kit_name)
        self.clock = clock = kits.clock_size(kit_name)
        self.length = float(kit["length_um"])
        self.nfet = kit["switch"]
        self.pfet = kit["pfet"]
        self.resistor = clock["feedback"]["device"]
        self.res_length = float(clock["feedback"]["length_um"])
        if self.resistor != rules["resistor"]:
            raise ValueError(f"no clock layout for resistor '{self.resistor}'")
        self.stages = clock["buffer"]
        if any(stage["feedback"] != (stage["number"] % 2 == 0) for stage in self.stages):
            raise ValueError("the layout expects feedback on even stages")

        # devices
        self.devices = {}
        latch, nor = clock["latch"], clock["nor"]
        self.add("latch_pass_nfet", "nfet", latch["wn_um"], 1, "bottom")
        self.add("latch_pass_pfet", "pfet", latch["wp_um"], 1, "top")
        self.add("latch_inv_nfet", "nfet", latch["wn_um"], 1, "top")
        self.add("latch_inv_pfet", "pfet", latch["wp_um"], 1, "none")
        self.add("nor_a_nfet", "nfet", nor["wn_um"], 1, "top")
        self.add("nor_b_nfet", "nfet", nor["wn_um"], 1, "none")
        self.add("nor_a_pfet", "pfet", nor["wp_um"], 1, "none")
        self.add("nor_b_pfet", "pfet", nor["wp_um"], 1, "top")
        for stage in self.stages:
            number, fingers = stage["number"], stage["fingers"]
            self.add(f"stage{number}_nfet", "nfet", stage["finger_n"], fingers, "top")
            self.add(f"stage{number}_pfet", "pfet", stage["finger_p"], fingers, "none")

        # row, bottom up
        last = self.stages[-1]
        big_n = self.devices[f"stage{last['number']}_nfet"]
        big_p = self.devices[f"stage{last['number']}_pfet"]
        self.vss_top = RAIL
        self.n_floor = snap(RAIL + PAD_CLEAR + big_n.pad + 0.115)
        self.nt = snap(self.n_floor + big_n.finger)
        self.pb = snap(self.nt + GAP)
        self.p_ceiling = snap(self.pb + big_p.finger)
        self.well_bottom = snap(self.pb - rules["gate_end"] - rules["nwell_over"])
        self.gap_mid = snap((self.nt + self.pb) / 2)
        self.bar_low = snap(self.nt + 0.16)
        self.bar_high = snap(self.pb - 0.205)
        self.out_low = snap(self.nt + 0.15)
        self.out_high = snap(self.pb - 0.15)

        # feedback resistor, bottom head at RES_BOTTOM
        self.res_half = snap((self.res_length - rules["res_trim"]) / 2 + rules["res_head"])
        self.res_centre = snap(RES_BOTTOM + self.res_half)
        self.res_top = snap(self.res_centre + self.res_half)
        self.head_low = (RES_BOTTOM, snap(RES_BOTTOM + rules["res_head"]))
        self.head_high = (snap(self.res_top - rules["res_head"]), self.res_top)
        self.slot_top = snap(self.res_top + SLOT_MARGIN)

        # The upper head's metal1 patch and its via1 patch on A sit in
        # line over the gate and output bars of the stage, so a short
        # resistor brings them together
        high_head = snap(self.head_high[0] + rules["res_head"] / 2)
        if high_head - HEAD_PATCH - self.bar_high < rules["m1_space"]:
            raise ValueError(f"a feedback resistor of {self.res_length:g} um puts its upper head "
                             f"within {rules['m1_space']} um of the gate bar on metal1")
        if high_head - VIA_PATCH - self.out_high < M2_SPACE:
            raise ValueError(f"a feedback resistor of {self.res_length:g} um puts its upper head "
                             f"within {M2_SPACE} um of the output bar on metal2")
        self.slot = snap(max(rules["nwell_space"] + 2 * rules["nwell_over"],
                             2 * (rules["res_half"] + rules["res_ndiff"])))

        # divider tracks, above the pass gate contacts
        pad = self.pb + self.devices["latch_pass_pfet"].finger + rules["pad"]["pfet"]
        low = snap(pad + TRACK_CLEAR)
        self.tracks = {bus: snap(low + index * TRACK_PITCH) for index, bus in enumerate(BUSES)}
        self.strap_low = snap(max(self.tracks.values()) + TRACK / 2 + 0.4)

        # supply rail over the tallest of pfet, tracks and resistor
        self.vdd_bottom = snap(max(self.p_ceiling + big_p.pad + 0.115 + PAD_CLEAR + 0.005,
                                   self.strap_low + 0.4, self.slot_top + 0.9))
        self.vdd_top = snap(self.vdd_bottom + RAIL)
        self.height = snap(self.vdd_top - TAP_INSET + rules["nwell_over"] + 0.02)

        # latch columns: pass gate in, two inverters, pass gate back
        self.latch_columns = (0.0, 1.15, 2.15, 3.15)
        self.latch_pitch = 5.30
        self.latch_x = (1.20, snap(1.20 + self.latch_pitch))

        # gates and buffers
        self.nor_pitch = 1.0
        self.stage_x = self.buffer_offsets()
        self.slice_pitch = snap(max(self.find_slice_pitch(), 2 * natural_pair_width(kit_name)))
        self.gate_x = [snap(self.latch_x[1] + 5.0 + index * self.slice_pitch)
                       for index in range(len(kits.PHASES))]
        self.buffer_x = [snap(x + 2 * self.nor_pitch) for x in self.gate_x]
        last_stage = self.stage_x[-1] + self.stage(len(self.stages), "n").half
        self.width = snap(self.buffer_x[-1] + last_stage + EDGE)

    def add(self, name, kind, finger, fingers, pads):
        generator = self.nfet if kind == "nfet" else self.pfet
        self.devices[name] = Device(name, kind, generator, finger, fingers, pads,
                                    self.length, self.rules)

    def stage(self, number, kind):
        return self.devices[f"stage{number}_{'n' if kind == 'n' else 'p'}fet"]

    def half(self, number):
        return max(self.stage(number, "n").half, self.stage(number, "p").half)

    def buffer_offsets(self):
        """Centre x of each stage from the first one. A feedback resistor
        sits in a gap of the well after stage 2 and before stage 4."""
        space = self.rules["diff_space"] + 0.03
        offsets = [0.0]
        for number in range(2, len(self.stages) + 1):
            previous = offsets[-1] + self.half(number - 1)
            gap = self.slot if number in self.slot_stages() else space
            offsets.append(snap(previous + gap + self.half(number)))
        return offsets

    def slot_stages(self):
        """Stages with a well gap before them. Stage 2's resistor follows
        it, the last stage's precedes it."""
        stages = []
        for stage in self.stages:
            if stage["feedback"]:
                after = stage["number"] + 1
                if stage["number"] == len(self.stages):
                    stages.append(stage["number"])
                elif after not in stages:
                    stages.append(after)
        return stages

    def slot_edges(self, number):
        """Left and right x of the well gap before a stage, from the first stage."""
        left = snap(self.stage_x[number - 2] + self.half(number - 1) + self.rules["nwell_over"])
        return left, snap(left + self.slot - 2 * self.rules["nwell_over"])

    def resistor_x(self, number):
        left, right = self.slot_edges(number)
        return snap((left + right) / 2)

    def find_slice_pitch(self):
        last = len(self.stages)
        big = self.stage(last, "n")
        right_stripe = self.stage_x[-1] + big.stripes[-1]
        reach = 2 * self.nor_pitch + right_stripe
        by_metal = reach + STRIPE_HALF + PAD_CLEAR + 0.45 + RISER / 2
        by_diff = 2 * self.nor_pitch + self.stage_x[-1] + self.half(last) + \
            self.rules["diff_space"] + self.devices["nor_a_pfet"].half
        return snap(math.ceil(max(by_metal, by_diff) / 0.05 - 1e-6) * 0.05)
