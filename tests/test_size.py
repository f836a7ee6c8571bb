# ----------------------------------------------------------------
# test_size.py: least-area search of the core
# ----------------------------------------------------------------
import argparse
import math

import pytest

from megquad import chain, kits, model, size

KIT = "sky130"


@pytest.fixture(scope="module")
def cal():
    return size.load_calibration(KIT)


@pytest.fixture(scope="module")
def rows():
    return size.spec_rows(KIT)


@pytest.fixture(scope="module")
def point():
    return size.kit_point(KIT)


# ----------------------------------------------------------------
# Choice among candidates
# ----------------------------------------------------------------

def candidate(area_um2, **margins):
    found = {name: (value, "tt") for name, value in margins.items()}
    return size.Candidate(size.kit_point(KIT), area_um2, found)


def test_least_takes_the_smaller_of_two_that_meet():
    small = candidate(4000.0, il_tx_ant=0.1, area=16000.0)
    large = candidate(5000.0, il_tx_ant=0.1, area=15000.0)
    assert size.least([small, large]) is small
    assert size.least([large, small]) is small


def test_least_never_takes_a_smaller_miss():
    miss = candidate(3000.0, il_tx_ant=-0.01, area=17000.0)
    meets = candidate(5000.0, il_tx_ant=0.1, area=15000.0)
    assert size.least([miss, meets]) is meets
    assert size.least([meets, miss]) is meets
    assert size.least([miss]) is None


def test_closest_takes_the_lesser_shortfall():
    near = candidate(6000.0, il_tx_ant=-0.01, isolation=0.5)
    far = candidate(3000.0, il_tx_ant=-0.2, isolation=-0.1)
    assert size.closest([near, far]) is near
    assert size.closest([far, near]) is near


# ----------------------------------------------------------------
# Margins of the model rows
# ----------------------------------------------------------------

def predicted_at(cal, **changes):
    """Figures well inside every row at every corner, with changes
    applied at the slow corner."""
    clock = {"edge_ps": 100.0, "last_effort": 2.0, "inner_effort": 1.0, "nor_effort": 1.0,
             "power_mw": 5.0, "r_fb_ohm": 1e5, "drive_ohm": 100.0}
    predicted = {}
    for corner in cal["chain"]:
        predicted[corner] = {"il_tx_ant_db": 2.0, "iso_tx_rx_db": 18.0, "il_ant_rx_db": 2.0,
                             "gain_least": 0.7, "power_mw": 5.0, "edge_ps": 100.0,
                             "clock": dict(clock)}
    predicted[chain.SLOW_CORNER].update(changes)
    return predicted


def row_margins(cal, rows, point, area_um2=5000.0, **changes):
    # The gate RC row is left out, because its figure comes from the
    # finger model and not from the predicted figures
    return size.margins(KIT, point, predicted_at(cal, **changes), rows, cal, area_um2,
                        gate=False)


def test_figures_well_inside_meet_every_row(cal, rows, point):
    assert size.effort_limit(KIT, cal) > 1.0
    found = row_margins(cal, rows, point)
    assert size.unmet(found) == []


def test_margins_take_the_worse_of_two_corners_in_both_orders(cal, rows, point):
    for worse, better in (("tt", "fs"), ("fs", "tt")):
        predicted = predicted_at(cal)
        predicted[worse]["il_tx_ant_db"] = 2.9
        predicted[better]["il_tx_ant_db"] = 2.5
        found = size.margins(KIT, point, predicted, rows, cal, 5000.0, gate=False)
        assert found["il_tx_ant"] == (pytest.approx(3.0 - 2.9 - size.RESOLUTION["il_tx_ant"]),
                                      worse)


def test_worse_gaps_take_the_less_favourable_in_both_orders():
    first = {"il_tx_ant_db": 0.3, "il_ant_rx_db": 0.4, "iso_tx_rx_db": 1.0, "power": 1.2,
             "edge": 1.8, "r_series": 0.9}
    second = {"il_tx_ant_db": 0.4, "il_ant_rx_db": 0.3, "iso_tx_rx_db": 0.5, "power": 1.1,
              "edge": 1.9, "r_series": 0.8}
    expected = {"il_tx_ant_db": 0.4, "il_ant_rx_db": 0.4, "iso_tx_rx_db": 0.5, "power": 1.2,
                "edge": 1.9, "r_series": 0.8}
    assert size.worse_gaps(first, second) == expected
    assert size.worse_gaps(second, first) == expected


EDGE_LIMIT = chain.edge_limit_ps(KIT)

# Row, predicted figure, limit and the side that passes
LIMITS = [
    ("il_tx_ant", "il_tx_ant_db",  3.0,        -1),
    ("il_ant_rx", "il_ant_rx_db",  3.0,        -1),
    ("isolation", "iso_tx_rx_db",  15.0,       +1),
    ("power",     "power_mw",      10.0,       -1),
    ("phase",     "gain_least",    0.5,        +1),
    ("edge",      "edge_ps",       EDGE_LIMIT, -1),
    ("area",      "area_um2",      20000.0,    -1),
]


def apply(cal, rows, point, key, value):
    if key == "area_um2":
        return row_margins(cal, rows, point, area_um2=value)
    return row_margins(cal, rows, point, **{key: value})


@pytest.mark.parametrize("name, key, limit, side", LIMITS)
def test_a_value_just_inside_the_limit_passes(cal, rows, point, name, key, limit, side):
    inside = limit + side * (size.RESOLUTION.get(name, 0.0) + 1e-3)
    found = apply(cal, rows, point, key, inside)
    assert found[name][0] >= 0
    assert size.unmet(found) == []


@pytest.mark.parametrize("name, key, limit, side", LIMITS)
def test_a_value_just_past_the_limit_is_unmet(cal, rows, point, name, key, limit, side):
    found = apply(cal, rows, point, key, limit - side * 1e-4)
    assert size.unmet(found) == [name]
    assert found[name][1] == ("all" if name == "area" else chain.SLOW_CORNER)


@pytest.mark.parametrize("gain, met", [(0.503, False), (0.506, True)])
def test_phase_keeps_the_bench_resolution_in_hand(cal, rows, point, gain, met):
    assert size.RESOLUTION["phase"] == 0.005
    found = row_margins(cal, rows, point, gain_least=gain)
    assert (found["phase"][0] >= 0) is met


# ----------------------------------------------------------------
# Judgement of schematic runs
# ----------------------------------------------------------------

def schematic_runs(cal):
    """Run figures that the shifts carry to the signed-off extracted core."""
    return {corner: {name: cal["schematic"][corner][key]
                     for key, name in size.RUN_FIGURES.items()}
            for corner in cal["shifts"]}


def with_duty(cal, duty_pct):
    runs = schematic_runs(cal)
    corner = chain.SLOW_CORNER
    runs[corner]["clock.duty_ip_pct"] = duty_pct - cal["shifts"][corner]["duty_ip_pct"]
    return runs


@pytest.mark.parametrize("duty_pct, met", [
    (27.5 + 1e-4, False),
    (27.5 - 1e-3, True),
    (22.5 - 1e-4, False),
    (22.5 + 1e-3, True),
])
def test_duty_after_the_shift_is_judged_against_its_row(cal, point, duty_pct, met):
    verdict = size.judge(KIT, point, with_duty(cal, duty_pct), cal)
    entry = verdict["rows"]["duty_ip"]
    assert entry["met"] is met
    assert entry["worst"] == pytest.approx(duty_pct, abs=1e-9)
    assert entry["corner"] == chain.SLOW_CORNER
    assert verdict["met"] is met


def test_missing_corner_fails(cal, point):
    runs = schematic_runs(cal)
    del runs["fs"]
    with pytest.raises(size.SizeError, match="fs"):
        size.judge(KIT, point, runs, cal)


@pytest.mark.parametrize("value", [None, math.nan])
def test_missing_or_non_finite_figure_fails(cal, point, value):
    runs = schematic_runs(cal)
    if value is None:
        del runs["tt"]["clock.power_mw"]
    else:
        runs["tt"]["clock.power_mw"] = value
    with pytest.raises(size.SizeError, match="clock.power_mw"):
        size.judge(KIT, point, runs, cal)


def test_phase_rows_come_from_the_model(cal, point):
    runs = schematic_runs(cal)
    other = schematic_runs(cal)
    for values in other.values():
        values["sparam_tx.il_tx_ant_db"] += 0.5
        values["clock.power_mw"] *= 1.2
    first = size.judge(KIT, point, runs, cal)["rows"]
    second = size.judge(KIT, point, other, cal)["rows"]

    layout = model.layout_term(KIT, point.fingers, point.finger_um)["switch_ohm_um"]
    gains = {}
    for corner in cal["shifts"]:
        device = size.cached_device(KIT, corner)
        resistance = model.series_resistance(device["r_on_ohm_um"], point.width_um, layout)
        gains[corner] = (100 / (100 + resistance / cal["gaps"][corner]["r_series"])) ** 2
    worst = min(gains, key=gains.get)

    for name in size.PHASE_ROWS:
        assert first[name] == second[name]
        assert first[name]["corner"] == worst
        assert first[name]["worst"] == pytest.approx(gains[worst], rel=1e-12)


# ----------------------------------------------------------------
# Infeasible specification
# ----------------------------------------------------------------

class LossyTable:
    """Carrier figures that no switch size can meet."""

    def figures(self, corner, width_um, ramp_ps, layout_ohm_um):
        return {"il_tx_ant_db": 5.0, "iso_tx_rx_db": 5.0, "il_ant_rx_db": 5.0}


@pytest.fixture(scope="module")
def infeasible(cal, rows):
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(size.SEARCH, KIT, dict(size.SEARCH[KIT], fingers=(8,), stages=(4,)))
        patch.setattr(size, "STARTS", 1)
        return size.search(KIT, cal, rows, LossyTable(), lambda point: 1000.0 + point.width_um)


def test_infeasible_search_ends_with_a_miss(infeasible):
    chosen, finished = infeasible
    assert len(finished) == 1
    assert chosen is finished[0]
    assert not chosen.met


def test_infeasible_search_names_the_carrier_rows(infeasible):
    chosen, _ = infeasible
    assert {"il_tx_ant", "isolation"} <= set(size.unmet(chosen.margins))


# ----------------------------------------------------------------
# Calibration files
# ----------------------------------------------------------------

def calibration_copy(tmp_path, edit):
    path = tmp_path / "calibration.toml"
    path.write_text(edit(size.CALIBRATION[KIT].read_text()))
    return path


def test_committed_calibration_reads_back(cal):
    assert set(cal["shifts"]) == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    assert set(cal["gaps"]) == set(cal["shifts"])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[chain.tt]", "[chain.tt"), "unparsed"),
    (lambda text: text.replace("c_div_ff         = 42.494\n", "c_div_ff         = nan\n"),
     "c_div_ff"),
    (lambda text: text.replace("c_div_ff         = 42.494\n", ""), "c_div_ff"),
    (lambda text: text.replace('kit = "sky130"', 'kit = "nokit"'), "nokit"),
])
def test_bad_calibration_fails(tmp_path, edit, message):
    path = calibration_copy(tmp_path, edit)
    assert path.read_text() != size.CALIBRATION[KIT].read_text()
    with pytest.raises(size.SizeError, match=message):
        size.load_calibration(KIT, path)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(size.SizeError, match="no search calibration"):
        size.load_calibration(KIT, tmp_path / "calibration.toml")


@pytest.mark.parametrize("read", [size.load_calibration, size.search_ranges, size.kit_point])
def test_unknown_kit_fails(read):
    with pytest.raises(size.SizeError, match="'nokit'.*known: sky130"):
        read("nokit")


# ----------------------------------------------------------------
# Second sources at one point
# ----------------------------------------------------------------

def test_phase_gain_by_hand():
    assert size.gain_of(24.65) == pytest.approx((100 / 124.65) ** 2, rel=1e-12)
    for resistance in (0.0, 24.65, 41.42):
        assert size.r_of(size.gain_of(resistance)) == pytest.approx(resistance, abs=1e-9)
    with pytest.raises(size.SizeError):
        size.r_of(1.5)


def test_chain_power_agrees_with_the_chain_model(point):
    corner = "tt"
    try:
        constants = size.chain_constants(KIT, corner, point)
        expected = chain.clock_power(KIT, corner)
    except chain.ChainError as error:
        pytest.fail(f"chain table does not hold the committed point: {error}")
    modelled = size.chain_model(KIT, corner, point, {"chain": {corner: constants}})
    assert modelled["power_mw"] == pytest.approx(expected, rel=0.02)


def test_area_terms_by_hand(point):
    terms = size.area_terms(KIT, point)
    widths = sum(point.unit_wn_um * point.taper ** stage for stage in range(point.stages))
    assert terms["switch_um"] == pytest.approx(16 * point.fingers * point.finger_um)
    assert terms["inverter_um"] == pytest.approx(
        4 * (1 + point.unit_wp_um / point.unit_wn_um) * widths)
    assert terms["squares"] == pytest.approx(4 * point.stages / 2 * point.feedback_um / 0.35)


# ----------------------------------------------------------------
# Point file
# ----------------------------------------------------------------

def test_point_file_reads_back(tmp_path):
    point = size.Point(fingers=8, finger_um=9.34, stages=4, taper=3.55, unit_wn_um=0.64,
                       unit_wp_um=1.28, feedback_um=4.35)
    chosen = size.Candidate(point, 4276.88, {"area": (15723.12, "all"),
                                             "phase": (0.00095, "ss_hot")})
    verdict = {"met": True, "rows": {"duty_ip": {"margin": 1.83, "corner": "sf"}}}
    path = tmp_path / "point.toml"
    path.write_text(size.point_file_text(KIT, chosen, verdict, 1, 25))
    read = kits.read_point(path)
    assert read == point.table()
    assert size.Point.from_table(read) == point


# ----------------------------------------------------------------
# Command line
# ----------------------------------------------------------------

@pytest.mark.parametrize("options", [[], ["--check"]])
def test_unknown_kit_on_the_command_line(capsys, options):
    parser = argparse.ArgumentParser()
    size.add_arguments(parser)
    assert size.command(parser.parse_args(["--kit", "nokit", *options])) == 1
    captured = capsys.readouterr()
    assert "nokit" in captured.err
    assert captured.out == ""


def test_garbled_miss_fails(tmp_path):
    text = size.CALIBRATION[KIT].read_text()
    head, _, tail = text.partition("[[miss]]")
    assert tail, "the committed calibration holds no miss"
    start = tail.index("gain_least")
    end = tail.index("\n", start)
    path = tmp_path / "calibration.toml"
    path.write_text(head + "[[miss]]" + tail[:start] + "gain_least = nan" + tail[end:])
    with pytest.raises(size.SizeError, match="miss 1"):
        size.load_calibration(KIT, path)


def test_each_miss_makes_the_gaps_no_more_favourable(cal):
    base = size.load_calibration(KIT, rounds=False)
    assert cal["misses"], "the committed calibration holds no miss"
    for corner, gaps in base["gaps"].items():
        first = size.derive_gaps(base["extracted"][corner], base["model"][corner])
        assert size.worse_gaps(first, gaps) == gaps
