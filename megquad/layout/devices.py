# ----------------------------------------------------------------
# devices.py: device cells of the clock generator
# ----------------------------------------------------------------
from megquad.layout.geometry import snap, um


class Placed:
    """A device placed in a parent, by its centre x and diffusion bottom."""

    def __init__(self, device, x, bottom):
        self.device = device
        self.x = snap(x)
        self.y0 = snap(bottom)
        self.y1 = snap(bottom + device.finger)

    def stripe(self, index):
        return snap(self.x + self.device.stripes[index])

    def gate(self, index):
        return snap(self.x + self.device.gates[index])

    def pad_y(self, side):
        if side == "top":
            return snap(self.y1 + self.device.pad)
        return snap(self.y0 - self.device.pad)

    @property
    def left(self):
        return snap(self.x - self.device.half)

    def draw(self, script):
        centre = (self.y0 + self.y1) / 2 - self.device.shift
        script.place(self.device.name, self.x, centre)


def cells(geo):
    return list(geo.devices) + ["feedback_resistor"]


def draw_device(geo, script, name):
    device = geo.devices[name]
    script.comment("kit generator")
    script.raw("box values 0 0 0 0")
    script.raw(f"set parameters [dict merge [sky130::{device.generator}_defaults] "
               f"{{{device.parameters()}}}]")
    script.raw(f"sky130::{device.generator}_draw $parameters")

    script.comment("check the gate against the straps")
    layer = "nmos" if device.kind == "nfet" else "pmos"
    expected = " ".join(um(value) for value in device.gate_box())
    script.raw("select top cell")
    script.raw(f"select area {layer}")
    script.raw("set drawn [lmap value [select bbox] {magic::i2u $value}]")
    script.raw("select clear")
    script.raw(f"foreach value $drawn expect {{{expected}}} {{")
    script.raw("    if {abs($value - $expect) > 0.001} {")
    script.raw(f"        error \"{name} gate at $drawn um, straps drawn for {expected}\"")
    script.raw("    }")
    script.raw("}")


def draw_resistor(geo, script):
    script.comment("kit generator")
    script.raw("box values 0 0 0 0")
    parameters = f"l {geo.res_length:g} guard 0"
    script.raw(f"set parameters [dict merge [sky130::{geo.resistor}_defaults] {{{parameters}}}]")
    script.raw(f"sky130::{geo.resistor}_draw $parameters")

    script.comment("check the length against the straps")
    script.raw("select top cell")
    script.raw("set drawn [magic::i2u [lindex [box values] 3]]")
    script.raw(f"if {{abs($drawn - {um(geo.res_half)}) > 0.001}} {{")
    script.raw(f"    error \"resistor half length $drawn um, straps drawn for {um(geo.res_half)}\"")
    script.raw("}")
