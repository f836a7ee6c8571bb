# ----------------------------------------------------------------
# test_study.py: SG13G2 study, choice and its inputs
# ----------------------------------------------------------------
import pathlib
import re
import tomllib

import numpy
import pytest

from megquad import clock, kits, mc, netlist, study

REPO = pathlib.Path(__file__).resolve().parent.parent

ROWS = [
    mc.Row("duty_ip", "clock", "duty_ip_pct", "%", 0, 22.5, 27.5),
    mc.Row("power", "clock", "power_mw", "mW", 0, None, 15.0),
    mc.Row("isolation", "sparam_tx", "iso_tx_rx_db", "dB", 0, 15.0, None),
    mc.Row("il_tx_ant", "sparam_tx", "il_tx_ant_db", "dB", 0, None, 3.0),
]


def figures(duty=25.0, power=10.0, iso=18.0, loss=2.5):
    corner = {"clock.duty_ip_pct": duty, "clock.power_mw": power,
              "sparam_tx.iso_tx_rx_db": iso, "sparam_tx.il_tx_ant_db": loss}
    return {"tt": dict(corner), "ss_hot": dict(corner)}


# ----------------------------------------------------------------
# Margins and the choice
# ----------------------------------------------------------------

@pytest.mark.parametrize("row, inside, outside", [
    (ROWS[0], 27.49, 27.51),
    (ROWS[0], 22.51, 22.49),
    (ROWS[1], 14.99, 15.01),
    (ROWS[2], 15.01, 14.99),
    (ROWS[3], 2.99, 3.01),
])
def test_margin_changes_sign_at_each_limit(row, inside, outside):
    assert study.relative_margin(row, inside) > 0 > study.relative_margin(row, outside)


def test_margin_in_units_of_the_limit():
    assert study.relative_margin(ROWS[0], 25.0) == pytest.approx(1.0)
    assert study.relative_margin(ROWS[2], 18.0) == pytest.approx(0.2)
    assert study.relative_margin(ROWS[3], 2.7) == pytest.approx(0.1)


def test_tightest_row_and_corner():
    found = figures()
    found["ss_hot"]["sparam_tx.iso_tx_rx_db"] = 15.3
    margin, row, corner = study.tightest(ROWS, found)
    assert (row, corner) == ("isolation", "ss_hot")
    assert margin == pytest.approx(0.02)


def test_missing_figure_fails():
    found = figures()
    del found["ss_hot"]["clock.power_mw"]
    with pytest.raises(study.StudyError, match="no figure clock.power_mw"):
        study.tightest(ROWS, found)


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_width_choice_in_both_orders(order):
    # the narrow point saves power but leaves less isolation margin
    points = {"wide": figures(power=14.0, iso=18.0), "narrow": figures(power=9.0, iso=15.6)}
    results = {name: points[name] for name in order}
    name, margin, row, corner, met = study.choose(results, ROWS)
    assert (name, row, met) == ("wide", "power", True)
    assert margin == pytest.approx(1.0 / 15.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_no_point_meets_gives_the_least_miss(order):
    points = {"a": figures(loss=3.2), "b": figures(loss=3.05)}
    name, margin, row, corner, met = study.choose({key: points[key] for key in order}, ROWS)
    assert (name, row, met) == ("b", "il_tx_ant", False)
    assert margin == pytest.approx(-0.05 / 3.0)


def test_no_point_fails():
    with pytest.raises(study.StudyError, match="no point"):
        study.choose({}, ROWS)


# ----------------------------------------------------------------
# Chains
# ----------------------------------------------------------------

def chain_run(edge=40.0, duty=25.0, power=12.0, order=1):
    slow = {"edge_max_ps": edge, "duty_ip_pct": duty, "power_mw": 6.0}
    fast = {"edge_max_ps": 20.0, "duty_ip_pct": duty, "power_mw": power, "phase_order_ok": order}
    return {"slow": slow, "fast": fast}


def test_edge_rule_is_forty_percent_of_a_slot():
    assert study.edge_limit_ps() == pytest.approx(50.0)


def test_edge_just_past_the_rule_misses():
    assert study.chain_margin(chain_run(edge=49.9), ROWS) > 0
    assert study.chain_margin(chain_run(edge=50.1), ROWS) < 0


def test_chain_power_just_past_the_limit_misses():
    assert study.chain_margin(chain_run(power=14.9), ROWS) > 0
    assert study.chain_margin(chain_run(power=15.1), ROWS) < 0


def test_chain_out_of_order_or_unread_has_no_margin():
    assert study.chain_margin(chain_run(order=0), ROWS) is None
    assert study.chain_margin({"slow": chain_run()["slow"], "fast_error": "x"}, ROWS) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_chain_with_most_margin_is_picked_in_both_orders(order):
    point_a = study.Point(40.0, 4, 2.0, 4.0)
    point_b = study.Point(40.0, 4, 2.2, 4.0)
    entries = [(point_a, chain_run(edge=45.0), study.chain_margin(chain_run(edge=45.0), ROWS)),
               (point_b, chain_run(edge=42.0, power=14.5),
                study.chain_margin(chain_run(edge=42.0, power=14.5), ROWS))]
    picked = study.pick_chain([entries[index] for index in order])
    assert picked[0] == point_a


def test_no_chain_runs_fails():
    with pytest.raises(study.StudyError, match="no chain"):
        study.pick_chain([(study.Point(40.0, 4, 2.0), {}, None)])


# ----------------------------------------------------------------
# Points and netlists
# ----------------------------------------------------------------

def test_point_sizes_reach_the_netlist():
    point = study.Point(45.0, 4, 2.14, 5.0, latch_um=2.0)
    text = netlist.render_block("gyrator_core", study.KIT, point.switch(), point.clock())
    assert "XM1 A1 G B1 VSS sg13_lv_nmos L=0.13u W=45u ng=18" in text
    assert re.search(r"\.subckt inverter_1 A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos L=0.13u W=5u ng=1\n"
                     r"XMP Y A VDD VDD sg13_lv_pmos L=0.13u W=10u ng=1", text)
    assert "XMNI D CK X VSS sg13_lv_nmos L=0.13u W=2u ng=1" in text
    assert "XRF Y A VSS rhigh W=0.5u L=10u" in text


def test_width_off_the_finger_grid_fails():
    with pytest.raises(study.StudyError, match="whole number"):
        study.Point(41.0, 4, 2.0).switch()


def test_ideal_divider_replaces_only_the_divider():
    point = study.Point(40.0, 4, 2.0, 4.0)
    text = netlist.render_block("gyrator_core", study.KIT, point.switch(), point.clock())
    swapped = study.ideal_divider(text)
    assert swapped.count(".subckt divider ") == 1
    assert "XMASTER" not in swapped and "Vip ip VSS pulse" in swapped
    assert swapped.replace(study.ideal_divider_text(), "") == \
        text[:text.index(".subckt divider ")] + text[text.index(".ends divider\n") + len(".ends divider\n"):]


def test_sky130_netlist_keeps_its_cards(hand_sized):
    text = netlist.render_block("gyrator_core", "sky130")
    assert "XM1 A1 G B1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10" in text
    assert "XRF Y A VSS sky130_fd_pr__res_xhigh_po_0p35 L=8.7 mult=1" in text


# ----------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------

def test_limits_give_the_binding_rows():
    names = [row.name for row in study.spec_rows()]
    assert names[:5] == ["duty_ip", "duty_qp", "duty_in", "duty_qn", "power"]
    assert "isolation" in names and "phase_rev_s3" in names
    assert not any(name.endswith("_mismatch") or name == "area" for name in names)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no limits file"):
        study.spec_rows(tmp_path / "none.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(study.StudyError, match="unparsed"):
        study.spec_rows(garbled)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no run folder"):
        study.run_folder(tmp_path, "clock", "tt")


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no bench log"):
        study.clock_figures(tmp_path)
    with pytest.raises(study.StudyError, match="no waveform file"):
        study.clock_figures(tmp_path, clock.kit_counts(study.KIT))
    (tmp_path / "sparam_phase0.txt").write_text("time v(sp)-v(sn)\n0 x\n")
    with pytest.raises(study.StudyError):
        study.sparam_figures("tx", tmp_path)
    with pytest.raises(study.StudyError):
        study.core_clock(tmp_path)


def test_missing_or_garbled_phase_log_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no bench log"):
        study.phase_figures(tmp_path)
    (tmp_path / "run.log").write_text("fwd_gain_s0 = nan-ish\n")
    with pytest.raises(study.StudyError):
        study.phase_figures(tmp_path)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no study results"):
        study.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"a\": ")
    with pytest.raises(study.StudyError, match="unparsed"):
        study.load(tmp_path / "bad.json")
    study.save({"a": [1, 2]}, tmp_path / "good.json")
    assert study.load(tmp_path / "good.json") == {"a": [1, 2]}


# ----------------------------------------------------------------
# Decks
# ----------------------------------------------------------------

def test_study_runs_the_shared_decks_with_the_kit_include():
    # the configuration names its netlist relative to the repository
    folder, config = study.prepare(study.kit_point(), build=REPO / "build" / "tests" / "study")
    text = config.read_text()
    for name, path in study.DECKS.items():
        assert path == REPO / "benches" / f"{name}.sp"
        assert f'deck = "benches/{name}.sp"' in text
    assert 'include = ["benches/kit_sg13g2.inc"]' in text


def test_kit_point_is_the_kit_table():
    point = study.kit_point()
    assert (point.width_um, point.stages, point.taper) == (45.0, 4, 2.14)
    assert (point.unit_um, point.latch_um, point.nor_um) == (5.0, 8.0, 2.0)
    # the same width, which the drawn quads split into longer fingers
    assert point.switch() == {"fingers": 18, "finger_um": 2.5}
    assert kits.switch_size(study.KIT)["width_um"] == point.width_um
    table = point.clock()
    for key in ("inverter", "latch", "nor", "feedback", "stages", "taper"):
        assert table[key] == kits.CLOCK[study.KIT][key]


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_fewer_missed_rows_win_over_a_smaller_miss(order):
    # "two" misses loss and isolation by little, "one" misses loss alone by more
    points = {"one": figures(loss=3.10), "two": figures(loss=3.05, iso=14.9)}
    name, margin, row, corner, met = study.choose({key: points[key] for key in order}, ROWS)
    assert (name, row, met) == ("one", "il_tx_ant", False)
    assert study.missed(ROWS, points["two"]) == ["il_tx_ant", "isolation"]


# ----------------------------------------------------------------
# Whole-core clock figures on a drawn waveform
# ----------------------------------------------------------------

T_IN = 0.25e-9
T_M  = 2 * T_IN
VDD  = 1.2


def clock_record(folder, order=("ip", "qp", "in", "qn"), width=0.25, current=-1e-3):
    """Four trapezoid phases one slot apart from the first clock rise,
    the supply at VDD and a constant current, over the clock deck's run."""
    counts = clock.kit_counts(study.KIT)
    stop = (counts["periods"] + 0.25) * T_M
    time = numpy.arange(0, stop + 1e-13, T_M / 2000)
    edge = T_IN / 10

    def trapezoid(delay, high):
        phase = numpy.mod(time - delay, T_M)
        rise = numpy.clip(phase / edge, 0, 1)
        fall = numpy.clip((high + edge - phase) / edge, 0, 1)
        return VDD * numpy.minimum(rise, fall) * (time >= delay)

    start = T_IN / 2 - edge / 2
    ckp = VDD * (numpy.mod(time - start, T_IN) < T_IN / 2) * (time >= start)
    columns = {"v(ckp)": ckp, "v(ckn)": VDD - ckp}
    for slot, name in enumerate(order):
        columns[f"v(xdut.{name})"] = trapezoid(start + slot * T_M / 4, width * T_M)
    columns["v(vdd)"] = numpy.full_like(time, VDD)
    columns["i(vvdd)"] = numpy.full_like(time, current)
    names = ["time"] + list(columns)
    rows = numpy.column_stack([time] + list(columns.values()))
    with open(pathlib.Path(folder) / "clock.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_core_clock_reads_a_drawn_record(tmp_path):
    clock_record(tmp_path)
    found = study.core_clock(tmp_path)
    assert found["phase_order_ok"] == 1
    assert found["power_mw"] == pytest.approx(1.2, rel=1e-6)
    for name in ("ip", "qp", "in", "qn"):
        assert found[f"duty_{name}_pct"] == pytest.approx(25.0, abs=0.05)


def test_core_clock_out_of_order(tmp_path):
    clock_record(tmp_path, order=("ip", "qn", "in", "qp"))
    assert study.core_clock(tmp_path)["phase_order_ok"] == 0


def test_core_clock_short_run_fails(tmp_path):
    clock_record(tmp_path)
    path = tmp_path / "clock.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(study.StudyError, match="before the stop time"):
        study.core_clock(tmp_path)


def divider_found(order_ss=0, duty=25.0, power=12.0):
    found = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        values = {f"duty_{name}_pct": duty for name in ("ip", "qp", "in", "qn")}
        values.update(power_mw=power, phase_order_ok=order_ss if corner == "ss_hot" else 1)
        found[corner] = values
    return found


def test_divider_margin_counts_running_corners():
    running, margin = study.divider_margin(divider_found(duty=24.0), ROWS)
    assert running == 2
    # duty 24 % leaves 0.6 of its half range, power 12 mW 0.2 of 15 mW
    assert margin == pytest.approx(0.2)
    unread = divider_found()
    unread["tt"]["duty_ip_pct"] = None
    assert study.divider_margin(unread, ROWS)[1] < 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_divider_running_at_more_corners_wins_in_both_orders(order):
    point_a = study.Point(45.0, 4, 2.1, 5.0, latch_um=2.0)
    point_b = study.Point(45.0, 4, 2.1, 5.0, latch_um=6.0)
    found_a, found_b = divider_found(order_ss=0, duty=25.0), divider_found(order_ss=1, duty=23.0)
    entries = [(point_a, found_a, study.divider_margin(found_a, ROWS)),
               (point_b, found_b, study.divider_margin(found_b, ROWS))]
    assert study.pick_divider([entries[index] for index in order])[0] == point_b


@pytest.mark.parametrize("order", [("c", "d"), ("d", "c")])
def test_equal_tightest_rows_go_to_the_next_margin(order):
    # both miss the loss alike; "d" has more isolation margin
    points = {"c": figures(loss=3.1, iso=16.0), "d": figures(loss=3.1, iso=17.0)}
    name, margin, row, corner, met = study.choose({key: points[key] for key in order}, ROWS)
    assert (name, met) == ("d", False)


# ----------------------------------------------------------------
# Committed summary and the kit table
# ----------------------------------------------------------------

def test_kit_table_holds_the_chosen_point():
    with open(study.SUMMARY, "rb") as stream:
        summary = tomllib.load(stream)
    name = summary["choice"]["point"]
    entry = next(entry for entry in summary["width"].values() if entry["point"] == name)
    point = study.Point(entry["width_um"], entry["stages"], entry["taper"], entry["unit_um"],
                        entry["latch_um"], entry["nor_um"])
    assert point.name == name
    assert kits.switch_size(study.KIT)["width_um"] == kits.switch_size(study.KIT, point.switch())["width_um"]
    assert kits.clock_size(study.KIT) == kits.clock_size(study.KIT, point.clock())


def test_summary_choice_names_its_misses():
    with open(study.SUMMARY, "rb") as stream:
        summary = tomllib.load(stream)
    choice = summary["choice"]
    entry = next(entry for entry in summary["width"].values() if entry["point"] == choice["point"])
    assert choice["met"] is False and choice["missed"] == entry["missed"]
    assert len(summary["width"]) >= 6


def test_ideal_gates_carry_the_edge_and_duty():
    point = study.Point(45.0, 4, 2.14, 5.0)
    text = netlist.render_block("gyrator_core", study.KIT, point.switch(), point.clock())
    swapped = study.ideal_gates(text, 46.0, 0.27)
    # a 10% to 90% edge of 46 ps is a 0 to 100% ramp of 57.5 ps
    assert ".param trise=57.5p high={0.27*2*tin}" in swapped
    assert "XDIV " not in swapped and swapped.count(".subckt clock_gen ") == 1


def test_limit_that_is_no_number_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power"\nfigure = "clock.power_mw"\nmax = "15"\n')
    with pytest.raises(study.StudyError, match="not a number"):
        study.spec_rows(limits)
