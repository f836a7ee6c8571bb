# ----------------------------------------------------------------
# test_review_cases.py: cases from the second review of the plan
# ----------------------------------------------------------------
import os
import pathlib
import re
import subprocess

import pytest

from megquad import kits, netlist
from conftest import early

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "review"


def run_deck(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


# ----------------------------------------------------------------
# Noise bench: a transient adds no device noise
# ----------------------------------------------------------------

def test_transient_has_no_thermal_noise(tmp_path):
    text = run_deck(CASES / "no_device_noise.sp", tmp_path)
    assert figure(text, "rms_resistor") == 0.0

    # 0.91 nV/rtHz through 50 ohm into 1 pF: 0.91n * sqrt(1/(4 R C)) = 64 uV
    assert figure(text, "rms_trnoise") == pytest.approx(64e-6, rel=0.2)


# ----------------------------------------------------------------
# Phase bench: a pulse that meets a late handover
# ----------------------------------------------------------------

@early("slot_delay_run")
def slot_delay_run(folder):
    path = netlist.write_block("switch_quads", "sky130", folder)
    deck = (CASES / "slot_delay.sp").read_text()
    deck = deck.replace("MODELS", kits.kit("sky130")["models"]).replace("NETLIST", str(path))
    (folder / "slot_delay.sp").write_text(deck)
    return run_deck(folder / "slot_delay.sp", folder)


def test_pulse_at_handover_loses_gain(slot_delay_run):
    text = slot_delay_run

    # Centred in its slot the pulse passes, on the handover it fails the 0.5 row.
    assert figure(text, "gain_late_0") > 0.5
    assert figure(text, "gain_late_175p") < 0.5
