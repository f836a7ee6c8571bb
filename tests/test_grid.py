# ----------------------------------------------------------------
# test_grid.py: brute-force grid, verdicts and least point
# ----------------------------------------------------------------
import json
import math
import tomllib

import pytest

from megquad import confirm, grid, kits

# The hand-sized core, whose fingers of 10 um divide most grid widths
BASE   = {"switch": {"fingers": 10, "finger_um": 10.0},
          "clock":  {"stages": 4, "taper": 3.4, "unit_wn_um": 1.0, "unit_wp_um": 2.0,
                     "feedback_um": 8.7}}
POINTS = grid.grid_points("sky130", BASE)


def figures(loss=2.0):
    return {corner: {"sparam_tx.il_tx_ant_db": loss, "clock.phase_order_ok": 1}
            for corner in grid.CORNERS}


def saved(out, point, **record):
    folder = out / grid.name_of(point)
    folder.mkdir(parents=True, exist_ok=True)
    data = {"point": point, "corners": list(grid.CORNERS), "benches": list(grid.BENCHES)}
    data.update(record or {"figures": figures()})
    grid.save(folder / grid.SAVED, data)
    return folder


def judge(kit_name, point, found):
    """Stand-in judge on the worst loss, limit 3 dB."""
    worst, corner = max((values["sparam_tx.il_tx_ant_db"], name) for name, values in found.items())
    row = {"worst": worst, "corner": corner, "limit": 3.0, "margin": 3.0 - worst,
           "met": worst <= 3.0}
    return {"met": row["met"], "rows": {"il_tx_ant": row}}


def area_by_width(kit_name, point):
    return 100.0 * grid.width_of(point)


def summary(out, points, **options):
    return grid.run("sky130", out=out, judge=judge, area=area_by_width, summary_only=True,
                    points=points, **options)


# ----------------------------------------------------------------
# Points
# ----------------------------------------------------------------

def test_grid_holds_every_size():
    assert len(POINTS) == 100
    assert len({grid.name_of(point) for point in POINTS}) == 100
    kept = ("unit_wn_um", "unit_wp_um", "feedback_um")
    for point in POINTS:
        assert [point["clock"][key] for key in kept] == [BASE["clock"][key] for key in kept]
    for stages, tapers in grid.TAPERS.items():
        found = sorted({point["clock"]["taper"] for point in POINTS
                        if point["clock"]["stages"] == stages})
        assert found == sorted(tapers) and len(found) == 5
    widths = sorted({grid.width_of(point) for point in POINTS})
    assert len(widths) == 10
    for width, nominal in zip(widths, range(60, 106, 5)):
        assert width == pytest.approx(nominal, abs=0.06)


@pytest.mark.parametrize("width, fingers, finger_um", [
    (60.0, 6, 10.0), (100.0, 10, 10.0), (65.0, 7, 9.29), (75.0, 8, 9.38), (105.0, 11, 9.55),
])
def test_width_in_fingers_of_the_base(width, fingers, finger_um):
    assert grid.switch_of(width, BASE["switch"]["finger_um"]) == \
        {"fingers": fingers, "finger_um": finger_um}


def test_base_point_lies_on_the_grid():
    assert BASE in POINTS


def test_base_point_is_the_committed_one():
    assert grid.base_point("sky130") == kits.read_point(kits.POINTS["sky130"])


def test_unknown_kit_fails():
    with pytest.raises(grid.GridError, match="nokit"):
        grid.base_point("nokit")
    with pytest.raises(grid.GridError, match="nokit"):
        grid.grid_points("nokit", BASE)


# ----------------------------------------------------------------
# Least point
# ----------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_of_two_passing_points_in_both_orders(tmp_path, order):
    pair = [POINTS[0], POINTS[5]]
    for point in pair:
        saved(tmp_path, point)
    data = summary(tmp_path, [pair[index] for index in order])
    assert data["least"]["name"] == grid.name_of(POINTS[0])
    assert data["least"]["area_um2"] == pytest.approx(6000.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_failing_point_is_never_chosen(tmp_path, order):
    pair = [POINTS[0], POINTS[5]]
    saved(tmp_path, pair[0], figures=figures(loss=3.1))
    saved(tmp_path, pair[1])
    data = summary(tmp_path, [pair[index] for index in order])
    assert data["least"]["name"] == grid.name_of(pair[1])
    statuses = {entry["name"]: entry["status"] for entry in data["points"]}
    assert statuses[grid.name_of(pair[0])] == "missed"


def test_nothing_passes_gives_no_least_point(tmp_path):
    pair = [POINTS[0], POINTS[5]]
    for point in pair:
        saved(tmp_path, point, figures=figures(loss=3.5))
    data = summary(tmp_path, pair)
    assert data["least"] is None
    text = grid.summary_text(data)
    assert "# No grid point meets every row." in text
    assert tomllib.loads(text)["least"] == {"found": False}
    assert "grid: no point meets every row" in grid.report_lines(data)


def test_unmeasured_point_is_never_the_least(tmp_path):
    small, large = POINTS[0], POINTS[5]
    saved(tmp_path, small, error="spec/clock/ss_hot: qp: too few crossings")
    saved(tmp_path, large)
    data = summary(tmp_path, [small, large])
    assert data["least"]["name"] == grid.name_of(large)
    assert any(grid.name_of(small) in line for line in grid.report_lines(data))

    saved(tmp_path, small)
    saved(tmp_path, large, error="no run folder")
    data = summary(tmp_path, [small, large])
    assert data["least"]["name"] == grid.name_of(small)


def test_verdict_that_disagrees_with_its_rows_fails(tmp_path):
    saved(tmp_path, POINTS[0])

    def wrong(kit_name, point, found):
        verdict = judge(kit_name, point, found)
        return dict(verdict, met=False)

    with pytest.raises(grid.GridError, match="disagrees"):
        grid.run("sky130", out=tmp_path, judge=wrong, area=area_by_width, summary_only=True,
                 points=[POINTS[0]])


@pytest.mark.parametrize("value", [math.nan, 0.0, None])
def test_area_that_is_no_positive_number_fails(tmp_path, value):
    saved(tmp_path, POINTS[0])
    with pytest.raises(grid.GridError, match="area"):
        grid.run("sky130", out=tmp_path, judge=judge, area=lambda *_: value, summary_only=True,
                 points=[POINTS[0]])


# ----------------------------------------------------------------
# Saved runs
# ----------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ('{"point": ', "unparsed"),
    ("[1, 2]", "not a table of runs"),
])
def test_garbled_saved_figures_fail(tmp_path, text, message):
    folder = saved(tmp_path, POINTS[0])
    (folder / grid.SAVED).write_text(text)
    with pytest.raises(grid.GridError, match=message):
        summary(tmp_path, [POINTS[0]])


def test_saved_figures_that_are_no_numbers_fail(tmp_path):
    found = figures()
    found["ss_hot"]["sparam_tx.il_tx_ant_db"] = "2.0"
    saved(tmp_path, POINTS[0], figures=found)
    with pytest.raises(grid.GridError, match="ss_hot sparam_tx.il_tx_ant_db"):
        summary(tmp_path, [POINTS[0]])


def test_saved_figures_of_another_point_or_corner_fail(tmp_path):
    folder = saved(tmp_path, POINTS[0])
    data = json.loads((folder / grid.SAVED).read_text())
    grid.save(folder / grid.SAVED, dict(data, point=POINTS[1]))
    with pytest.raises(grid.GridError, match="another point"):
        summary(tmp_path, [POINTS[0]])
    found = figures()
    del found["sf"]
    saved(tmp_path, POINTS[0], figures=found)
    with pytest.raises(grid.GridError, match="exactly the corners"):
        summary(tmp_path, [POINTS[0]])


def test_summary_only_without_saved_runs_fails(tmp_path):
    with pytest.raises(grid.GridError, match="no saved runs"):
        summary(tmp_path, [POINTS[0]])


def test_finished_points_are_not_run_again(tmp_path, monkeypatch):
    runs = []

    def simulate(kit_name, point, folder, corners, benches, jobs):
        runs.append((grid.name_of(point), jobs))
        if point == POINTS[2]:
            raise confirm.ConfirmError(f"{folder}: no run folder")
        return figures()

    monkeypatch.setattr(grid.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(confirm, "simulate", simulate)
    saved(tmp_path, POINTS[0])
    data = grid.run("sky130", jobs=3, out=tmp_path, judge=judge, area=area_by_width,
                    points=POINTS[:3])
    assert sorted(runs) == sorted((grid.name_of(point), 3) for point in POINTS[1:3])
    assert data["ran"] == 2
    assert [entry["status"] for entry in data["points"]] == ["met", "met", "unmeasured"]
    assert data["transients"] == 3 * 25

    runs.clear()
    grid.run("sky130", jobs=3, out=tmp_path, judge=judge, area=area_by_width, points=POINTS[:3])
    assert runs == []


# ----------------------------------------------------------------
# Summary
# ----------------------------------------------------------------

def test_summary_table_says_what_wrote_it(tmp_path):
    pair = [POINTS[0], POINTS[5]]
    saved(tmp_path, pair[0])
    saved(tmp_path, pair[1], figures=figures(loss=3.2))
    data = summary(tmp_path, pair, search={"point": BASE, "transients": 40})
    text = grid.summary_text(data)
    first = "# Generated by `python3 -m megquad.grid --kit sky130` (megquad/grid.py)\n"
    assert text.startswith(first)
    assert "not a CI figure" in text.splitlines()[2]

    table = tomllib.loads(text)
    assert table["grid"]["points"] == 2 and table["grid"]["transients"] == 50
    assert table["least"]["name"] == grid.name_of(pair[0])
    assert table["search"]["transients"] == 40
    assert table["search"]["grid_status"] == "off the grid"
    rows = table["point"][grid.name_of(pair[1])]["rows"]
    assert rows["columns"] == list(grid.COLUMNS)
    assert rows["il_tx_ant"][1] == "tt" and rows["il_tx_ant"][4] is False


def test_main_writes_the_summary_from_saved_runs(tmp_path, monkeypatch, capsys):
    pair = [POINTS[0], POINTS[5]]
    for point in pair:
        saved(tmp_path, point)
    path = tmp_path / "grid_sky130.toml"
    monkeypatch.setitem(grid.SUMMARIES, "sky130", path)
    monkeypatch.setattr(grid, "grid_points", lambda *_: pair)
    monkeypatch.setattr(grid, "judge_function", lambda: judge)
    monkeypatch.setattr(grid, "area_function", lambda: area_by_width)
    assert grid.main(["--kit", "sky130", "--summary-only", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert f"grid: least point {grid.name_of(pair[0])}, 60 um, 6000.0 um2" in printed
    assert tomllib.loads(path.read_text())["least"]["found"] is True


def test_main_of_an_unknown_kit_fails(capsys):
    assert grid.main(["--kit", "nokit", "--summary-only"]) == 1
    assert "no grid of kit 'nokit'" in capsys.readouterr().err
