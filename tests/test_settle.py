# ----------------------------------------------------------------
# test_settle.py: shortest settled run of each bench
# ----------------------------------------------------------------
import math
import pathlib
import tomllib

import pytest

from megquad import settle, sparam
from test_sparam import COUNTS, LEAK_TERMS, PATH_TERMS, T_M, bench_terms, write_folder

REPO = pathlib.Path(__file__).resolve().parent.parent
LOSS = {"il_tx_ant_db": 0.001}


def decaying(first_error, rate=0.5, periods=24, figure="il_tx_ant_db", final=2.0):
    """{end: {figure: value}} whose error from its final value shrinks by
    rate each period from first_error at the window that ends at 2."""
    return {end: {figure: final + first_error * rate ** (end - 2)} for end in range(2, periods + 1)}


# ----------------------------------------------------------------
# Shortest settled window
# ----------------------------------------------------------------

@pytest.mark.parametrize("error, end", [(0.00099, 2), (0.00101, 3)])
def test_window_just_inside_and_just_past_the_tolerance(error, end):
    # halving from 0.00101: 0.000505 at the window that ends at 3
    assert settle.settled_end({"tt": decaying(error)}, LOSS) == end


def test_later_corner_sets_the_end_in_both_orders():
    early, late = decaying(0.0009), decaying(0.1)
    # 0.1 halves to 0.00078 at the window that ends at 9
    assert settle.settled_end({"tt": early, "ss_hot": late}, LOSS) == 9
    assert settle.settled_end({"ss_hot": late, "tt": early}, LOSS) == 9


def test_a_late_excursion_moves_the_end_past_it():
    series = decaying(0.0005)
    series[10]["il_tx_ant_db"] += 0.002
    assert settle.settled_end({"tt": series}, LOSS) == 11


def test_every_figure_must_settle():
    series = decaying(0.0001)
    for end, values in series.items():
        values["iso_tx_rx_db"] = 16.0 + 0.5 ** (end - 2)
    # 0.5 ** 8 = 0.0039 at the window that ends at 10
    tolerances = {"il_tx_ant_db": 0.001, "iso_tx_rx_db": 0.005}
    assert settle.settled_end({"tt": series}, tolerances) == 10
    assert settle.settled_end({"tt": series}, LOSS) == 2


def test_errors_of_either_sign():
    rising, falling = decaying(0.01), decaying(-0.01)
    assert settle.settled_end({"tt": rising}, LOSS) == settle.settled_end({"tt": falling}, LOSS) == 6


BROKEN = {
    "no_corner":      ({}, LOSS, "no corner"),
    "never_settles":  ({"tt": {end: {"il_tx_ant_db": (-1) ** end} for end in range(2, 25)}}, LOSS,
                       "no window before"),
    "missing_figure": ({"tt": decaying(0.1)}, {"iso_tx_rx_db": 0.005}, "no figure iso_tx_rx_db"),
    "no_reference":   ({"tt": decaying(0.1, periods=20)}, LOSS, "no window ends at T_m 24"),
    "unlike_windows": ({"tt": decaying(0.1), "ss_hot": decaying(0.1, periods=24) | {1: {"il_tx_ant_db": 2.0}}},
                       LOSS, "differ from the other corners"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_series_fail(case):
    series, tolerances, message = BROKEN[case]
    with pytest.raises(settle.SettleError, match=message):
        settle.settled_end(series, tolerances)


# ----------------------------------------------------------------
# Phase bench launched early and late
# ----------------------------------------------------------------

def phase_run(gain, r_series=25.0, slot=None, shift=0.0):
    figures = {name: gain for name in settle.PHASE_GAINS}
    if slot is not None:
        figures[settle.PHASE_GAINS[slot]] += shift
    figures["r_series_ohm"] = r_series
    return figures


@pytest.mark.parametrize("shift, settled", [(0.0049, True), (0.0051, False), (-0.0051, False)])
def test_phase_gap_just_inside_and_past_the_tolerance(shift, settled):
    early, late = phase_run(0.6, slot=5, shift=shift), phase_run(0.6)
    gap = settle.phase_gap(early, late)
    assert gap["gain"] == pytest.approx(abs(shift))
    assert settle.phase_settled({"tt": gap}) is settled
    assert settle.phase_gap(late, early)["gain"] == pytest.approx(abs(shift))


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_phase_resistance_at_any_corner_fails(order):
    good = settle.phase_gap(phase_run(0.6, 25.0), phase_run(0.6, 25.4))
    bad = settle.phase_gap(phase_run(0.6, 25.0), phase_run(0.6, 25.6))
    gaps = dict(zip(order, (good, bad)))
    assert settle.phase_settled(gaps) is False
    assert settle.phase_settled({"tt": good}) is True


def test_phase_without_corners_fails():
    with pytest.raises(settle.SettleError, match="no corner"):
        settle.phase_settled({})


def test_phase_log_without_a_gain_fails(tmp_path):
    (tmp_path / "run.log").write_text("fwd_gain_s0 = 0.6\n")
    with pytest.raises(settle.SettleError, match="fwd_gain_s1"):
        settle.phase_figures(tmp_path)


# ----------------------------------------------------------------
# Windows of a long run
# ----------------------------------------------------------------

def test_windows_of_a_long_run_read_as_the_post_does(tmp_path):
    """A synthetic run 3 T_m longer than the bench's: every window from
    the end of its start-up gives the known image term."""
    periods = COUNTS["periods"] + 3
    folder = write_folder(tmp_path, bench_terms("tx", PATH_TERMS, LEAK_TERMS), end=periods * T_M)
    series = settle.sparam_series(folder, "tx", "sky130", periods)
    assert sorted(series) == list(range(2, periods + 1))
    for end in range(COUNTS["periods"], periods + 1):
        assert series[end]["il_tx_ant_db"] == pytest.approx(3.098, abs=0.01)
        assert series[end]["iso_tx_rx_db"] == pytest.approx(23.098, abs=0.01)
    counts = dict(COUNTS, periods=periods)
    assert series[periods]["il_tx_ant_db"] == sparam.measure("tx", folder, "sky130", counts)["il_tx_ant_db"]


def test_run_folder_needs_exactly_one(tmp_path):
    base = tmp_path / "spec" / "phase"
    (base / "tt").mkdir(parents=True)
    (base / "tt_phase_launch_period_2.0").mkdir()
    (base / "tt_phase_launch_period_5.0").mkdir()
    assert settle.run_folder(tmp_path, "phase", "tt") == base / "tt"
    assert settle.run_folder(tmp_path, "phase", "tt", "phase_launch_period_5.0").name.endswith("5.0")
    with pytest.raises(settle.SettleError, match="2 run folders"):
        settle.run_folder(tmp_path, "phase", "tt", True)
    with pytest.raises(settle.SettleError, match="0 run folders"):
        settle.run_folder(tmp_path, "phase", "ss_hot")


def test_unknown_kit_fails():
    with pytest.raises(settle.SettleError, match="nokit"):
        settle.configuration("nokit")


# ----------------------------------------------------------------
# Committed summaries
# ----------------------------------------------------------------

@pytest.mark.parametrize("kit_name", sorted(settle.SUMMARIES))
def test_summary_names_its_generator_and_fixes_the_counts(kit_name):
    path = settle.SUMMARIES[kit_name]
    text = path.read_text()
    assert f"python3 -m megquad settle --kit {kit_name}" in text.splitlines()[3]
    summary = tomllib.loads(text)
    include = sparam.kit_include(kit_name)
    assert sparam.deck_counts(include, "sparam")["periods"] == max(
        summary["sparam_tx"]["settled_end"], summary["sparam_ant"]["settled_end"])
    assert sparam.deck_counts(include, "clock")["periods"] == summary["clock"]["settled_end"]
    assert summary["phase"]["settled"] is True
    assert math.isclose(summary["phase"]["tolerance"]["gain"], settle.TOLERANCES["phase"]["gain"])
