# ----------------------------------------------------------------
# test_benches.py: the four decks on gyrator_core
# ----------------------------------------------------------------
import pathlib
import re

import pytest

from megquad import kits, netlist

REPO    = pathlib.Path(__file__).resolve().parent.parent
BENCHES = REPO / "benches"
DECKS   = ("clock", "phase", "sparam_tx", "sparam_ant")

PIN_NETS = "ckp ckn p1p p1n l1p l1n l2p l2n p2p p2n vdd 0"
RF_PINS  = ("p1p", "p1n", "l1p", "l1n", "l2p", "l2n", "p2p", "p2n")
GATES    = set(kits.PHASES) | {f"xdut.{phase}" for phase in kits.PHASES}


# ----------------------------------------------------------------
# Deck reading
# ----------------------------------------------------------------

def elements(text):
    """Element lines of a deck outside its control block, as fields."""
    lines, control = [], False
    for line in text.splitlines()[1:]:
        stripped = line.strip()
        if stripped.lower().startswith(".control"):
            control = True
        if stripped.lower().startswith(".endc"):
            control = False
            continue
        if control or not stripped or stripped[0] in "*.+":
            continue
        lines.append(stripped.split())
    return lines


def phase_sources(text):
    """Sources with a pulse on a switch gate net."""
    found = []
    for fields in elements(text):
        if fields[0][0].lower() in "vi" and "pulse(" in " ".join(fields).lower():
            if {node.lower() for node in fields[1:3]} & GATES:
                found.append(fields[0])
    return found


def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


# ----------------------------------------------------------------
# Device under test
# ----------------------------------------------------------------

def test_core_pins_in_order():
    text = netlist.render_block("gyrator_core", "sky130")
    header = re.search(r"^\.subckt gyrator_core (.*)$", text, re.MULTILINE).group(1)
    assert header.lower().split() == PIN_NETS.replace(" 0", " vss").split()


@pytest.mark.parametrize("name", DECKS)
def test_deck_holds_the_core_alone(name):
    text = deck(name)
    instances = [fields for fields in elements(text) if fields[0][0].lower() == "x"]
    assert [" ".join(fields) for fields in instances] == [f"Xdut {PIN_NETS} gyrator_core"]
    cards = [line for line in text.splitlines() if not line.startswith("*")]
    for cell in ("switch_quads", "clock_gen", "switch_gates", ".subckt"):
        assert not [line for line in cards if cell in line.lower()]
    assert phase_sources(text) == []


@pytest.mark.parametrize("name", DECKS)
def test_deck_without_phase_sources_passes_only_clean(name):
    """An ideal phase source put back on a gate is found."""
    text = deck(name) + "Vqp xdut.qp 0 pulse(0 {vdd} 0 1p 1p 499p 2n)\nVin in 0 pulse(0 1 0)\n"
    assert phase_sources(text) == ["Vqp", "Vin"]


@pytest.mark.parametrize("name", DECKS)
def test_deck_feeds_the_core(name):
    text = deck(name)
    assert "Vvdd vdd 0 {vdd}" in text.splitlines()
    params = dict(re.findall(r"(\w+)=(\S+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".param"))))
    assert float(params["fin"]) == kits.kit("sky130")["f_in"]
    assert params["tin"] == "{1/fin}"
    assert params["tm"] == "{2*tin}"
    assert params["tedge"] == "{tin/10}"
    assert params["z0"] == "50"

    # complementary input clock, CKP low at the start, 50 ohm each side
    lines = text.splitlines()
    assert "Vckp sckp 0 pulse(0 {vdd} {tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {tin})" in lines
    assert "Vckn sckn 0 pulse({vdd} 0 {tin/2-tedge/2} {tedge} {tedge} {tin/2-tedge} {tin})" in lines
    assert "Rckp sckp ckp {z0}" in lines
    assert "Rckn sckn ckn {z0}" in lines


@pytest.mark.parametrize("name", DECKS)
def test_deck_sets_the_divider(name):
    text = deck(name)
    assert ".ic v(xdut.xclk.M)={vdd} v(xdut.xclk.S)=0" in text.splitlines()
    assert "uic" not in text.lower()


@pytest.mark.parametrize("name", DECKS)
def test_every_rf_pin_returns_to_ground(name):
    returns = {fields[1] for fields in elements(deck(name))
               if fields[0][0].lower() == "r" and fields[2] == "0"}
    assert set(RF_PINS) <= returns


@pytest.mark.parametrize("name", DECKS)
def test_lines_relax_their_breakpoints(name):
    lines = [fields for fields in elements(deck(name)) if fields[0][0].lower() == "t"]
    assert len(lines) == {"clock": 0, "phase": 1}.get(name, 5)
    for fields in lines:
        assert fields[-2:] == ["rel=10", "abs=10"]


@pytest.mark.parametrize("name", DECKS)
def test_deck_step_by_count(name):
    """The step is T_m over a count, and no step or stop in seconds."""
    text = deck(name)
    assert re.search(r"^\.param .*\bsteps=150\b", text, re.MULTILINE)
    assert not re.search(r"^\s*\.?tran\s+[0-9]", text, re.MULTILINE | re.IGNORECASE)
