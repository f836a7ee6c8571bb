# ----------------------------------------------------------------
# test_sim.py: tests of the device parameter runs and table
# ----------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from megquad import kits, sim  # noqa: E402
from conftest import HAND_SIZED, at_point, early  # noqa: E402

LABEL = "sky130 tt"
TT    = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}

# Raw results printed by the sky130 tt run of `python3 -m megquad sim devices`
GOOD = {
    "i_on":   1.309201675e-03,
    "i_mid":  9.377988990e-04,
    "i_off":  4.879114660e-04,
    "q_gate": 2.302122000e-13,
    "fall_4": 6.490696000e-11,
    "rise_4": 7.060629000e-11,
    "fall_1": 2.139968000e-11,
    "rise_1": 2.193025000e-11,
    "i_drive_1": 5.201888798e-10,
    "i_drive_2": 1.459093735e-07,
    "i_drive_3": 2.240192304e-05,
    "i_drive_4": 2.925526869e-04,
    "i_drive_5": 6.494427839e-04,
    "i_drive_6": 9.377988990e-04,
    "i_drive_7": 1.156199404e-03,
}


def console(values=None, inside=(), before=(), after=()):
    """Console text of a run with its result block."""
    values = GOOD if values is None else values
    lines = ["Circuit: * devices: sky130 tt", *before,
             "q_in                =  -2.302122e-13 from=  0.00000e+00 to=  4.00000e-09",
             sim.BEGIN]
    lines += [f"{name} = {value:.9e}" for name, value in values.items()]
    lines += [*inside, sim.END, *after, "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def parse(text, returncode=0):
    return sim.parse_output(text, returncode, sim.raw_names(), LABEL)


def without(name):
    return {key: value for key, value in GOOD.items() if key != name}


# ----------------------------------------------------------------
# Console output
# ----------------------------------------------------------------

def test_good_output_gives_the_values():
    assert parse(console()) == pytest.approx(GOOD, rel=1e-9)


BROKEN = {
    "missing_value":   (lambda: (console(without("q_gate")), 0), "no value for q_gate"),
    "garbled_line":    (lambda: (console(inside=["i_on 1.2e-3"]), 0), "unparsed result line"),
    "trailing_field":  (lambda: (console(inside=["fall_9 = 1e-11 targ= 2e-10"]), 0), "unparsed result line"),
    "not_a_number":    (lambda: (console(without("i_on"), inside=["i_on = 1.0e-3x"]), 0), "no numeric value"),
    "not_finite":      (lambda: (console({**GOOD, "i_off": math.nan}), 0), "i_off is not finite"),
    "duplicated_name": (lambda: (console(inside=["i_mid = 9.0e-04"]), 0), "i_mid is given twice"),
    "unexpected_name": (lambda: (console(inside=["i_gate = 1.0e-04"]), 0), "unexpected result i_gate"),
    "failed_measure":  (lambda: (console(without("fall_4"), before=[
        " meas tran fall_4 trig v(c4_2) val=0.9 rise=1 targ v(c4_3) val=0.9 fall=1 failed!"]), 0), "a measure failed"),
    "failed_value":    (lambda: (console(without("rise_1"), inside=["rise_1 = failed"]), 0), "a measure failed"),
    "error_line":      (lambda: (console(after=["Error: measure  fall_4  (TRIG) : out of interval"]), 0),
                        "ngspice reports 'Error: measure"),
    "small_timestep":  (lambda: (console(before=["doAnalyses: TRAN:  Timestep too small; time = 1e-10"]), 0),
                        "ngspice reports"),
    "nonzero_exit":    (lambda: (console(), 1), "ngspice exited with 1"),
    "no_block":        (lambda: ("Circuit: * devices\n", 0), "no single result block"),
    "two_blocks":      (lambda: (console() + console(), 0), "no single result block"),
    "empty":           (lambda: ("", 0), "no single result block"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_output_fails(case):
    make, message = BROKEN[case]
    text, returncode = make()
    with pytest.raises(sim.SimError, match=re.escape(message)) as caught:
        parse(text, returncode)
    assert str(caught.value).startswith(f"{LABEL}: ")


# ----------------------------------------------------------------
# Figures from raw results
# ----------------------------------------------------------------

# Switch of 100 um. 1 mA at 10 mV is 10 ohm, or 1000 ohm um. With 0.6 mA
# at 3/4 drive the conductance falls from 0.1 S to 0.06 S over 0.45 V, so
# it reaches zero at 1.8 - 0.45 * 0.1/0.04 = 0.675 V. 50 fF at 1.5 GHz
# draws 0.4712 mA, and 130 fF charged to 1.8 V holds 234 fF V.
# d1 = 25 ps and d4 = 65 ps give tau = 40/3 ps and p = 25/tau - 1 = 0.875.
# At k/8 of 1.8 V the same straight line gives 0 up to 0.675 V, then
# 0.2, 0.4, 0.6 and 0.8 of the full-drive current.
HAND = {
    "i_on":   1.0e-3,
    "i_mid":  0.6e-3,
    "i_off":  2 * math.pi * 1.5e9 * 50e-15,
    "q_gate": 130e-15 * 1.8,
    "fall_1": 30e-12,
    "rise_1": 20e-12,
    "fall_4": 70e-12,
    "rise_4": 60e-12,
    "i_drive_1": 0.0,
    "i_drive_2": 0.0,
    "i_drive_3": 0.0,
    "i_drive_4": 0.2e-3,
    "i_drive_5": 0.4e-3,
    "i_drive_6": 0.6e-3,
    "i_drive_7": 0.8e-3,
}


def test_figures_by_hand(hand_sized):
    figures = sim.derive(HAND, "sky130", TT)
    assert figures == pytest.approx({
        "r_on_ohm_um": 1000.0,
        "c_off_ff_um": 0.5,
        "c_g_ff_um":   1.3,
        "v_t_v":       0.675,
        "tau_ps":      40 / 3,
        "p":           0.875,
        "fo4_ps":      65.0,
        "g_drive_1":   0.0,
        "g_drive_2":   0.0,
        "g_drive_3":   0.0,
        "g_drive_4":   0.2,
        "g_drive_5":   0.4,
        "g_drive_6":   0.6,
        "g_drive_7":   0.8,
    }, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("name", [name for name in sim.raw_names() if not name.startswith("i_drive_")])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_raw_value_must_be_positive(name, value):
    with pytest.raises(sim.SimError, match=f"sky130 tt: {name} = .* must be finite and positive"):
        sim.derive({**HAND, name: value}, "sky130", TT)


# v_t falls to zero where the current at 3/4 drive reaches 3/4 of the
# full-drive current, and is held below zero as long as it is finite.
# tau and p fail where d4 = d1 and d4 = 4 d1.
LIMITS = {
    "i_mid_below_3/4":    ({"i_mid": 0.75e-3 * (1 - 1e-6)}, None),
    "i_mid_above_3/4":    ({"i_mid": 0.75e-3 * (1 + 1e-6)}, None),
    "i_mid_at_i_on":      ({"i_mid": 1.0e-3}, "three-quarter drive"),
    "d4_just_over_d1":    ({"fall_4": 30.001e-12, "rise_4": 20.001e-12}, None),
    "d4_at_d1":           ({"fall_4": 30e-12, "rise_4": 20e-12}, "tau_ps"),
    "d4_below_d1":        ({"fall_4": 29e-12, "rise_4": 20e-12}, "tau_ps"),
    "d4_under_4_d1":      ({"fall_4": 4 * 30e-12 * 0.999, "rise_4": 4 * 20e-12 * 0.999}, None),
    "d4_over_4_d1":       ({"fall_4": 4 * 30e-12 * 1.001, "rise_4": 4 * 20e-12 * 1.001}, "p ="),
}

def test_v_t_changes_sign_at_three_quarters():
    below = sim.derive({**HAND, "i_mid": 0.75e-3 * (1 - 1e-6)}, "sky130", TT)
    above = sim.derive({**HAND, "i_mid": 0.75e-3 * (1 + 1e-6)}, "sky130", TT)
    assert 0 < below["v_t_v"] < 1e-4
    assert -1e-4 < above["v_t_v"] < 0


# The drive conductances may start at zero, but must rise to the
# full-drive current and never fall on the way.
LIMITS.update({
    "drive_negative":     ({"i_drive_1": -1e-12}, "conductance at 1/8 drive"),
    "drive_falls":        ({"i_drive_5": 0.2e-3 * (1 - 1e-6)}, "conductance at 5/8 drive"),
    "drive_level":        ({"i_drive_5": 0.2e-3}, None),
    "drive_at_full":      ({"i_drive_7": 1.0e-3}, None),
    "drive_above_full":   ({"i_drive_7": 1.0e-3 * (1 + 1e-6)}, "conductance at 7/8 drive"),
    "drive_not_finite":   ({"i_drive_3": math.nan}, "conductance at 3/8 drive"),
})


@pytest.mark.parametrize("case", sorted(LIMITS))
def test_figure_limits(case):
    change, message = LIMITS[case]
    raw = {**HAND, **change}
    if message is None:
        figures = sim.derive(raw, "sky130", TT)
        assert all(figures[name] > 0 for name in sim.FIGURES if name != "v_t_v")
        assert math.isfinite(figures["v_t_v"])
        curve = [figures[name] for name in sim.CURVE]
        assert curve == sorted(curve)
    else:
        with pytest.raises(sim.SimError, match=f"sky130 tt: .*{re.escape(message)}"):
            sim.derive(raw, "sky130", TT)


# ----------------------------------------------------------------
# Kits and corners
# ----------------------------------------------------------------

def test_unknown_kit_fails():
    for call in (lambda: sim.corners("nokit"), lambda: sim.measure(["nokit"]),
                 lambda: sim.device("nokit", "tt")):
        with pytest.raises(KeyError, match="unknown kit 'nokit', known: ihp-sg13g2, sky130"):
            call()


def test_cli_unknown_kit_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "megquad", "sim", "devices", "--kit", "nokit",
                             "--out", str(tmp_path / "devices.toml"), "--build", str(tmp_path)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("sim: unknown kit 'nokit', known: ihp-sg13g2, sky130")
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "devices.toml").exists()


@pytest.mark.parametrize("kit_name", sorted(kits.KITS))
def test_corners_from_the_limits(kit_name):
    names = [corner["name"] for corner in sim.corners(kit_name)]
    assert names == ["tt", "ss_hot", "ff_cold", "sf", "fs"]


def test_kit_table_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    entry = kits.operating_point("ihp-sg13g2")
    assert entry["osdi"] == ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                             "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"]
    assert entry["resistor_models"].startswith("$PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kits.kit("ihp-sg13g2")


def test_osdi_paths_expand():
    root = os.environ["PDK_ROOT"]
    assert kits.kit("sky130")["osdi"] == []
    paths = kits.kit("ihp-sg13g2")["osdi"]
    assert paths == [f"{root}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                     f"{root}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"]
    assert all(pathlib.Path(path).is_file() for path in paths)
    assert all(path.startswith("$PDK_ROOT") for path in kits.KITS["ihp-sg13g2"]["osdi"])
    assert pathlib.Path(kits.kit("ihp-sg13g2")["resistor_models"]).is_file()
    assert kits.kit("sky130")["resistor_models"] == ""


# First contact line of the default extraction style, in milliohm
CONTACT = {
    "sky130":     ("sky130A/libs.tech/magic/sky130A.tech", "ndc,nsc"),
    "ihp-sg13g2": ("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech", "alldiffcont"),
}


@pytest.mark.parametrize("kit_name", sorted(CONTACT))
def test_diffusion_contact_from_the_extraction_rules(kit_name):
    path, layers = CONTACT[kit_name]
    text = (pathlib.Path(os.environ["PDK_ROOT"]) / path).read_text()
    milliohm = re.search(rf"^\s*contact\s+{re.escape(layers)}\s+(\d+)", text, re.MULTILINE).group(1)
    assert kits.KITS[kit_name]["diff_contact_ohm"] == float(milliohm) / 1000


# ----------------------------------------------------------------
# Table
# ----------------------------------------------------------------

def test_committed_table_holds_every_kit_and_corner():
    assert sim.TABLE.read_text().startswith(
        "# Generated by `python3 -m megquad sim devices` (megquad/sim.py) with\n# ngspice 45.")
    table = sim.load_devices()
    assert list(table) == list(kits.KITS)
    for kit_name, entries in table.items():
        assert list(entries) == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
        for corner in sim.corners(kit_name):
            entry = entries[corner["name"]]
            assert all(isinstance(entry[name], float) and entry[name] > 0
                       for name in sim.FIGURES if name != "v_t_v")
            assert isinstance(entry["v_t_v"], float) and math.isfinite(entry["v_t_v"])
            assert (entry["process"], entry["vdd"], entry["temp"]) == \
                   (corner["process"], corner["vdd"], corner["temp"])
    assert sim.device("ihp-sg13g2", "ss_hot") == table["ihp-sg13g2"]["ss_hot"]


def test_slow_corner_is_slower():
    table = sim.load_devices()["sky130"]
    for name in ("r_on_ohm_um", "tau_ps"):
        assert table["ss_hot"][name] > table["tt"][name] > table["ff_cold"][name]


def edited_table(tmp_path, old, new):
    text = sim.TABLE.read_text()
    assert text.count(old) >= 1
    path = tmp_path / "devices.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no device table"):
        sim.load_devices(tmp_path / "devices.toml")


def test_table_missing_corner_fails(tmp_path):
    path = edited_table(tmp_path, "[ihp-sg13g2.ss_hot]", "[ihp-sg13g2.ss_warm]")
    with pytest.raises(sim.SimError, match="no entry for ihp-sg13g2 ss_hot"):
        sim.load_devices(path)


def test_table_unknown_corner_fails(tmp_path):
    text = sim.TABLE.read_text()
    block = text[text.index("[sky130.sf]"):text.index("[sky130.fs]")]
    path = tmp_path / "devices.toml"
    path.write_text(text + "\n" + block.replace("[sky130.sf]", "[sky130.sf_hot]"))
    with pytest.raises(sim.SimError, match="sky130 has no corner sf_hot in its limits"):
        sim.load_devices(path)


def test_table_missing_kit_fails(tmp_path):
    text = sim.TABLE.read_text()
    path = tmp_path / "devices.toml"
    path.write_text(text[:text.index("[ihp-sg13g2.tt]")])
    with pytest.raises(sim.SimError, match="no entry for kit ihp-sg13g2"):
        sim.load_devices(path)


def test_table_missing_key_fails(tmp_path):
    path = edited_table(tmp_path, "c_g_ff_um", "c_gate_ff_um")
    with pytest.raises(sim.SimError, match="sky130 tt: no c_g_ff_um"):
        sim.load_devices(path)


@pytest.mark.parametrize("value, message", [
    ('"abc"',   "is not a finite number"),
    ("true",    "is not a finite number"),
    ("nan",     "is not a finite number"),
    ("0.0",     "must be finite and positive"),
    ("-15.0",   "must be finite and positive"),
])
def test_table_garbled_value_fails(tmp_path, value, message):
    old = re.search(r"^tau_ps .*$", sim.TABLE.read_text(), re.MULTILINE).group(0)
    path = edited_table(tmp_path, old, f"tau_ps       = {value}")
    with pytest.raises(sim.SimError, match=f"sky130 tt: tau_ps = .* {message}"):
        sim.load_devices(path)


@pytest.mark.parametrize("value, message", [
    ("-0.5",    None),
    ("0.0",     None),
    ("nan",     "is not a finite number"),
    ("inf",     "is not a finite number"),
])
def test_table_v_t_is_held_finite_only(tmp_path, value, message):
    old = re.search(r"^v_t_v .*$", sim.TABLE.read_text(), re.MULTILINE).group(0)
    path = edited_table(tmp_path, old, f"v_t_v        = {value}")
    if message is None:
        assert sim.load_devices(path)["sky130"]["tt"]["v_t_v"] == float(value)
    else:
        with pytest.raises(sim.SimError, match=f"sky130 tt: v_t_v = .* {message}"):
            sim.load_devices(path)


def test_table_unparsed_fails(tmp_path):
    path = edited_table(tmp_path, "p            = ", "p            = = ")
    with pytest.raises(sim.SimError, match="unparsed table"):
        sim.load_devices(path)


def test_unknown_corner_fails():
    with pytest.raises(KeyError, match="unknown corner 'hot' of sky130, known: tt, ss_hot"):
        sim.device("sky130", "hot")


def test_written_table_reads_back(tmp_path):
    table = sim.load_devices()
    path = sim.write_table(table, tmp_path / "devices.toml", version="45")
    assert sim.load_devices(path) == table

    # One kit measured again keeps the other kit's entries
    changed = {"sky130": {name: {**entry, "tau_ps": 1.0} for name, entry in table["sky130"].items()}}
    sim.write_table(changed, path, version="45")
    again = sim.load_devices(path)
    assert again["sky130"]["ff_cold"]["tau_ps"] == 1.0
    assert again["ihp-sg13g2"] == table["ihp-sg13g2"]


# ----------------------------------------------------------------
# Runs in ngspice, sky130 tt
# ----------------------------------------------------------------

# Stand-in switch: 10 ohm at full drive, with a conductance that falls
# linearly to zero at 0.4 V, 50 fF drain to source and 130 fF gate to
# source.
KNOWN = {"r_on_ohm": 10.0, "v_t_v": 0.4, "c_drain_ff": 50.0, "c_gate_ff": 130.0}
KNOWN_CARDS = f"""\
.subckt known d g s b
Bchannel d s i = v(d,s) * {1 / KNOWN['r_on_ohm']:g} * max(v(g,s) - {KNOWN['v_t_v']:g}, 0) / {TT['vdd'] - KNOWN['v_t_v']:g}
Cdrain d s {KNOWN['c_drain_ff']}f
Cgate g s {KNOWN['c_gate_ff']}f
.ends known
"""


TT_CORNER = sim.corners("sky130")[0]

# Point file of the switch that sizing/devices.toml was run on
DEVICE_TABLE_POINT = HAND_SIZED


@early("device_table")
def device_table(folder):
    """The table's own tt run, on the switch that the table was run on."""
    with at_point(DEVICE_TABLE_POINT):
        return {"figures": sim.measure_corner("sky130", TT_CORNER, folder), "build": folder}


@early("device_known")
def device_known(folder):
    """The same deck with the stand-in switch."""
    deck = sim.render_deck("sky130", TT_CORNER, switch="known", extra=KNOWN_CARDS)
    raw = sim.run_deck(deck, folder, sim.raw_names(), "sky130 tt known", "sky130")
    return sim.derive(raw, "sky130", TT_CORNER)


@early("device_fanout")
def device_fanout(folder):
    """A fan-out-of-2 chain."""
    deck = sim.render_deck("sky130", TT_CORNER, fanouts=(2,))
    return sim.run_deck(deck, folder, sim.raw_names((2,)), "sky130 tt fo2", "sky130")


@pytest.fixture(scope="module")
def runs(device_table, device_known, device_fanout):
    return {"table": device_table["figures"], "known": device_known, "fo2": device_fanout,
            "build": device_table["build"]}


def test_run_reproduces_the_table(runs):
    committed = sim.device("sky130", "tt")
    for name in sim.FIGURES + sim.CURVE:
        assert runs["table"][name] == pytest.approx(committed[name], rel=0.005), name
    assert (runs["build"] / "sky130" / "tt" / "ngspice.log").is_file()


def test_known_switch_reads_back(runs):
    width = kits.switch_size("sky130")["width_um"]
    figures = runs["known"]
    assert figures["r_on_ohm_um"] / width == pytest.approx(KNOWN["r_on_ohm"], rel=0.01)
    assert figures["c_off_ff_um"] * width == pytest.approx(KNOWN["c_drain_ff"], rel=0.02)
    assert figures["c_g_ff_um"] * width == pytest.approx(KNOWN["c_gate_ff"], rel=0.02)
    assert figures["v_t_v"] == pytest.approx(KNOWN["v_t_v"], rel=0.01)
    for level, name in zip(sim.DRIVES, sim.CURVE):
        drive = level * TT["vdd"] / sim.DRIVE_STEPS
        expected = max(drive - KNOWN["v_t_v"], 0) / (TT["vdd"] - KNOWN["v_t_v"])
        assert figures[name] == pytest.approx(expected, abs=1e-6), name


def test_fanout_2_delay_from_tau_and_p(runs):
    figures = runs["table"]
    predicted = figures["tau_ps"] * (2 + figures["p"])
    simulated = 1e12 * (runs["fo2"]["rise_2"] + runs["fo2"]["fall_2"]) / 2
    assert simulated == pytest.approx(predicted, rel=0.10)
    assert figures["fo4_ps"] > simulated > figures["tau_ps"] * (1 + figures["p"])


# ----------------------------------------------------------------
# Runs that cannot give a figure
# ----------------------------------------------------------------

TINY = "* tiny\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"


def test_ngspice_error_fails(tmp_path):
    deck = TINY.replace("R1 a 0 1k", "X1 a 0 nosuch")
    with pytest.raises(sim.SimError, match="tiny: ngspice exited with 1"):
        sim.run_deck(deck, tmp_path, sim.raw_names(), "tiny", "sky130")
    assert "unknown subckt" in (tmp_path / "ngspice.log").read_text()


def test_run_without_results_fails(tmp_path):
    with pytest.raises(sim.SimError, match="tiny: no single result block"):
        sim.run_deck(TINY, tmp_path, sim.raw_names(), "tiny", "sky130")


def test_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "TIMEOUT_S", 0.001)
    with pytest.raises(sim.SimError, match="tiny: ngspice timed out"):
        sim.run_deck(TINY, tmp_path, sim.raw_names(), "tiny", "sky130")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimError, match="tiny: ngspice is not on PATH"):
        sim.run_deck(TINY, tmp_path, sim.raw_names(), "tiny", "sky130")
