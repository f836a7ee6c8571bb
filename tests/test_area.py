# ----------------------------------------------------------------
# test_area.py: fitted area model of gyrator_core
# ----------------------------------------------------------------
import argparse
import pathlib

import klayout.db
import pytest

from megquad import area, kits

REPO      = pathlib.Path(__file__).resolve().parent.parent
# The hand-sized core, drawn at 73.13 x 63.785 um
HAND_SIZED = REPO / "tests" / "cases" / "points" / "hand_sized_sky130.toml"

# frame, switch, inverter and square terms of the synthetic layouts
TRUE = {"frame_um2": 1500.0, "switch_um_um2": 1.2, "inverter_um_um2": 2.5,
        "squares_um2": 3.0}


def row(name, switch_um, inverter_um, squares, area_um2=None, role="fit"):
    values = {"switch_um": switch_um, "inverter_um": inverter_um, "squares": squares}
    if area_um2 is None:
        area_um2 = area.model_area(TRUE, values)
    return {"name": name, "role": role, "features": values, "area_um2": area_um2}


def independent_rows():
    """Eight layouts whose three features vary apart from each other."""
    sizes = [(640, 720, 274), (1728, 152, 137), (720, 330, 46), (880, 84, 160),
             (1216, 1052, 80), (1144, 1430, 206), (640, 125, 114), (1440, 1208, 343)]
    return [row(f"fit{index}", *size) for index, size in enumerate(sizes, start=1)]


# ----------------------------------------------------------------
# Features
# ----------------------------------------------------------------

def test_features_at_the_hand_sized_point():
    values = area.features("sky130", kits.read_point(HAND_SIZED))
    # 16 switches of 10 fingers of 10 um
    assert values["switch_um"] == pytest.approx(1600.0)
    # Unit 1.0/2.0 um and taper 3.4 give nfet stages of 1.00, 3.40,
    # 3 x 3.85 = 11.55 and 8 x 4.91 = 39.28 um (55.23 um), pfets of
    # twice each finger (110.46 um), 165.69 um per buffer.
    assert values["inverter_um"] == pytest.approx(4 * 165.69)
    # stages 2 and 4 of four buffers carry 8.7 um of 0.35 um wide resistor
    assert values["squares"] == pytest.approx(8 * 8.7 / 0.35)


def test_two_stages_carry_one_resistor_per_buffer():
    values = area.features("sky130", area.point(6, 7.5, 2, 10.0, 2.5, 4.0))
    assert values["switch_um"] == pytest.approx(16 * 45.0)
    # stages of 2.5 and 25 um, the second in 5 fingers of 5 um
    assert values["inverter_um"] == pytest.approx(4 * 3 * 27.5)
    assert values["squares"] == pytest.approx(4 * 4.0 / 0.35)


def test_unknown_kit_fails():
    design = kits.read_point(HAND_SIZED)
    with pytest.raises(area.AreaError, match="kit 'nokit' has no area model"):
        area.features("nokit", design)
    with pytest.raises(area.AreaError, match="nokit"):
        area.load_table("nokit")
    with pytest.raises(area.AreaError, match="nokit"):
        area.modelled_area("nokit", design)
    with pytest.raises(area.AreaError, match="nokit"):
        area.measure("nokit", {"hand_sized": design})


# ----------------------------------------------------------------
# Fit
# ----------------------------------------------------------------

def test_exact_linear_layouts_give_back_the_terms():
    fitted = area.fit(independent_rows())
    for term, value in TRUE.items():
        assert fitted["coefficients"][term] == pytest.approx(value, rel=1e-9)
    assert fitted["rms_um2"] < 1e-6
    assert fitted["max_um2"] < 1e-6
    assert fitted["layouts"] == 8


def test_residual_of_a_known_offset():
    rows = independent_rows()
    # the true terms leave 10 um2 rms, so the best fit leaves no more
    for index, entry in enumerate(rows):
        entry["area_um2"] += 10.0 if index % 2 else -10.0
    fitted = area.fit(rows)
    assert 0 < fitted["rms_um2"] <= 10.0
    assert fitted["max_um2"] >= fitted["rms_um2"]


def test_fewer_than_six_layouts_are_refused():
    with pytest.raises(area.AreaError, match="at least 6"):
        area.fit(independent_rows()[:5])


def test_sizes_that_scale_together_are_refused():
    # every feature proportional to one size
    rows = [row(f"fit{size}", 16 * size, 6 * size, 2 * size) for size in range(40, 120, 10)]
    with pytest.raises(area.AreaError, match="confounded"):
        area.fit(rows)


def test_inverter_at_half_the_switch_width_is_refused():
    rows = [row(f"fit{index}", switch, switch / 2, squares)
            for index, (switch, squares) in enumerate([(640, 80), (880, 300), (1100, 46),
                                                       (1300, 200), (1500, 114), (1728, 274)])]
    with pytest.raises(area.AreaError, match="confounded"):
        area.fit(rows)


def test_nearly_dependent_features_are_refused_by_their_inflation():
    # the inverter width follows the switch width within about 1 %
    rows = [row(f"fit{index}", switch, switch / 2 + wobble, squares)
            for index, (switch, wobble, squares) in enumerate(
                [(640, 3, 80), (880, -4, 300), (1100, 5, 46), (1300, -2, 200),
                 (1500, 4, 114), (1728, -5, 274)])]
    with pytest.raises(area.AreaError, match="variance inflation"):
        area.fit(rows)


def test_a_feature_that_does_not_vary_is_refused():
    rows = [row(entry["name"], entry["features"]["switch_um"], entry["features"]["inverter_um"], 200)
            for entry in independent_rows()]
    with pytest.raises(area.AreaError, match="squares does not vary"):
        area.fit(rows)


def test_held_out_error_by_hand():
    coefficients = {"frame_um2": 1000.0, "switch_um_um2": 1.0, "inverter_um_um2": 2.0,
                    "squares_um2": 3.0}
    # 1000 + 100 + 2 x 50 + 3 x 10 = 1230 um2 modelled, 1200 um2 drawn
    held = area.held_out_error(coefficients, [row("held", 100, 50, 10, 1200.0, "held_out")])
    assert held["layouts"]["held"]["modelled_um2"] == pytest.approx(1230.0)
    assert held["error_um2"] == pytest.approx(30.0)
    assert held["error_pct"] == pytest.approx(2.5)


def test_no_held_out_layout_fails():
    with pytest.raises(area.AreaError, match="held out"):
        area.held_out_error(TRUE, [])


def test_the_layouts_of_the_kit_vary_independently():
    rows = [{"name": name, "features": area.features("sky130", design), "area_um2": 1.0}
            for name, design in area.FIT_POINTS["sky130"].items()]
    assert len(rows) >= area.MIN_LAYOUTS
    fitted = area.fit(rows)
    assert max(fitted["vif"].values()) < area.VIF_LIMIT
    held = list(area.HELD_OUT["sky130"].values())
    assert len(held) == 1 and held[0] not in area.FIT_POINTS["sky130"].values()


# ----------------------------------------------------------------
# Table
# ----------------------------------------------------------------

def written_table(tmp_path):
    """A table of seven exact fit layouts and one held out."""
    rows = independent_rows()
    rows[-1]["role"] = "held_out"
    for entry in rows:
        entry["point"] = kits.read_point(HAND_SIZED)
        entry["width_um"], entry["height_um"] = 10.0, entry["area_um2"] / 10.0
    rows[-1]["point"] = area.HELD_OUT["sky130"]["held"]
    result = area.evaluate("sky130", rows)
    return area.write_table(tmp_path / "area.toml", "sky130", result, rows)


def test_table_reads_back(tmp_path):
    path = written_table(tmp_path)
    assert path.read_text().startswith("# Generated by `python3 -m megquad area --kit sky130`")
    table = area.load_table("sky130", path)
    for term, value in TRUE.items():
        assert table["coefficients"][term] == pytest.approx(value, rel=1e-5)
    design = kits.read_point(HAND_SIZED)
    assert area.modelled_area("sky130", design, table) == pytest.approx(
        area.model_area(TRUE, area.features("sky130", design)), rel=1e-5)
    assert [entry["role"] for entry in table["layout"]][-1] == "held_out"


def test_missing_table_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no area table"):
        area.load_table("sky130", tmp_path / "area.toml")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "area.toml"
    path.write_text('kit = "sky130"\n[coefficients\nframe_um2 = 1\n')
    with pytest.raises(area.AreaError, match="unparsed table"):
        area.load_table("sky130", path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\nsquares_um2 ", "\nsquare_um2 "), "coefficients.squares_um2 = None"),
    (lambda text: text.replace("[coefficients]", "[model]"), r"no \[coefficients\] table"),
    (lambda text: text.replace("frame_um2            = 1500.0", "frame_um2 = nan"), "frame_um2 = nan"),
    (lambda text: text.replace("frame_um2            = 1500.0", 'frame_um2 = "1500"'),
     "not a finite number"),
    (lambda text: text.replace('kit   = "sky130"', 'kit   = "nokit"'), "for kit 'nokit'"),
])
def test_table_without_a_valid_coefficient_fails(tmp_path, edit, message):
    path = written_table(tmp_path)
    text = path.read_text()
    edited = edit(text)
    assert edited != text
    path.write_text(edited)
    with pytest.raises(area.AreaError, match=message):
        area.load_table("sky130", path)


def test_committed_table_holds_the_layouts_of_the_code():
    table = area.load_table("sky130")
    assert table["coefficients"]["frame_um2"] > 0
    points = area.layout_points("sky130")
    assert [entry["name"] for entry in table["layout"]] == list(points)
    for entry in table["layout"]:
        role, design = points[entry["name"]]
        assert entry["role"] == role
        assert {"switch": entry["switch"], "clock": entry["clock"]} == design
        assert entry["modelled_um2"] == pytest.approx(
            area.modelled_area("sky130", design, table), abs=1e-3)
    assert table["fit"]["layouts"] == len(area.FIT_POINTS["sky130"]) >= area.MIN_LAYOUTS


# ----------------------------------------------------------------
# Drawn layouts
# ----------------------------------------------------------------

def test_hand_sized_point_is_drawn_at_its_signoff_area(tmp_path):
    design = kits.read_point(HAND_SIZED)
    rows = area.measure("sky130", {"hand_sized": design}, tmp_path, jobs=1)
    assert rows[0]["width_um"] == pytest.approx(73.13, abs=0.001)
    assert rows[0]["height_um"] == pytest.approx(63.785, abs=0.001)
    assert rows[0]["area_um2"] == pytest.approx(4664.597, abs=0.01)
    assert area.collect("sky130", {"hand_sized": design}, tmp_path) == rows


def test_committed_point_is_drawn_within_its_limit_of_the_model(tmp_path):
    design = kits.read_point(REPO / "sizing" / "point_sky130.toml")
    drawn = area.measure("sky130", {"committed": design}, tmp_path, jobs=1)[0]["area_um2"]
    modelled = area.modelled_area("sky130", design)
    assert abs(drawn - modelled) / modelled * 100 <= area.ERROR_LIMIT_PCT


def test_a_point_that_does_not_draw_fails(tmp_path):
    # a switch of one finger is refused by the layout
    design = area.point(1, 10.0, 4, 3.4, 1.0, 8.7)
    with pytest.raises(area.AreaError, match="layout one failed"):
        area.measure("sky130", {"one": design}, tmp_path, jobs=1)


def test_missing_and_empty_gds_fail(tmp_path):
    with pytest.raises(area.AreaError, match="no GDS"):
        area.bounding_box(tmp_path / "gyrator_core.gds")
    layout = klayout.db.Layout()
    layout.create_cell("gyrator_core")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(area.AreaError, match="empty"):
        area.bounding_box(path)


def test_summary_of_another_point_fails(tmp_path):
    folder = tmp_path / "fit1"
    folder.mkdir()
    (folder / "point.toml").write_text(kits.point_text(kits.read_point(HAND_SIZED), []))
    with pytest.raises(area.AreaError, match="another point"):
        area.collect("sky130", {"fit1": area.FIT_POINTS["sky130"]["fit1"]}, tmp_path)


def test_command_fails_on_a_summary_without_layouts(tmp_path, capsys):
    args = argparse.Namespace(kit="sky130", jobs=1, out=str(tmp_path), summary_only=True)
    assert area.run(args) == 1
    assert "area: layout fit1 is not drawn" in capsys.readouterr().err


@pytest.mark.parametrize("name", sorted(area.FIT_POINTS["sky130"]) + sorted(area.HELD_OUT["sky130"]))
def test_every_layout_of_the_fit_is_one_the_generator_draws(name):
    from megquad.layout.geometry import ClockGeometry
    design = {**area.FIT_POINTS["sky130"], **area.HELD_OUT["sky130"]}[name]
    with kits.design_point("sky130", design):
        ClockGeometry("sky130")
