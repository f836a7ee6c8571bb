# ----------------------------------------------------------------
# make_half_fingers.py: writes the SKY130 half_fingers patch
# ----------------------------------------------------------------
import difflib
import pathlib
import sys

REPO  = pathlib.Path(__file__).resolve().parent.parent.parent
POINT = "sizing/point_sky130.toml"
PATCH = REPO / "tests" / "faults" / "half_fingers.patch"

sys.path.insert(0, str(REPO))
from megquad import kits  # noqa: E402


def patch_text():
    """The patch that halves the finger count of the committed point at
    its finger width."""
    text = (REPO / POINT).read_text()
    point = kits.read_point(REPO / POINT)
    fingers, finger_um = point["switch"]["fingers"], point["switch"]["finger_um"]
    if fingers % 2:
        raise SystemExit(f"{POINT}: {fingers} fingers cannot be halved")
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.split("=")[0].strip() == "fingers"]
    if len(found) != 1:
        raise SystemExit(f"{POINT}: {len(found)} fingers lines, expected one")
    patched = list(lines)
    patched[found[0]] = lines[found[0]].replace(f"= {fingers}", f"= {fingers // 2}")
    body = "".join(difflib.unified_diff(lines, patched, f"a/{POINT}", f"b/{POINT}", n=3))
    header = [
        "Deliberate test bug: halves the finger count of every SKY130 switch at a",
        f"fixed finger width, so the switch width halves from {fingers * finger_um:g} um "
        f"to {fingers * finger_um / 2:g} um.",
        "Both the netlist and the layout read the design point, so LVS stays clean.",
        "Written by tests/faults/make_half_fingers.py from the committed point.",
        "",
        f"diff --git a/{POINT} b/{POINT}",
    ]
    return "\n".join(header) + "\n" + body


if __name__ == "__main__":
    PATCH.write_text(patch_text())
    print(PATCH)
