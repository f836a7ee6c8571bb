# ----------------------------------------------------------------
# test_benches.py: the four decks on gyrator_core
# ----------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

from megquad import kits, netlist, sparam
from bench_runs import CONFIGS, assembled, configured_includes
from conftest import early

REPO    = pathlib.Path(__file__).resolve().parent.parent
BENCHES = REPO / "benches"
FAULTS  = REPO / "tests" / "faults"
CASES   = REPO / "tests" / "cases" / "benches"
DECKS   = ("clock", "phase", "sparam_tx", "sparam_ant")
KITS    = ("sky130", "ihp-sg13g2")

# Parameters that only a kit's include may set
KIT_FACTS = {"fin", "fc", "carrier_amp", "steps", "sparam_periods", "sparam_window",
             "clock_periods", "clock_window", "phase_launch_period"}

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


def deck_params(text):
    """The .param settings of a deck or include, by name."""
    return dict(re.findall(r"(\w+)=(\S+)", "\n".join(
        line for line in text.splitlines() if line.lower().startswith(".param"))))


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
    params = deck_params(text)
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
def test_deck_sets_no_kit_fact(name):
    """The include comes before the deck, and the last .param wins, so
    a kit fact set in the deck would hide the kit's."""
    params = deck_params(deck(name))
    assert not set(params) & KIT_FACTS


@pytest.mark.parametrize("name", DECKS)
def test_deck_sets_the_divider(name):
    text = deck(name)
    assert ".ic v(xdut.xclk.M)={vdd} v(xdut.xclk.S)=0" in text.splitlines()
    assert "uic" not in text.lower()


@pytest.mark.parametrize("name", DECKS)
def test_no_dc_return_on_an_rf_pin(name):
    """The lines carry the common mode, so no RF pin has a return of its
    own. A resistor on an RF pin is a 25 ohm port leg, and only the
    clock bench, which has no lines, ties its pins so to ground."""
    for fields in elements(deck(name)):
        if fields[0][0].lower() == "r" and set(fields[1:3]) & set(RF_PINS):
            assert fields[3] == "{z0/2}", fields
            assert "0" not in fields[1:3] or name == "clock", fields


@pytest.mark.parametrize("name", DECKS)
def test_lines_carry_the_common_mode(name):
    """Every line is one conductor of a pair, z0/2 to ground at both
    ends, with its breakpoints relaxed."""
    lines = [fields for fields in elements(deck(name)) if fields[0][0].lower() == "t"]
    assert len(lines) == {"clock": 0, "phase": 2}.get(name, 10)
    for fields in lines:
        assert fields[2] == "0" and fields[4] == "0", fields
        assert fields[5] == "z0={z0/2}"
        assert fields[-2:] == ["rel=10", "abs=10"]
    pairs = {}
    for fields in lines:
        pairs.setdefault(fields[0][:-1], []).append(fields)
    for name_, pair in pairs.items():
        assert sorted(fields[0][-1] for fields in pair) == ["n", "p"], name_
        assert pair[0][6] == pair[1][6]


@pytest.mark.parametrize("name", DECKS)
def test_deck_step_by_count(name):
    """The step is T_m over a count, and no step or stop in seconds."""
    text = deck(name)
    assert re.search(r"\{tm/steps\}|tm/steps", text)
    assert not re.search(r"^\s*\.?tran\s+[0-9]", text, re.MULTILINE | re.IGNORECASE)


# ----------------------------------------------------------------
# Kit includes
# ----------------------------------------------------------------

# What a kit whose gyrator_core is not drawn adds, for the benches of its
# switch quads
STAND_IN = [REPO / "benches" / "ideal_divider.inc", "clock_gen_stand_in.spice"]


@pytest.mark.parametrize("kit_name", KITS)
def test_configuration_names_the_kit_include(kit_name):
    includes = configured_includes(kit_name)
    assert includes[0] == REPO / kits.operating_point(kit_name)["bench_include"]
    if kit_name == "sky130":
        assert includes[1:] == []
    else:
        assert includes[1] == STAND_IN[0] and includes[2].name == STAND_IN[1]
        assert len(includes) == 3


@pytest.mark.parametrize("kit_name", KITS)
def test_include_holds_the_kit_facts(kit_name):
    path = REPO / kits.operating_point(kit_name)["bench_include"]
    params = deck_params(path.read_text())
    assert set(params) == KIT_FACTS
    entry = kits.operating_point(kit_name)
    assert float(params["fin"]) == entry["f_in"]
    assert float(params["fc"]) == entry["f_c"]
    assert float(params["carrier_amp"]) == 0.1
    for bench in ("sparam", "clock"):
        counts = sparam.deck_counts(path, bench)
        assert counts["steps"] == 150
        assert counts["window"] == 1
    assert int(params["phase_launch_period"]) >= 1


def test_only_the_kit_includes_differ():
    """One deck a bench for both kits: no kit folder of decks is left."""
    assert not (BENCHES / "sg13g2").exists()
    assert sorted(path.name for path in BENCHES.glob("*.inc")) == [
        "ideal_divider.inc", "kit_sg13g2.inc", "kit_sky130.inc"]


# ----------------------------------------------------------------
# Decks as ngspice reads them, on a stand-in core
# ----------------------------------------------------------------

PRINTED = {
    "clock":      ("bench_f_in_hz", "bench_periods", "bench_window", "bench_steps"),
    "sparam_tx":  ("bench_f_in_hz", "bench_f_c_hz", "bench_periods", "bench_window", "bench_steps"),
    "sparam_ant": ("bench_f_in_hz", "bench_f_c_hz", "bench_periods", "bench_window", "bench_steps"),
    "phase":      ("bench_f_in_hz", "bench_launch_period", "bench_steps"),
}


def run_stub(folder, name, kit_name):
    """A deck as signoff assembles it for a kit, on the stand-in core,
    run by ngspice. Returns the values that it printed."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = assembled(BENCHES / f"{name}.sp", kit_name, kits.operating_point(kit_name)["vdd"],
                     CASES / "stub_core.sp", models="* stand-in core, no kit models")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output[-2000:]
    (folder / "run.log").write_text(output)
    return {name_: sparam.printed(folder / "run.log", name_) for name_ in PRINTED[name]}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", DECKS)
def test_deck_runs_at_the_kit_frequencies(tmp_path, name, kit_name):
    values = run_stub(tmp_path, name, kit_name)
    entry = kits.operating_point(kit_name)
    assert values["bench_f_in_hz"] == entry["f_in"]
    if "bench_f_c_hz" in values:
        assert values["bench_f_c_hz"] == entry["f_c"]
    params = deck_params(sparam.kit_include(kit_name).read_text())
    assert values["bench_steps"] == float(params["steps"])
    if name == "phase":
        assert values["bench_launch_period"] == float(params["phase_launch_period"])
    else:
        bench = "clock" if name == "clock" else "sparam"
        counts = sparam.deck_counts(sparam.kit_include(kit_name), bench)
        assert sparam.run_counts(tmp_path, kit_name, carrier=name != "clock") == counts


def test_run_of_one_kit_fails_the_other(tmp_path):
    run_stub(tmp_path, "sparam_tx", "ihp-sg13g2")
    with pytest.raises(sparam.MeasureError, match="another kit's include"):
        sparam.run_counts(tmp_path, "sky130")


# ----------------------------------------------------------------
# Common-mode row against lines that carry no common mode
# ----------------------------------------------------------------

def row_limit(kit_name, row, bound):
    config = tomllib.loads(CONFIGS[kit_name].read_text())
    found = [spec[bound] for spec in config["spec"] if spec["name"] == row]
    assert len(found) == 1, row
    return found[0]


@early("four_terminal_run")
def four_terminal_run(folder):
    """The sparam_tx bench patched to four-terminal lines, on the SKY130
    schematic at tt, as signoff assembles it."""
    shutil.copytree(BENCHES, folder / "benches")
    patch = (FAULTS / "four_terminal_lines.patch").read_text()
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(folder)], input=patch,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    path = netlist.write_block("gyrator_core", "sky130", folder)
    (folder / "run.sp").write_text(assembled(folder / "benches" / "sparam_tx.sp", "sky130", 1.8, path))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:]
    return folder


def test_four_terminal_lines_fail_the_common_mode_row(four_terminal_run):
    """The sparam_tx bench with its lines drawn again as four-terminal T
    elements and no DC return, on the SKY130 schematic at tt: the common
    mode of the pins drifts past the row's limit, while the run itself
    still reads a sound loss."""
    folder = four_terminal_run
    assert "Tgyr l1p l1n l2p l2n z0={z0}" in (folder / "benches" / "sparam_tx.sp").read_text()
    figures = sparam.measure("tx", folder, "sky130")
    assert figures["dc_cm_worst_mv"] > row_limit("sky130", "dc_rf_tx", "max")
    assert figures["il_tx_ant_db"] < 3.0
