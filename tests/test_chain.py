# ----------------------------------------------------------------
# test_chain.py: clock-chain calibration and model
# ----------------------------------------------------------------
import math
import pathlib
import re
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from megquad import chain, kits, sim  # noqa: E402
from conftest import early  # noqa: E402

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}

# Raw results printed by the sky130 tt run of `python3 -m megquad sim chain`
# at the hand-sized point
RAW = {
    "q_in":  -6.72824800e-15,
    "q_vdd": -6.22094200e-12,
    "q_div": -6.11914300e-13,
    "i_r":   2.817703500e-05,
    "i_dn":  4.767090029e-05,
    "i_dp":  5.439302558e-05,
    "rise":  9.207546000e-11,
    "fall":  5.895845000e-11,
    "w_in":  5.000000000e-10,
    "w_out": 5.168054000e-10,
}


def device(kit_name, corner):
    return sim.device(kit_name, corner)


def table_text(tmp_path, edit=None):
    text = chain.TABLE.read_text()
    if edit:
        text = edit(text)
    path = tmp_path / "chain.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------
# Calibration figures
# ----------------------------------------------------------------

def test_figures_by_hand(hand_sized):
    figures = chain.derive(RAW, "sky130", TT, device)
    vdd, t_m = 1.8, 2e-9
    assert figures["c_in_ff"] == pytest.approx(6.728248e-15 / vdd * 1e15)
    assert figures["r_fb_ohm"] == pytest.approx(vdd / 2.8177035e-5)
    assert figures["p_buffer_mw"] == pytest.approx(1e3 * vdd * 6.220942e-12 / (4 * t_m))
    assert figures["c_div_ff"] == pytest.approx(figures["p_div_mw"] * 1e-3 / (1e9 * vdd ** 2) * 1e15)
    assert figures["c_dn_ff_um"] == pytest.approx(
        4.767090029e-05 / (2 * math.pi * 0.5e9) / 39.28 * 1e15)

    # short-circuit energy is the rest of the buffer's energy
    wn, wp = chain.inverter_width("sky130")
    load = 4 * sim.device("sky130", "tt")["c_g_ff_um"] * 100
    gates = figures["c_in_ff"] * (3.4 + 11.55 + 39.28) + load
    drains = figures["c_dn_ff_um"] * wn + figures["c_dp_ff_um"] * wp
    energy = vdd * 6.220942e-12 / 4 * 1e15
    rest = energy - 2 * vdd ** 2 / figures["r_fb_ohm"] * t_m * 1e15 - vdd ** 2 * (gates + drains)
    assert figures["e_short_fj_um"] == pytest.approx(rest / (wn + wp), rel=1e-6)
    assert figures["edge_ratio"] == pytest.approx(92.07546 / (15.3639 * (3.4 + 0.410123)), rel=1e-4)


@pytest.mark.parametrize("name", ["q_in", "q_vdd", "i_r", "rise", "w_out"])
def test_figures_fail_on_wrong_sign(name):
    raw = dict(RAW, **{name: -RAW[name]})
    with pytest.raises(chain.ChainError, match="finite and positive"):
        chain.derive(raw, "sky130", TT, device)


def test_figures_fail_on_nan():
    raw = dict(RAW, fall=math.nan)
    with pytest.raises(chain.ChainError):
        chain.derive(raw, "sky130", TT, device)


# ----------------------------------------------------------------
# Table
# ----------------------------------------------------------------

def test_committed_table_loads_at_every_corner():
    table = chain.load_table()
    assert sorted(table["sky130"]) == sorted(corner["name"] for corner in sim.corners("sky130"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="no chain table"):
        chain.load_table(tmp_path / "none.toml")


def test_missing_corner_fails(tmp_path):
    path = table_text(tmp_path, lambda text: text.replace("[sky130.fs]", "[sky130.fs_other]"))
    with pytest.raises(chain.ChainError, match="no entry for sky130 fs"):
        chain.load_table(path)


def test_garbled_value_fails(tmp_path):
    # first r_fb_ohm quoted, whatever its value
    def quoted(text):
        text, count = re.subn(r"^(r_fb_ohm\s+= )(\S+)$", r'\1"\2"', text, count=1, flags=re.MULTILINE)
        assert count == 1
        return text

    path = table_text(tmp_path, quoted)
    with pytest.raises(chain.ChainError, match="r_fb_ohm"):
        chain.load_table(path)


def test_unparsed_table_fails(tmp_path):
    path = table_text(tmp_path, lambda text: text + "\n[sky130.tt\n")
    with pytest.raises(chain.ChainError, match="unparsed"):
        chain.load_table(path)


def test_table_of_other_sizes_fails(monkeypatch):
    monkeypatch.setitem(kits.CLOCK["sky130"], "taper", 3.5)
    with pytest.raises(chain.ChainError, match="other sizes"):
        chain.load_table()


def test_unknown_kit_fails(tmp_path):
    path = table_text(tmp_path, lambda text: text.replace("[sky130.tt]", "[nokit.tt]"))
    with pytest.raises(chain.ChainError, match="nokit"):
        chain.load_table(path)


# ----------------------------------------------------------------
# Power model
# ----------------------------------------------------------------

def test_load_term_by_hand():
    # The committed table is calibrated at the committed point, so the
    # sizes come from the point file that it was made at. Each of the four
    # phases drives four switch gates and has a feedback resistor on every
    # even stage of its buffer.
    point = kits.read_point(kits.POINTS["sky130"])
    width_um = point["switch"]["fingers"] * point["switch"]["finger_um"]
    resistors = 4 * (point["clock"]["stages"] // 2)
    cal = chain.calibration("sky130", "tt")
    terms = chain.power_terms("sky130", "tt", cal)
    c_g = sim.device("sky130", "tt")["c_g_ff_um"]
    assert terms["load"] == pytest.approx(1e3 * 0.5e9 * 1.8 ** 2 * 4 * 4 * c_g * width_um * 1e-15)
    assert terms["feedback"] == pytest.approx(1e3 * resistors * 1.8 ** 2 / cal["r_fb_ohm"])
    assert chain.clock_power("sky130", "tt", cal) == pytest.approx(sum(terms.values()))


def test_power_rises_with_the_supply():
    assert chain.clock_power("sky130", "ff_cold") > chain.clock_power("sky130", "tt") > \
        chain.clock_power("sky130", "ss_hot")


# ----------------------------------------------------------------
# Stage count and taper
# ----------------------------------------------------------------

def test_table_holds_the_chosen_chain():
    chosen, _ = chain.choose_chain("sky130")
    clock = kits.CLOCK["sky130"]
    assert clock["stages"] == chosen["stages"]
    assert clock["taper"] == pytest.approx(chosen["taper"], abs=0.05)
    assert chosen["edge_ps"] < chain.edge_limit_ps("sky130") == pytest.approx(200.0)


def test_fewest_stages_that_meet_are_chosen():
    cal = dict(chain.calibration("sky130", "ss_hot"))
    # slow enough that two stages miss and four meet
    chosen, options = chain.choose_chain("sky130", cal)
    assert [option["meets"] for option in options] == [False, True]
    assert chosen["stages"] == 4

    # fast enough that both meet, so two are chosen
    cal["edge_ratio"] /= 4
    chosen, options = chain.choose_chain("sky130", cal)
    assert [option["meets"] for option in options] == [True, True]
    assert chosen["stages"] == 2


def test_no_chain_meets_fails():
    cal = dict(chain.calibration("sky130", "ss_hot"), edge_ratio=10.0)
    with pytest.raises(chain.ChainError, match="no stage count"):
        chain.choose_chain("sky130", cal)


def test_edge_just_past_the_limit_misses():
    cal = dict(chain.calibration("sky130", "ss_hot"))
    chosen, _ = chain.choose_chain("sky130", cal)
    # scale the edge to 1.001 of the limit for four stages
    cal["edge_ratio"] *= 1.001 * chain.edge_limit_ps("sky130") / chosen["edge_ps"]
    with pytest.raises(chain.ChainError):
        chain.choose_chain("sky130", cal)
    cal["edge_ratio"] /= 1.002
    chosen, _ = chain.choose_chain("sky130", cal)
    assert chosen["stages"] == 4


# ----------------------------------------------------------------
# Pulse-width transient at the slow corner
# ----------------------------------------------------------------

@early("slow_corner_run")
def slow_corner_run(folder):
    corner = next(corner for corner in sim.corners("sky130") if corner["name"] == chain.SLOW_CORNER)
    return chain.measure_corner("sky130", corner, folder)


def test_slow_corner_run_meets_the_edge_rule_and_matches_the_table(slow_corner_run):
    figures = slow_corner_run
    committed = chain.calibration("sky130", chain.SLOW_CORNER)
    for name in chain.FIGURES:
        assert figures[name] == pytest.approx(committed[name], rel=1e-3), name

    limit = chain.edge_limit_ps("sky130")
    assert max(figures["edge_rise_ps"], figures["edge_fall_ps"]) < limit
    assert 0.9 < figures["pulse_out_ps"] / figures["pulse_in_ps"] < 1.1
