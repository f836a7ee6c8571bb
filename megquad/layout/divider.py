# ----------------------------------------------------------------
# divider.py: two latches, four phase gates and their buses
# ----------------------------------------------------------------
from megquad import kits
from megquad.layout import latch, nor2
from megquad.layout.geometry import RISER, TRACK, snap
from megquad.layout.straps import via2


def taps(geo):
    """Every riser of the divider as (bus, x, start y), origin at the
    cell origin of the top cell."""
    risers = []
    for buses, x0 in zip(kits.LATCHES.values(), geo.latch_x):
        for port, (x, y) in latch.taps(geo).items():
            bus = buses[port.split("_")[0]]
            risers.append((bus, snap(x0 + x), y))
    for phase, x0 in zip(kits.PHASES, geo.gate_x):
        for port, (x, y) in nor2.taps(geo).items():
            risers.append((kits.GATES[phase][port], snap(x0 + x), y))
    return risers


def draw(geo, script):
    script.comment("latches")
    for x in geo.latch_x:
        script.place("latch", x, 0)

    script.comment("phase gates")
    for x in geo.gate_x:
        script.place("nor2", x, 0)

    script.comment("risers")
    risers = taps(geo)
    for bus, x, y in risers:
        track = geo.tracks[bus]
        low, high = sorted((y, track))
        script.rect("m2", x - RISER / 2, low, x + RISER / 2, high)
        via2(script, x, track)

    script.comment("buses")
    for bus, track in geo.tracks.items():
        xs = [x for name, x, _ in risers if name == bus]
        left = 0.0 if bus in ("CKP", "CKN") else min(xs) - 0.2
        script.rect("m3", left, track - TRACK / 2, max(xs) + 0.2, track + TRACK / 2)
