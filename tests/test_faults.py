# ----------------------------------------------------------------
# test_faults.py: the planted faults of both configurations
# ----------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

from megquad import kits

REPO    = pathlib.Path(__file__).resolve().parent.parent
FAULTS  = REPO / "tests" / "faults"
CONFIGS = sorted((REPO / "signoff").glob("megquad_*.toml"))
PATCHES = sorted(FAULTS.glob("*.patch"))

SWITCH_LINE = re.compile(r'^([+-])\s+"([^"]+)":\s+\{"fingers": (\d+), "finger_um": ([\d.]+)\},$')


def fault_entries():
    for config in CONFIGS:
        for entry in tomllib.loads(config.read_text()).get("fault", []):
            yield config.name, entry


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_deliberate_bug(path):
    assert path.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(path, tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    touched = re.findall(r"^\+\+\+ b/(\S+)$", path.read_text(), re.MULTILINE)
    assert touched
    for name in touched:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-d", str(tmp_path)],
                            input=path.read_text(), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("config, entry", list(fault_entries()),
                         ids=lambda value: value if isinstance(value, str) else value["name"])
def test_every_fault_names_a_patch_or_a_command(config, entry):
    if "patch" in entry:
        assert (REPO / entry["patch"]).is_file(), entry["patch"]
    else:
        assert entry.get("command") and entry.get("says")


def test_half_fingers_halves_the_width_of_the_sg13g2_switch_alone():
    changes = {}
    for line in (FAULTS / "half_fingers_sg13g2.patch").read_text().splitlines():
        match = SWITCH_LINE.match(line)
        if match:
            sign, kit, fingers, finger = match.groups()
            changes[(sign, kit)] = (int(fingers), float(finger))
    assert set(changes) == {("-", "ihp-sg13g2"), ("+", "ihp-sg13g2")}
    before, after = changes[("-", "ihp-sg13g2")], changes[("+", "ihp-sg13g2")]
    assert before == (kits.SWITCH["ihp-sg13g2"]["fingers"], kits.SWITCH["ihp-sg13g2"]["finger_um"])
    assert after == (before[0] // 2, before[1]) and before[0] % 2 == 0


def test_half_fingers_halves_the_sky130_point_at_its_finger_width(tmp_path):
    path = FAULTS / "half_fingers.patch"
    touched = re.findall(r"^\+\+\+ b/(\S+)$", path.read_text(), re.MULTILINE)
    assert touched == ["sizing/point_sky130.toml"]
    target = tmp_path / touched[0]
    target.parent.mkdir(parents=True)
    shutil.copy(kits.POINTS["sky130"], target)
    result = subprocess.run(["patch", "-p1", "-F0", "-d", str(tmp_path)], input=path.read_text(),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    before = kits.read_point(kits.POINTS["sky130"])
    after = kits.read_point(target)
    assert before["switch"]["fingers"] % 2 == 0
    assert after["switch"] == {"fingers": before["switch"]["fingers"] // 2,
                               "finger_um": before["switch"]["finger_um"]}
    assert after["clock"] == before["clock"]


def test_half_fingers_patch_is_the_one_its_generator_writes():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_half_fingers",
                                                  FAULTS / "make_half_fingers.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (FAULTS / "half_fingers.patch").read_text() == generator.patch_text()
