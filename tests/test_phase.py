# ----------------------------------------------------------------
# test_phase.py: phase bench and its post script
# ----------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from megquad import kits, model, netlist, sim
from bench_runs import assembled, post_here
from conftest import HAND_SIZED, at_point, early

REPO     = pathlib.Path(__file__).resolve().parent.parent
DECK     = REPO / "benches" / "phase.sp"
POST     = REPO / "benches" / "phase.py"
FIXTURES = REPO / "tests" / "fixtures"

SLOTS = range(4)


def run_phase(tmp_path, delay_ps=0):
    """The phase bench on the gyrator_core schematic at sky130 tt, with
    the header that signoff would put in front, and the input clock
    optionally late by delay_ps."""
    path = netlist.write_block("gyrator_core", "sky130", tmp_path)
    text = assembled(DECK, "sky130", 1.8, path)
    if delay_ps:
        text, count = re.subn(r"^(Vck[pn] \w+ 0 pulse\(\S+ \S+ \{)", rf"\g<1>{delay_ps}p+", text,
                              flags=re.MULTILINE)
        assert count == 2
    (tmp_path / "phase.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "phase.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    text = result.stdout + result.stderr
    (tmp_path / "run.log").write_text(text)
    assert result.returncode == 0, text[-2000:]
    assert not re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE), text[-2000:]
    return text


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def measured(text, name):
    """A value of a meas line, which ngspice pads with spaces."""
    found = re.findall(rf"^{re.escape(name)}\s+=\s+(\S+)", text, re.MULTILINE)
    assert len(found) == 1, f"{name} measured {len(found)} times"
    return float(found[0])


@early("on_time")
def on_time(folder):
    return run_phase(folder)


# The limits on late phases were set on the hand-sized switch, so both
# runs of that test are made there.
@early("hand_sized_on_time")
def hand_sized_on_time(folder):
    with at_point(HAND_SIZED):
        return run_phase(folder)


@early("hand_sized_late")
def hand_sized_late(folder):
    with at_point(HAND_SIZED):
        return run_phase(folder, delay_ps=175)


# ----------------------------------------------------------------
# Bench
# ----------------------------------------------------------------

def test_gains_and_resistance_on_the_schematic(on_time):
    text = on_time
    gains = [printed(text, f"fwd_gain_s{slot}") for slot in SLOTS]
    gains += [printed(text, f"rev_inv_s{slot}") for slot in SLOTS]
    assert all(0.7 < gain < 0.8 for gain in gains)
    assert max(gains) - min(gains) < 0.01
    # The chain's own edges move each handover by a few ps, and the
    # four slots still tile the period.
    widths = [printed(text, f"slot_width_s{slot}_ps") for slot in SLOTS]
    assert widths == pytest.approx([500] * 4, abs=2.5)
    # crossings are interpolated between points T_m/150 apart
    assert sum(widths) == pytest.approx(2000, abs=0.5)

    # Second source: two switch channels of the table's r_on in series
    # with the 50 ohm line, against 100/sqrt(g) - 100 of the bench.
    device = sim.device("sky130", "tt")
    width = kits.switch_size("sky130")["width_um"]
    expected = model.series_resistance(device["r_on_ohm_um"], width)
    assert printed(text, "r_series_ohm") == pytest.approx(expected, rel=0.03)


def test_slots_follow_late_phases(hand_sized_late, hand_sized_on_time):
    """An input clock 175 ps late moves the phases by as much on top of
    the chain's own delay, which on a fixed slot would put the pulse
    near a handover. The bench takes its slots from the crossings at
    the gates and holds the gain of phases on time."""
    text, on_time = hand_sized_late, hand_sized_on_time
    for slot in SLOTS:
        late, timely = measured(text, f"rise{slot}"), measured(on_time, f"rise{slot}")
        assert late - timely == pytest.approx(175e-12, abs=1e-12)
    for slot in SLOTS:
        assert printed(text, f"fwd_gain_s{slot}") > 0.74
        assert printed(text, f"rev_inv_s{slot}") > 0.74
    assert printed(text, "r_series_ohm") < 17


# ----------------------------------------------------------------
# Post script
# ----------------------------------------------------------------

def run_post(folder, *options, env=None, process=False):
    """The post script in this process or, with process set, as signoff
    calls it."""
    if not process:
        return post_here(POST, "--dir", str(folder), *options, env=env)
    return subprocess.run([sys.executable, str(POST), "--dir", str(folder), *options],
                          capture_output=True, text=True, timeout=60, cwd=REPO, env=env)


def test_post_prints_the_model_check(tmp_path):
    shutil.copy(FIXTURES / "phase_extracted_tt.txt", tmp_path / "run.log")
    result = run_post(tmp_path, "--corner", "tt", process=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["r_bench_ohm"]) == pytest.approx(30.7749, rel=1e-5)
    ratio = float(figures["r_model_ratio"])
    assert ratio == pytest.approx(float(figures["r_model_ohm"]) / 30.7749, rel=1e-5)
    assert 0.7 <= ratio <= 1.3
    assert float(figures["r_model_bare_ohm"]) < float(figures["r_model_ohm"])


@pytest.mark.parametrize("case", ["no_log", "no_corner", "unknown_corner", "garbled", "other_kit"])
def test_post_fails_without_its_inputs(tmp_path, case):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    options = ["--corner", "tt"]
    if case != "no_log":
        shutil.copy(FIXTURES / "phase_extracted_tt.txt", tmp_path / "run.log")
    if case == "no_corner":
        options = []
    if case == "unknown_corner":
        options = ["--corner", "nocorner"]
    if case == "garbled":
        (tmp_path / "run.log").write_text("bench_f_in_hz = 1e9\nr_series_ohm = 2.5e+01x\n")
    if case == "other_kit":
        text = (tmp_path / "run.log").read_text()
        (tmp_path / "run.log").write_text(text.replace("bench_f_in_hz = 1", "bench_f_in_hz = 4"))
    result = run_post(tmp_path, *options, env=environment)
    assert result.returncode == 1
    assert result.stderr.startswith("phase: ")
    assert "Traceback" not in result.stderr
