# ----------------------------------------------------------------
# test_model.py: switch-loss model and clock-chain delay
# ----------------------------------------------------------------
import math
import os
import pathlib

import numpy
import pytest

from megquad import kits, layout, model, sim
from conftest import HAND_SIZED, POINTS, point_fixture

FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures"
PHASE_LOG = FIXTURES / "phase_extracted_tt.txt"

# Point file of the extracted block that PHASE_LOG was run on. The
# model checks on PHASE_LOG run at this point.
PHASE_LOG_POINT = POINTS / "phase_fixture_sky130.toml"
phase_log_point = point_fixture("phase_log_point", PHASE_LOG_POINT)

# sparam_tx on the switch_quads schematic at SKY130 tt, from
# 'signoff sim signoff/megquad_sky130.toml sparam_tx --corner tt --schematic'
# at the hand-sized point, where the test beside it runs
SCHEMATIC_TT = {"a21_mag": 0.84805, "b21_mag": 0.01964, "a31_mag": 0.086109,
                "b31_mag": 0.020195, "il_tx_ant_db": 1.6351, "iso_tx_rx_db": 19.469}


def scaled(factor):
    """Device lookup with r_on multiplied, as a model input."""
    def lookup(kit_name, corner):
        entry = dict(sim.device(kit_name, corner))
        entry["r_on_ohm_um"] *= factor
        return entry
    return lookup


# ----------------------------------------------------------------
# Layout term
# ----------------------------------------------------------------

def test_contacts_of_a_sky130_finger():
    # 5 um finger: 4.88 um of contact area holds 14 cuts of 0.17 at 0.34,
    # 10 um finger: 9.88 um holds 29
    assert model.contacts_per_strip("sky130", 5.0) == 14
    assert model.contacts_per_strip("sky130", 10.0) == 29
    assert model.contacts_per_strip("sky130", 0.12 + 0.17) == 1
    with pytest.raises(model.ModelError):
        model.contacts_per_strip("sky130", 0.12 + 0.16)


def test_contact_count_matches_the_drawn_finger(tmp_path):
    import klayout.db as db
    gds = layout.build("switch_pair", "sky130", tmp_path)
    drawing = db.Layout()
    drawing.read(str(gds))
    cell = drawing.cell("switch_fet")
    licon = drawing.layer(66, 44)
    size = kits.switch_size("sky130")
    columns = {}
    # gate contacts lie past the finger's ends
    for shape in cell.shapes(licon).each():
        box = shape.bbox()
        if abs(box.center().y) * drawing.dbu < size["finger_um"] / 2:
            columns.setdefault(box.left, []).append(box)
    strips = [boxes for boxes in columns.values() if len(boxes) > 1]
    assert len(strips) == size["fingers"] + 1
    expected = model.contacts_per_strip("sky130", size["finger_um"])
    assert {len(boxes) for boxes in strips} == {expected}


@pytest.mark.parametrize("fingers", [1, 2, 3, 20, 21])
def test_strip_shares_add_up(fingers):
    source, drain = model.strip_weights(fingers)
    # a lone finger puts the whole current through each strip
    if fingers == 1:
        assert (source, drain) == (1.0, 1.0)
    assert 0 < source <= 1 and 0 < drain <= 1


def test_strip_weights_by_hand():
    # 20 fingers: 2 end strips at 1/20 and 9 shared at 2/20 on the source,
    # 10 shared at 2/20 on the drain
    source, drain = model.strip_weights(20)
    assert source == pytest.approx(2 / 400 + 9 * 4 / 400)
    assert drain == pytest.approx(10 * 4 / 400)
    with pytest.raises(model.ModelError):
        model.strip_weights(0)


def test_layout_term_by_hand():
    term = model.layout_term("sky130", fingers=20, finger_um=5.0)
    strip = 185.0 / 14
    assert term["contact_ohm"] == pytest.approx(strip * (0.095 + 0.1))
    assert term["contact_side_ohm_um"] == pytest.approx(2 * 185.0 * 5 / 14)
    # 120 ohm/sq over (0.48 - 0.15)/2 um of a 5 um finger, 20 finger sides
    # in parallel on each of the two sides
    assert term["diffusion_ohm"] == pytest.approx(2 * 120 * 0.165 / 5 / 20)
    # m2 stripe 0.26 um wide: 15 vias at 0.32 um make a 4.8 um column, a
    # third of its half length plus 0.7 um to the spine at 3.1 um
    stripe = 0.125 * (2 * 2.4 / 3 + (3.1 - 2.4)) / 0.26
    assert term["strap_ohm"] == pytest.approx(stripe * (0.095 + 0.1))
    assert term["strap_ohm"] == pytest.approx(0.216, abs=5e-4)
    assert term["switch_ohm_um"] == pytest.approx(term["switch_ohm"] * 100)


def test_layout_term_of_ten_long_fingers_by_hand(hand_sized):
    # 10 fingers: 2 end strips at 1/10 and 4 shared at 2/10 on the source,
    # 5 shared at 2/10 on the drain, 29 cuts a strip
    term = model.layout_term("sky130", fingers=10, finger_um=10.0)
    strip = 185.0 / 29
    assert term["contacts_per_strip"] == 29
    assert term["contact_ohm"] == pytest.approx(strip * (0.18 + 0.2))
    assert term["contact_side_ohm_um"] == pytest.approx(2 * 185.0 * 10 / 29)
    assert term["diffusion_ohm"] == pytest.approx(2 * 120 * 0.165 / 10 / 10)
    # 31 vias make a 9.92 um column, 0.64 um from its end to the spine
    stripe = 0.125 * (2 * 4.96 / 3 + (5.6 - 4.96)) / 0.26
    assert term["strap_ohm"] == pytest.approx(stripe * (0.18 + 0.2))
    assert term["strap_ohm"] == pytest.approx(0.721, abs=5e-4)
    assert term["switch_ohm_um"] == pytest.approx(term["switch_ohm"] * 100)
    # the kit's switch is this size
    assert model.layout_term("sky130") == term


def test_stripe_follows_the_finger_asked_for(monkeypatch):
    # The stripe must come from the finger passed in, whatever size the
    # kit table holds, and match the layout's own geometry at that size.
    from megquad.layout import geometry
    for fingers, finger_um, strap in ((20, 5.0, 0.216), (10, 10.0, 0.721)):
        monkeypatch.setitem(kits.SWITCH, "sky130", {"fingers": fingers, "finger_um": finger_um})
        drawn = geometry.SwitchGeometry("sky130")
        assert model.stripe_geometry("sky130", finger_um) == (drawn.via_half, drawn.spine_low)
        for other in ((20, 5.0), (10, 10.0)):
            monkeypatch.setitem(kits.SWITCH, "sky130", {"fingers": other[0], "finger_um": other[1]})
            term = model.layout_term("sky130", fingers=fingers, finger_um=finger_um)
            assert term["strap_ohm"] == pytest.approx(strap, abs=5e-4), (fingers, other)
    with pytest.raises(model.ModelError, match="no via1 column"):
        model.strap_per_strip("sky130", 0.31)
    assert model.strap_per_strip("sky130", 0.32) > 0


def test_contact_resistance_is_the_kits_extraction_value():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    files = {"sky130": ("sky130A/libs.tech/magic/sky130A.tech", "ndc,nsc"),
             "ihp-sg13g2": ("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech", "alldiffcont")}
    for kit_name, (name, types) in files.items():
        text = (pathlib.Path(root) / name).read_text(errors="replace")
        values = [float(line.split()[2]) / 1000 for line in text.splitlines()
                  if line.split()[:2] == ["contact", types]]
        assert values, f"{name} has no contact line for {types}"
        assert values[0] == kits.operating_point(kit_name)["diff_contact_ohm"]


def test_unknown_kit_fails():
    with pytest.raises(model.ModelError, match="nokit"):
        model.contacts_per_strip("nokit", 5.0)
    with pytest.raises(KeyError, match="nokit"):
        model.layout_term("nokit")


# ----------------------------------------------------------------
# Series resistance and the model check
# ----------------------------------------------------------------

def test_series_resistance_by_hand():
    # two switches of 767 ohm um at 100 um, each with 280 ohm um of layout
    assert model.series_resistance(767, 100) == pytest.approx(15.34)
    assert model.series_resistance(767, 100, 280) == pytest.approx(20.94)
    assert model.series_resistance(2 * 767, 100) == pytest.approx(2 * 15.34)
    for bad in ((0, 100), (767, 0), (-1, 100)):
        with pytest.raises(model.ModelError):
            model.series_resistance(*bad)


@pytest.mark.parametrize("ratio, inside", [(0.699, False), (0.701, True), (1.0, True),
                                           (1.299, True), (1.301, False)])
def test_check_edges(ratio, inside):
    assert model.check_resistance(ratio * 20.0, 20.0) == (pytest.approx(ratio), inside)


@pytest.mark.parametrize("bench", [0.0, -5.0, math.nan, math.inf])
def test_check_refuses_a_bad_bench_figure(bench):
    with pytest.raises(model.ModelError):
        model.check_resistance(20.0, bench)


def test_nominal_model_passes_on_the_extracted_block(phase_log_point):
    figures = model.phase_check("sky130", "tt", PHASE_LOG)
    assert figures["r_bench_ohm"] == pytest.approx(30.7749, rel=1e-5)
    assert 0.7 <= figures["r_model_ratio"] <= 1.3


def test_doubled_r_on_fails_on_the_extracted_block(phase_log_point):
    figures = model.phase_check("sky130", "tt", PHASE_LOG, devices=scaled(2.0))
    assert figures["r_model_ratio"] > 1.3


def test_model_without_layout_term_reads_low(phase_log_point):
    figures = model.phase_check("sky130", "tt", PHASE_LOG)
    assert figures["r_model_bare_ohm"] < figures["r_model_ohm"]
    assert figures["r_model_bare_ohm"] / figures["r_bench_ohm"] < 0.7


@pytest.mark.parametrize("text, problem", [
    ("", "printed 0 times"),
    ("r_series_ohm = 25\nr_series_ohm = 26\n", "printed 2 times"),
    ("r_series_ohm = abc\n", "no numeric value"),
    ("r_series_ohm = nan\n", "not finite"),
])
def test_bench_figure_refuses_a_bad_log(tmp_path, text, problem):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=problem):
        model.bench_figure(path, "r_series_ohm")


def test_bench_figure_needs_its_log(tmp_path):
    with pytest.raises(model.ModelError, match="no bench log"):
        model.bench_figure(tmp_path / "run.log", "r_series_ohm")


# ----------------------------------------------------------------
# Carrier model
# ----------------------------------------------------------------

def test_gate_drive_is_a_trapezoid():
    drive = model.gate_drive(1.0, 1, 1 / 12, samples=1200)
    time = numpy.arange(1200) / 1200
    assert drive[(time > 0.25 + 1 / 12) & (time < 0.5)].min() == 1.0
    assert drive[(time > 0.5 + 1 / 12) | (time < 0.25)].max() == 0.0
    # half height midway through each edge, one slot apart
    assert numpy.interp(0.25 + 1 / 24, time, drive) == pytest.approx(0.5, abs=0.01)
    assert numpy.interp(0.5 + 1 / 24, time, drive) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(model.ModelError):
        model.gate_drive(1.0, 0, 0.3)


# Instant edges converge as one over the sideband count, so these
# two cases keep 120 sidebands each side.

def test_lossless_switches_give_the_ideal_circulator():
    terms = model.carrier_response("sky130", "tx", r_on_ohm_um=1.0, c_off_ff_um=0.0,
                                   edge=0.0, sidebands=120)
    a21, b21 = terms["ant"]
    a31, b31 = terms["rx"]
    assert abs(a21) == pytest.approx(1.0, abs=0.02)
    assert abs(a31) + abs(b31) < 0.03
    assert abs(b21) < 0.02


def test_instant_edges_match_the_time_invariant_gyrator():
    """Second source: a single-frequency solve of the ring with the
    gyrator as a non-reciprocal line behind a series resistance."""
    entry = kits.operating_point("sky130")
    r_series = model.series_resistance(767.0, 100.0)
    terms = model.carrier_response("sky130", "tx", r_on_ohm_um=767.0, c_off_ff_um=0.0,
                                   width_um=100.0, edge=0.0, sidebands=120)
    expected = time_invariant_ring(entry["f_c"], entry["t_m"], r_series)
    assert abs(terms["ant"][0]) == pytest.approx(abs(expected["ant"]), rel=0.02)
    assert abs(terms["rx"][0]) == pytest.approx(abs(expected["rx"]), rel=0.1, abs=0.005)
    assert abs(terms["ant"][1]) < 0.02


def time_invariant_ring(f_c, t_m, r_series, z0=50.0):
    """S21 and S31 of the ring by nodal analysis on differential nodes:
    tx, ant, rx, p1 and p2 outside the quads, g1 and g2 inside them.
    The gyrator is written in waves, b2 = d a1 and b1 = -d a2 with d
    its delay, because its admittance is singular at 270 degrees."""
    names = ["tx", "ant", "rx", "p1", "p2", "g1", "g2", "i1", "i2"]
    position = {name: number for number, name in enumerate(names)}
    matrix = numpy.zeros((len(names), len(names)), complex)

    def line(a, b, theta):
        cot, csc = 1 / math.tan(theta), 1 / math.sin(theta)
        ia, ib = position[a], position[b]
        matrix[ia, ia] += -1j * cot / z0
        matrix[ib, ib] += -1j * cot / z0
        matrix[ia, ib] += 1j * csc / z0
        matrix[ib, ia] += 1j * csc / z0

    omega = 2 * math.pi * f_c
    line("tx", "ant", math.pi / 2)
    line("ant", "rx", math.pi / 2)
    line("rx", "p2", math.pi / 4)
    line("p1", "tx", math.pi / 4)
    for outer, inner in (("p1", "g1"), ("p2", "g2")):
        a, b = position[outer], position[inner]
        matrix[a, a] += 1 / r_series
        matrix[b, b] += 1 / r_series
        matrix[a, b] -= 1 / r_series
        matrix[b, a] -= 1 / r_series
    for port in ("tx", "ant", "rx"):
        matrix[position[port], position[port]] += 1 / z0

    # port currents into the gyrator, and its two wave equations
    delay = numpy.exp(-1j * omega * t_m / 4)
    g1, g2, i1, i2 = (position[name] for name in ("g1", "g2", "i1", "i2"))
    matrix[g1, i1] += 1
    matrix[g2, i2] += 1
    matrix[i1, [g2, i2, g1, i1]] = [1, -z0, -delay, -delay * z0]
    matrix[i2, [g1, i1, g2, i2]] = [1, -z0, delay, delay * z0]

    current = numpy.zeros(len(names), complex)
    current[position["tx"]] = 1 / z0
    volts = numpy.linalg.solve(matrix, current)
    return {"ant": 2 * volts[position["ant"]], "rx": 2 * volts[position["rx"]]}


def test_model_beside_the_schematic_bench(hand_sized):
    """Second source: sparam_tx on the schematic at tt. A factor of 2 in
    any magnitude or a swapped sense of circulation falls outside."""
    figures = model.carrier_figures("sky130", "tt", with_layout=False, driven=("tx",))
    assert figures["il_tx_ant_db"] == pytest.approx(SCHEMATIC_TT["il_tx_ant_db"], abs=0.25)
    assert figures["iso_tx_rx_db"] == pytest.approx(SCHEMATIC_TT["iso_tx_rx_db"], abs=1.0)
    assert figures["a21_mag"] == pytest.approx(SCHEMATIC_TT["a21_mag"], rel=0.03)
    assert figures["a31_mag"] == pytest.approx(SCHEMATIC_TT["a31_mag"], rel=0.2)
    for name in ("b21_mag", "b31_mag"):
        assert 1 / 1.6 < figures[name] / SCHEMATIC_TT[name] < 1.6


def test_swapped_phase_map_turns_the_circulator(monkeypatch):
    swapped = {"left": kits.PHASE_MAP["left"],
               "right": {"straight": ("ip", "qn"), "crossed": ("in", "qp")}}
    monkeypatch.setattr(kits, "PHASE_MAP", swapped)
    figures = model.carrier_figures("sky130", "tt", driven=("tx",))
    assert figures["iso_tx_rx_db"] < 6


def test_more_r_on_loses_more():
    nominal = model.carrier_figures("sky130", "tt", driven=("tx",))
    doubled = model.carrier_figures("sky130", "tt", devices=scaled(2.0), driven=("tx",))
    assert doubled["il_tx_ant_db"] > nominal["il_tx_ant_db"] + 0.5


def test_both_paths_of_the_symmetric_ring():
    figures = model.carrier_figures("sky130", "tt", driven=("ant",))
    assert set(figures) == {"a32_mag", "b32_mag", "il_ant_rx_db"}
    both = model.carrier_figures("sky130", "tt")
    assert figures["il_ant_rx_db"] == pytest.approx(both["il_ant_rx_db"])
    assert both["il_ant_rx_db"] == pytest.approx(both["il_tx_ant_db"], abs=0.01)
    with pytest.raises(model.ModelError, match="no known port"):
        model.carrier_figures("sky130", "tt", driven=("nowhere",))


def test_unknown_port_fails():
    with pytest.raises(model.ModelError, match="port"):
        model.carrier_response("sky130", "nowhere", 767.0, 0.5)


# ----------------------------------------------------------------
# Clock chain
# ----------------------------------------------------------------

def test_logical_effort_by_hand():
    assert model.stage_delay(10.0, 1.5, 4) == pytest.approx(55.0)
    for bad in ((0, 1.5, 4), (10.0, 1.5, 0)):
        with pytest.raises(model.ModelError):
            model.stage_delay(*bad)


def test_chain_delay_from_the_table():
    device = sim.device("sky130", "tt")
    delay = model.chain_delay("sky130", "tt", 4, 4.0)
    assert delay == pytest.approx(4 * device["tau_ps"] * (4 + device["p"]))
    # a fan-out-of-4 stage is the table's own fo4 delay
    assert model.chain_delay("sky130", "tt", 1, 4.0) == pytest.approx(device["fo4_ps"], rel=0.01)
    with pytest.raises(model.ModelError):
        model.chain_delay("sky130", "tt", 0, 4.0)
    slow = model.chain_delay("sky130", "ss_hot", 4, 4.0)
    fast = model.chain_delay("sky130", "ff_cold", 4, 4.0)
    assert fast < delay < slow
