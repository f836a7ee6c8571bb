# ----------------------------------------------------------------
# test_layout_core.py: gyrator_core placement and phase routes
# ----------------------------------------------------------------
import pytest

from megquad import kits, layout
from megquad.layout import gyrator_core, switch_quad, switch_quads
from megquad.layout.geometry import SwitchGeometry

SPACE = {"m3": 0.30, "m4": 0.30}


@pytest.fixture(scope="module")
def core():
    return gyrator_core.CoreGeometry("sky130")


def overlaps(a, b, space):
    return (a[0] < b[2] + space and b[0] < a[2] + space and
            a[1] < b[3] + space and b[1] < a[3] + space)


def test_every_route_holds_the_same_metal_and_vias(core):
    metal = {phase: core.route_metal(phase) for phase in kits.PHASES}
    first = metal[kits.PHASES[0]]
    assert set(first) == {"m3", "m4"}
    for phase, lengths in metal.items():
        assert lengths == pytest.approx(first, abs=0.011), phase
    vias = {phase: sorted(box[0] for box in core.route(phase)[1]) for phase in kits.PHASES}
    assert len({tuple(value) for value in vias.values()}) == 1


def test_a_route_of_another_length_is_seen(core, monkeypatch):
    # moving one plate by a pair pitch changes its jog alone
    plates = dict(core.plates)
    plates["qp"] += core.switch.pair_width
    monkeypatch.setattr(core, "plates", plates)
    lengths = {phase: core.route_metal(phase)["m3"] for phase in kits.PHASES}
    assert abs(lengths["qp"] - lengths["ip"]) > core.switch.pair_width / 2
    assert lengths["ip"] == lengths["qn"] == lengths["in"]


def test_routes_keep_apart_on_each_layer(core):
    boxes = [(phase, box) for phase in kits.PHASES for box in core.route(phase)[0]]
    for index, (phase, (layer, *box)) in enumerate(boxes):
        for other, (other_layer, *other_box) in boxes[index + 1:]:
            if other != phase and other_layer == layer:
                assert not overlaps(box, other_box, SPACE[layer]), (phase, other, layer)


def test_each_trunk_is_fed_at_its_middle_between_the_quads(core):
    geo = core.switch
    spans = switch_quads.trunk_spans(geo)
    feeds = switch_quads.trunk_feeds(geo)
    lengths = {phase: right - left for phase, (left, right) in spans.items()}
    assert max(lengths.values()) - min(lengths.values()) < 0.011
    for phase, (x, _, _) in feeds.items():
        left, right = spans[phase]
        assert x - left == pytest.approx(right - x, abs=0.006)
        # the phase's column in each quad lies as far from the feed
        columns = []
        for side in ("left", "right"):
            legs = [leg for name, leg in switch_quads.quad_frames(geo, side).items()
                    if switch_quads.column_phases(side)[name] == phase]
            assert len(legs) == 1
            columns.append((legs[0][0][0] + legs[0][1][1]) / 2)
        assert abs(columns[0] - x) == pytest.approx(abs(columns[1] - x), abs=0.006)


@pytest.mark.parametrize("right", [
    {"straight": ("qp", "in"), "crossed": ("qn", "ip")},
    {"straight": ("ip", "qn"), "crossed": ("in", "qp")},
])
def test_right_quad_mirrors_the_left_one_for_any_map(monkeypatch, right):
    monkeypatch.setitem(kits.PHASE_MAP, "right", right)
    left = [kits.PHASE_MAP["left"][kind][slot] for _, kind, slot in switch_quad.columns("left")]
    order = [right[kind][slot] for _, kind, slot in switch_quad.columns("right")]
    assert order == left[::-1]


def test_right_quad_needs_the_same_phases(monkeypatch):
    monkeypatch.setitem(kits.PHASE_MAP, "right", {"straight": ("ip", "ip"), "crossed": ("qn", "in")})
    with pytest.raises(ValueError):
        switch_quad.columns("right")


def test_cells_do_not_overlap_and_the_channel_clears_both(core):
    top_of_clock = core.clock_y
    ring = core.quads_y + core.switch.ring_bottom
    assert core.level_y[0] - 0.8 > top_of_clock
    assert core.level_y[-1] + 0.8 < ring


def test_pins_and_inner_labels():
    text = layout.cell_script("gyrator_core", "sky130")
    pins = [line.split() for line in text.splitlines() if line.strip().startswith("pin ")]
    names = [fields[1] for fields in sorted(pins, key=lambda fields: int(fields[2]))]
    assert names == list(gyrator_core.PINS)
    labels = [line.split()[1] for line in text.splitlines() if line.strip().startswith("label ")]
    for name in ("ip", "qp", "in", "qn", "M", "S"):
        assert name in labels


def test_block_lists_every_cell_once():
    cells = layout.BLOCKS["gyrator_core"]
    assert cells[-1] == "gyrator_core"
    assert len(cells) == len(set(cells))
    for cell in ("switch_quads", switch_quad.CELLS["right"], "clock_gen"):
        assert cell in cells


def test_pair_pitch_is_half_the_buffer_pitch(core):
    assert 2 * core.switch.pair_width == pytest.approx(core.clock.slice_pitch, abs=0.006)


def test_unknown_kit_fails():
    with pytest.raises((KeyError, NotImplementedError)):
        gyrator_core.CoreGeometry("nokit")
    with pytest.raises((KeyError, NotImplementedError)):
        SwitchGeometry("nokit")


# ----------------------------------------------------------------
# n-well moat between the cells
# ----------------------------------------------------------------

def test_moat_spans_the_core_between_the_rail_and_the_ring(core):
    left, low, right, high = core.moat()
    assert (left, right) == (core.left, core.right)
    # n-well to the p-taps of the ground rail and the ring, and its least width
    assert low - core.clock_y >= 0.13
    assert core.quads_y + core.switch.ring_bottom - high >= 0.13
    assert high - low >= 0.84


def test_moat_tap_sits_in_the_moat_right_of_the_clock_generator(core):
    left, low, right, high = core.moat()
    x, y = core.moat_tap()
    half = gyrator_core.MOAT_TAP / 2
    # n-tap enclosed by the well, strap clear of the clock generator's metal2
    assert left + 0.18 <= x - half and x + half <= right - 0.18
    assert low + 0.18 <= y - half and y + half <= high - 0.18
    strap = core.moat_strap()[1]
    assert strap[1] - core.clock.width >= 0.14
    assert strap[4] >= y


def test_moat_is_drawn_with_its_tap_and_strap():
    text = layout.cell_script("gyrator_core", "sky130")
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("# n-well moat and its tap")
    section = []
    for line in lines[start + 1:]:
        if line.startswith("# "):
            break
        section.append(line.split()[:2])
    layers = [fields[1] for fields in section if fields and fields[0] == "rect"]
    for layer in ("nwell", "nsd", "nsc", "li", "mcon", "m1", "via1", "m2"):
        assert layer in layers, layer
