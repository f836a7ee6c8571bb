# ----------------------------------------------------------------
# test_layout_build.py: block lists and Magic runs
# ----------------------------------------------------------------
import re

import pytest

from megquad import layout

# ----------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------

def test_unknown_block_raises(tmp_path):
    with pytest.raises(KeyError, match="noblock"):
        layout.build("noblock", "sky130", tmp_path)
    assert not (tmp_path / "tcl").exists()


def test_unknown_cell_raises():
    with pytest.raises(KeyError, match="nocell"):
        layout.cell_script("nocell", "sky130")


def test_every_block_ends_on_its_top_cell():
    for block, cells in layout.BLOCKS.items():
        assert cells[-1] == block
        assert len(set(cells)) == len(cells)


# ----------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------


def test_missing_magic_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(layout.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="magic"):
        layout.build("switch_pair", "sky130", tmp_path)


@pytest.mark.parametrize("command", ["exit 0", "exit 1", "echo megquad.layout error: x >&2"])
def test_magic_failure_raises(monkeypatch, tmp_path, command):
    monkeypatch.setattr(layout, "magic_command", lambda kit, script: ["sh", "-c", command])
    with pytest.raises(RuntimeError, match="magic failed on switch_fet"):
        layout.build("switch_pair", "sky130", tmp_path)


def test_switch_pair_draws(tmp_path):
    gds = layout.build("switch_pair", "sky130", tmp_path)
    assert gds == tmp_path.resolve() / "gds" / "switch_pair.gds"
    assert gds.stat().st_size > 0
    log = (tmp_path / "tcl" / "switch_pair.log").read_text()
    bbox = re.search(r"megquad.layout bbox switch_pair (\S+) (\S+) (\S+) (\S+)", log)
    assert bbox is not None
