# ----------------------------------------------------------------
# test_confirm.py: schematic runs of a design point
# ----------------------------------------------------------------
import copy
import pathlib
import re
import shutil
import tomllib

import pytest

from megquad import clock, confirm, kits, study
from bench_runs import write_log
from conftest import early

REPO  = pathlib.Path(__file__).resolve().parent.parent
POINT = kits.read_point(REPO / "sizing" / "point_sky130.toml")


def other_point():
    point = copy.deepcopy(POINT)
    point["switch"].update(fingers=7, finger_um=9.29)
    point["clock"].update(stages=2, taper=8.0)
    return point


# ----------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------

def test_configuration_names_the_point_netlist(tmp_path):
    config = confirm.prepare("sky130", other_point(), tmp_path)
    text = config.read_text()
    assert text.startswith("# Written by megquad.confirm for one design point. Not a sign-off.\n")

    data = tomllib.loads(text)
    assert data["include"] == "signoff/megquad_sky130.limits.toml"
    (cell,) = data["cell"]
    assert (cell["name"], cell["layout"]) == ("gyrator_core", "")
    netlist = pathlib.Path(cell["schematic"])
    assert netlist == tmp_path / "gyrator_core.spice"
    assert re.search(r"sky130_fd_pr__nfet_01v8 L=0.15 W=65.03 nf=7", netlist.read_text())
    assert kits.read_point(tmp_path / "point.toml") == other_point()

    assert {bench["name"]: bench["deck"] for bench in data["bench"]} == {
        "clock": "benches/clock.sp", "sparam_tx": "benches/sparam_tx.sp",
        "sparam_ant": "benches/sparam_ant.sp", "phase": "benches/phase.sp"}
    assert not any("post" in bench for bench in data["bench"])
    assert data["spice"] == {"include": ["benches/kit_sky130.inc"], "options": "rshunt=1e9 klu"}


def test_configuration_inside_the_project_names_it_relative():
    path = REPO / "build" / "x" / "gyrator_core.spice"
    assert study.shown(path) == "build/x/gyrator_core.spice"


def test_unknown_kit_fails_clearly(tmp_path):
    expected = "no schematic runs for kit 'nokit', known: sky130"
    with pytest.raises(confirm.ConfirmError, match=expected):
        confirm.prepare("nokit", POINT, tmp_path)
    with pytest.raises(confirm.ConfirmError, match="kit 'nokit'"):
        confirm.simulate("nokit", POINT, tmp_path, ["tt"], ["clock"])
    with pytest.raises(confirm.ConfirmError, match="kit 'nokit'"):
        confirm.transients(["clock"], ["tt"], kit_name="nokit")
    assert not (tmp_path / "gyrator_core.spice").exists()


def test_point_with_an_odd_stage_count_fails(tmp_path):
    point = copy.deepcopy(POINT)
    point["clock"]["stages"] = 3
    with pytest.raises(confirm.ConfirmError, match="even stage count"):
        confirm.prepare("sky130", point, tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"corners": []}, "at least one corner"),
    ({"benches": ["twotone"]}, "no bench twotone"),
    ({"jobs": 0}, "jobs=0"),
])
def test_run_without_corners_benches_or_jobs_fails(tmp_path, change, message):
    arguments = {"corners": ["tt"], "benches": ["clock"], "jobs": 1, **change}
    with pytest.raises(confirm.ConfirmError, match=message):
        confirm.simulate("sky130", POINT, tmp_path, **arguments)


# ----------------------------------------------------------------
# Figures of the run folders
# ----------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path):
    expected = re.escape(f"no run folder {tmp_path}/spec/clock/ss_hot")
    with pytest.raises(confirm.ConfirmError, match=expected):
        confirm.figures("sky130", tmp_path, ["clock"], ["ss_hot"])


@pytest.mark.parametrize("bench, waveform", [
    ("clock", clock.WAVEFORM),
    ("sparam_tx", "sparam_phase0.txt"),
    ("sparam_ant", "sparam_phase0.txt"),
])
def test_garbled_run_folder_fails(tmp_path, bench, waveform):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    counts = {"periods": 2, "window": 1, "steps": 150}
    write_log(folder, counts=counts, carrier=bench != "clock")
    (folder / waveform).write_text("time v(ckp)\n0 x\n")
    with pytest.raises(confirm.ConfirmError, match=re.escape(str(folder))):
        confirm.figures("sky130", tmp_path, [bench], ["tt"])


def test_garbled_phase_log_fails(tmp_path):
    folder = tmp_path / "spec" / "phase" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("fwd_gain_s0 = 0.75\nfwd_gain_s1 = garbled\n")
    with pytest.raises(confirm.ConfirmError, match=re.escape(str(folder))):
        confirm.figures("sky130", tmp_path, ["phase"], ["tt"])


# ----------------------------------------------------------------
# Transient count
# ----------------------------------------------------------------

def test_transient_counts_of_the_decks():
    assert {bench: confirm.transients([bench], ["tt"])
            for bench in ("clock", "sparam_tx", "sparam_ant", "phase")} == \
        {"clock": 1, "sparam_tx": 2, "sparam_ant": 2, "phase": 3}
    assert confirm.transients(confirm.BENCHES, ["tt", "ss_hot", "ff_cold", "sf", "fs"]) == 25


@pytest.mark.parametrize("body, count", [
    (".tran 1n 10n\n.end\n", 1),
    (".tran 1n 10n\n.control\nrun\nalterparam a=1\nreset\nrun\ntran 1n 5n\n.endc\n.end\n", 3),
    ("* .tran 1n 10n\n.control\ntran 1n 5n\nmeas tran x find v(a) at=1n\n.endc\n.end\n", 1),
])
def test_transient_count_of_a_deck(tmp_path, body, count):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n" + body)
    assert confirm.deck_transients(deck) == count


@pytest.mark.parametrize("body, message", [
    (".control\nforeach n 1 2\ntran 1n 5n\nend\n.endc\n", "inside a control block"),
    (".tran 1n 10n\n.control\necho no run\n.endc\n", "no transient"),
])
def test_transient_count_that_is_unknown_fails(tmp_path, body, message):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n" + body + ".end\n")
    with pytest.raises(confirm.ConfirmError, match=message):
        confirm.deck_transients(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(confirm.ConfirmError, match="no deck"):
        confirm.deck_transients(tmp_path / "none.sp")


# ----------------------------------------------------------------
# Clock bench of the committed point
# ----------------------------------------------------------------

@early("committed_clock_run")
def committed_clock_run(folder):
    """The committed point's clock bench at tt, a few seconds."""
    return folder, confirm.simulate("sky130", POINT, folder, ["tt"], ["clock"], jobs=1)


def test_committed_point_duty_at_tt(committed_clock_run):
    _, found = committed_clock_run
    assert list(found) == ["tt"]
    values = found["tt"]
    assert values["clock.phase_order_ok"] == 1
    for phase in kits.PHASES:
        assert 22.5 <= values[f"clock.duty_{phase}_pct"] <= 27.5, phase
    assert 0 < values["clock.power_mw"] < 10


def test_truncated_waveform_of_a_run_fails(committed_clock_run, tmp_path):
    folder, _ = committed_clock_run
    shutil.copytree(folder / confirm.RUNS, tmp_path / confirm.RUNS)
    waveform = tmp_path / confirm.RUNS / "spec" / "clock" / "tt" / clock.WAVEFORM
    lines = waveform.read_text().splitlines(keepends=True)
    waveform.write_text("".join(lines[:len(lines) // 2]))
    with pytest.raises(confirm.ConfirmError, match="before the stop time"):
        confirm.figures("sky130", tmp_path / confirm.RUNS, ["clock"], ["tt"])
