# ----------------------------------------------------------------
# test_standin.py: core decks run on the switch quads
# ----------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from megquad import kits, sparam, standin
from bench_runs import assembled, configured_includes
from conftest import early

REPO    = pathlib.Path(__file__).resolve().parent.parent
BENCHES = REPO / "benches"
CASES   = REPO / "tests" / "cases" / "benches"
KIT     = "ihp-sg13g2"


def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


# ----------------------------------------------------------------
# Swap of the device under test
# ----------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(standin.POSTS))
def test_every_core_line_is_swapped(name):
    text = standin.quads_deck(deck(name), name)
    assert "gyrator_core" not in "\n".join(line for line in text.splitlines()
                                           if not line.startswith("*"))
    assert "\nXdut p1p p1n l1p l1n l2p l2n p2p p2n ip qp in qn 0 switch_quads\n" in text
    assert "\nXclk ckp ckn ip qp in qn vdd 0 clock_gen\n" in text
    assert "\n.ic v(xclk.M)={vdd} v(xclk.S)=0\n" in text
    # nothing else of the deck moves
    assert len(text.splitlines()) == len(deck(name).splitlines()) + 1


@pytest.mark.parametrize("line", [core for core, _ in standin.SWAPS])
def test_a_deck_without_a_core_line_fails(line):
    text = deck("sparam_tx").replace(line + "\n", "")
    with pytest.raises(standin.BenchError, match="0 times"):
        standin.quads_deck(text)


def test_a_core_line_twice_fails():
    line = standin.SWAPS[0][0]
    text = deck("sparam_tx").replace(line, f"{line}\n{line}")
    with pytest.raises(standin.BenchError, match="2 times"):
        standin.quads_deck(text)


def test_run_text_puts_the_header_and_cells_after_the_title():
    text = standin.run_text(deck("sparam_tx"), "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[0] == deck("sparam_tx").splitlines()[0]
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/n/cells.spice"']


def test_a_deck_without_a_title_fails():
    with pytest.raises(standin.BenchError, match="title"):
        standin.run_text("Xdut a b c\n.end\n", "h", "n")


def test_printed_figures_are_read_in_order():
    log = "Circuit: x\nbench_f_in_hz = 4.000000e+09\nnot = a number\n  bench_steps = 150\nNote: x = 1 y\n"
    assert standin.printed(log) == {"bench_f_in_hz": "4.000000e+09", "bench_steps": "150"}


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(standin.BenchError, match="no quads form"):
        standin.run("clock", KIT, tmp_path, tmp_path / "h", tmp_path / "n")


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_a_run_outside_signoff_fails(monkeypatch, tmp_path, missing):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / key
        path.write_text("*\n")
        monkeypatch.setenv(key, str(path))
    monkeypatch.delenv(missing)
    with pytest.raises(standin.BenchError, match=missing):
        standin.environment()


def test_a_header_that_is_no_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path))
    with pytest.raises(standin.BenchError, match="SIGNOFF_HEADER names no file"):
        standin.environment()


# ----------------------------------------------------------------
# Both forms of a bench on the same stand-in switches
# ----------------------------------------------------------------

def signoff_header(folder, kit_name):
    """A header as signoff writes it, without kit models and with the
    kit's include alone, because stub_quads.sp brings its own clock_gen
    and ngspice keeps the first of two subcircuits of one name."""
    vdd = kits.operating_point(kit_name)["vdd"]
    lines = ["* tt", ".option seed=1 rshunt=1e9 klu", ".temp 27", f".param vdd={vdd}"]
    lines.append(f'.include "{configured_includes(kit_name)[0]}"')
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def quads_run(folder, netlist=CASES / "stub_quads.sp"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(signoff_header(folder, KIT)), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(BENCHES / "quads.py"), "sparam_tx", "--kit", KIT],
                          cwd=REPO, env=environment, capture_output=True, text=True, timeout=300)


@early("quads_forms")
def quads_forms(folder):
    """sparam_tx on SG13G2 in both forms: the core deck on stub_core.sp,
    and benches/quads.py on the same switches and phases split into
    switch_quads and clock_gen (stub_quads.sp)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    core = folder / "core"
    core.mkdir()
    text = assembled(BENCHES / "sparam_tx.sp", KIT, kits.operating_point(KIT)["vdd"],
                     CASES / "stub_core.sp", models="* stand-in core, no kit models")
    (core / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=core, capture_output=True, text=True,
                            timeout=300)
    (core / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:]
    quads = folder / "quads"
    quads.mkdir()
    return sparam.measure("tx", core, KIT), quads_run(quads), quads


def test_quads_form_reads_as_the_core_form(quads_forms):
    core, result, _ = quads_forms
    assert result.returncode == 0, result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert figures["bench_f_in_hz"] == kits.operating_point(KIT)["f_in"]
    for name in ("il_tx_ant_db", "iso_tx_rx_db", "a21_mag", "b21_mag", "a31_mag", "b31_mag"):
        assert figures[name] == pytest.approx(core[name], rel=1e-5, abs=1e-6), name
    # the stand-in switches pass the carrier and block the image
    assert 0.5 < core["il_tx_ant_db"] < 3.0


def test_quads_form_writes_its_deck_and_log(quads_forms):
    _, _, folder = quads_forms
    text = (folder / "run.sp").read_text()
    assert "switch_quads" in text and "gyrator_core" not in text.split("\n", 1)[1]
    assert (folder / "run.log").is_file() and (folder / "post.log").is_file()


def test_quads_form_without_the_quads_fails(tmp_path):
    """Cells that lack switch_quads fail before ngspice runs."""
    result = quads_run(tmp_path, netlist=CASES / "stub_core.sp")
    assert result.returncode == 1
    assert "quads: switch_quads is defined 0 times" in result.stderr
    assert not (tmp_path / "run.sp").exists()


def test_a_clock_gen_in_the_cells_and_the_includes_fails(tmp_path):
    """ngspice would keep the first of the two with a warning only."""
    header = tmp_path / "header.spice"
    header.write_text("".join(f'.include "{path}"\n' for path in configured_includes(KIT)))
    with pytest.raises(standin.BenchError, match="clock_gen is defined 2 times"):
        standin.check_definitions(header, CASES / "stub_quads.sp")


def test_the_sign_off_includes_and_quads_define_each_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("".join(f'.include "{path}"\n' for path in configured_includes(KIT)))
    quads = tmp_path / "cells.spice"
    quads.write_text(".subckt switch_quads a b\nR1 a b 1\n.ends switch_quads\n")
    standin.check_definitions(header, quads)
    assert standin.definitions([header, quads]) == {"switch_quads": 1, "clock_gen": 1}


def test_an_include_that_is_missing_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text('.include "absent.spice"\n')
    with pytest.raises(standin.BenchError, match="no file"):
        standin.definitions([header])
