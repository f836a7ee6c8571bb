# ----------------------------------------------------------------
# test_pathsplit.py: switch path split and finger gate RC
# ----------------------------------------------------------------
import pathlib

import pytest

from megquad import kits, layout, model, pathsplit, sim
from conftest import early

# ----------------------------------------------------------------
# Synthetic switch path
# ----------------------------------------------------------------

# One switch of two fingers between A and B, gate G (a piece G__1 on
# one finger), an off switch on gate H, body VSS. Each finger runs
# A3 - contact - P - diffusion - channel - Q - upper - B, and the
# fingers share A - upper - A1 - straps - A2 - li - A3. Values by class:
VALUES = {"upper": 0.6, "straps": 0.7, "li": 0.1, "contacts": 4.0, "diffusion": 0.8, "out": 1.0}
CLASS_OF = {"out": "upper"}
RON = 10.0
ZERO = 0.001

# With the channels shorted: 0.6 + 0.7 + 0.1 + (4.0 + 0.8 + 1.0)/2 = 4.3.
# With the 10 ohm channels: 1.4 + (4.0 + 0.8 + 10 + 1.0)/2 = 9.3.
# Parts: upper 0.6 + 1.0/2, straps 0.7, li 0.1, contacts 4.0/2,
# diffusion 0.8/2, channel 10/2.
BY_HAND = {"path": 9.3, "wiring": 4.3, "channel": 5.0, "upper": 1.1, "straps": 0.7,
           "li": 0.1, "contacts": 2.0, "diffusion": 0.4}


def synthetic(zeroed=(), start="A", gate="G"):
    def value(name):
        kind = CLASS_OF.get(name, name)
        return ZERO if kind in zeroed else VALUES[name]

    lines = [
        "* synthetic switch path",
        ".subckt idealsw d g s b",
        "S1 d s g b onswitch",
        f".model onswitch sw vt=0.9 vh=0.05 ron={RON:g} roff=1e12",
        ".ends idealsw",
        "",
        f".subckt pathcell {start} B {gate} H VSS",
        f"R1 {start} A1 {value('upper')}",
        f"R2 A1 A2 {value('straps')}",
        f"R3 A2 A3 {value('li')}",
        f"Rg {gate} {gate}__1 100",
    ]
    for finger, gate_node in ((1, f"{gate}__1"), (2, gate)):
        lines += [
            f"Rc{finger} A3 P{finger} {value('contacts')}",
            f"Rd{finger} P{finger} Q{finger} {value('diffusion')}",
            f"X{finger} Q{finger} {gate_node} S{finger} VSS idealsw",
            f"Ro{finger} S{finger} B {value('out')}",
        ]
    lines += [
        f"X9 A1 H B VSS idealsw",
        "C1 A1 VSS 1f",
        ".ends pathcell",
        "",
    ]
    return "\n".join(lines)


NETS = {"start": "A", "end": "B", "on": "G", "off": ("H",), "body": "VSS"}


def write(folder, name, text):
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return path


def test_synthetic_path_by_hand(tmp_path):
    netlist = write(tmp_path, "path.spice", synthetic())
    figures = pathsplit.study(netlist, nets=NETS, build=tmp_path / "run", jobs=1)
    assert figures["path_ohm"] == pytest.approx(BY_HAND["path"], rel=1e-3)
    assert figures["wiring_ohm"] == pytest.approx(BY_HAND["wiring"], rel=1e-3)
    assert figures["channel_ohm"] == pytest.approx(BY_HAND["channel"], rel=1e-3)


def test_synthetic_layer_split_by_hand(tmp_path, monkeypatch):
    # Stand-in for Magic: each step's netlist has its classes at 1 milliohm.
    def layer_runs(kit_name, gds, cell, build, jobs):
        steps, zeroed = [("base", "as extracted", ())], ()
        for name in ("upper", "straps", "li", "contacts", "diffusion"):
            zeroed = zeroed + (name,)
            steps.append((name, name, zeroed))
        runs = []
        for name, about, classes in steps:
            text = synthetic(classes).replace("pathcell", "path_flat")
            runs.append((name, about, write(tmp_path, f"{name}.spice", text)))
        return runs

    monkeypatch.setattr(pathsplit, "layer_runs", layer_runs)
    netlist = write(tmp_path, "path.spice", synthetic())
    figures = pathsplit.study(netlist, nets=NETS, layout="unused.gds", build=tmp_path / "run", jobs=2)
    parts = dict(figures["layers"])
    for name in ("upper", "straps", "li", "contacts", "diffusion"):
        assert parts[name] == pytest.approx(BY_HAND[name], abs=2e-3), name
    assert parts["rest"] < 5e-3
    assert sum(parts.values()) == pytest.approx(figures["wiring_ohm"], rel=1e-6)
    assert figures["bare_channel_ohm"] == pytest.approx(RON / 2, rel=1e-3)
    lines = pathsplit.report_lines(figures, "sky130", "tt")
    assert any(line.startswith("diffusion contacts and diffusion") for line in lines)


def test_synthetic_layer_split_sg13g2(tmp_path, monkeypatch):
    # SG13G2 has no li or diffusion class, so both stay in the rest:
    # 0.1 + 0.8/2 beside the 1 milliohm left of the shorted classes.
    names = [name for name, _, _ in pathsplit.LAYER_STEPS["ihp-sg13g2"]]
    assert names == ["upper", "straps", "contacts"]

    def layer_runs(kit_name, gds, cell, build, jobs):
        assert kit_name == "ihp-sg13g2"
        steps, zeroed = [("base", "as extracted", ())], ()
        for name, about, _ in pathsplit.LAYER_STEPS[kit_name]:
            zeroed = zeroed + (name,)
            steps.append((name, about, zeroed))
        return [(name, about, write(tmp_path, f"{name}.spice",
                                    synthetic(classes).replace("pathcell", "path_flat")))
                for name, about, classes in steps]

    monkeypatch.setattr(pathsplit, "layer_runs", layer_runs)
    netlist = write(tmp_path, "path.spice", synthetic())
    figures = pathsplit.study(netlist, "ihp-sg13g2", nets=NETS, layout="unused.gds",
                              build=tmp_path / "run", jobs=2)
    parts = dict(figures["layers"])
    for name in names:
        assert parts[name] == pytest.approx(BY_HAND[name], abs=2e-3), name
    assert parts["rest"] == pytest.approx(BY_HAND["li"] + BY_HAND["diffusion"], abs=5e-3)
    assert sum(parts.values()) == pytest.approx(figures["wiring_ohm"], rel=1e-6)

    lines = pathsplit.report_lines(figures, "ihp-sg13g2", "tt")
    labels = [line[:44].strip() for line in lines]
    assert "diffusion contacts" in labels
    assert "metal1, metal2, via1" in labels
    assert not any("diffusion" in label and label != "diffusion contacts" for label in labels)
    assert not any("local interconnect" in line for line in lines)

    # a class that the report has no row for
    figures["layers"] = figures["layers"] + [("nokit_layer", 0.1)]
    with pytest.raises(pathsplit.PathError, match="nokit_layer have no row"):
        pathsplit.report_lines(figures, "ihp-sg13g2", "tt")


def test_telescope_keeps_the_order():
    parts = pathsplit.telescope([("base", 5.0), ("upper", 4.0), ("straps", 1.5)])
    assert parts == [("upper", 1.0), ("straps", 2.5), ("rest", 1.5)]
    with pytest.raises(pathsplit.PathError):
        pathsplit.telescope([("base", 5.0)])


def test_layout_must_match_the_netlist():
    pathsplit.check_agreement(1.019, 1.0, 0.02)
    pathsplit.check_agreement(0.981, 1.0, 0.02)
    with pytest.raises(pathsplit.PathError, match="apart"):
        pathsplit.check_agreement(1.021, 1.0, 0.02)
    with pytest.raises(pathsplit.PathError, match="apart"):
        pathsplit.check_agreement(0.979, 1.0, 0.02)


ONE_FINGER = "\n".join([
    ".subckt onefinger A B G VSS",
    "R1 A A__d 1",
    "X1 A__d G B__s VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15",
    "R2 B__s B 1",
    ".ends onefinger",
    "",
])


@early("kit_finger_run")
def kit_finger_run(folder):
    netlist = write(folder, "finger.spice", ONE_FINGER)
    return pathsplit.study(netlist, nets=dict(NETS, off=()), build=folder / "run", jobs=2)


def test_kit_device_channel_against_the_device_table(tmp_path, kit_finger_run):
    # One kit nfet of 10 um between two 1 ohm resistors: its channel is
    # r_on over its width, as the device table holds it at tt.
    netlist = write(tmp_path, "finger.spice", ONE_FINGER)
    assert pathsplit.needs_models(pathsplit.read_netlist(netlist))
    assert not pathsplit.needs_models(pathsplit.read_netlist(write(tmp_path, "path.spice", synthetic())))
    figures = kit_finger_run
    assert figures["wiring_ohm"] == pytest.approx(2.0, rel=1e-3)
    assert figures["finger"] == {"fingers": 1, "finger_um": 10.0}
    r_on = sim.device("sky130", "tt")["r_on_ohm_um"]
    assert figures["channel_ohm"] == pytest.approx(r_on / 10, rel=0.05)


SG13G2_FINGER = "\n".join([
    ".subckt onefinger A B G VSS",
    "R1 A A__d 1",
    "X1 A__d G B__s VSS sg13_lv_nmos w=2.5u l=0.13u",
    "R2 B__s B 1",
    ".ends onefinger",
    "",
])


@early("sg13g2_finger_run")
def sg13g2_finger_run(folder):
    netlist = write(folder, "finger.spice", SG13G2_FINGER)
    return pathsplit.study(netlist, "ihp-sg13g2", nets=dict(NETS, off=()), build=folder / "run", jobs=2)


def test_sg13g2_device_channel_against_the_device_table(sg13g2_finger_run):
    # the kit's cards give w in metres, with the u suffix
    figures = sg13g2_finger_run
    assert figures["wiring_ohm"] == pytest.approx(2.0, rel=1e-3)
    assert figures["finger"] == {"fingers": 1, "finger_um": pytest.approx(2.5)}
    r_on = sim.device("ihp-sg13g2", "tt")["r_on_ohm_um"]
    assert figures["channel_ohm"] == pytest.approx(r_on / 2.5, rel=0.05)


@pytest.mark.parametrize("text, kit_name, message", [
    (SG13G2_FINGER.replace("w=2.5u", "w=5u ng=2"), "ihp-sg13g2", "has ng=2"),
    (SG13G2_FINGER, "sky130", "is a sg13_lv_nmos, not a transistor of sky130"),
    (ONE_FINGER, "ihp-sg13g2", "is a sky130_fd_pr__nfet_01v8, not a transistor of ihp-sg13g2"),
])
def test_device_of_another_kit_or_fingering_fails(tmp_path, text, kit_name, message):
    netlist = write(tmp_path, "finger.spice", text)
    with pytest.raises(pathsplit.PathError, match=message):
        pathsplit.study(netlist, kit_name, nets=dict(NETS, off=()), build=tmp_path / "run")


def test_unknown_kit_fails(tmp_path, capsys):
    netlist = write(tmp_path, "path.spice", synthetic())
    with pytest.raises(pathsplit.PathError, match="unknown kit 'nokit'"):
        pathsplit.study(netlist, "nokit", nets=NETS, build=tmp_path / "run")
    with pytest.raises(pathsplit.PathError, match="unknown kit 'nokit'"):
        pathsplit.layer_runs("nokit", "unused.gds", "pathcell", tmp_path / "run", 1)
    with pytest.raises(pathsplit.PathError, match="unknown kit 'nokit'"):
        pathsplit.extract_variant("nokit", "unused.gds", "pathcell", tmp_path / "run", ())
    arguments = [str(netlist), "--start", "A", "--end", "B", "--on", "G", "--off", "H", "--body", "VSS",
                 "--out", str(tmp_path / "run")]
    assert pathsplit.main(arguments + ["--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_fingers_of_unequal_width_fail(tmp_path):
    for first, second in ((10, 5), (5, 10)):
        text = "\n".join([
            ".subckt twofingers A B G VSS",
            f"X1 A G B VSS sky130_fd_pr__nfet_01v8 w={first} l=0.15",
            f"X2 B G__1 A VSS sky130_fd_pr__nfet_01v8 w={second} l=0.15",
            "R1 G G__1 10",
            ".ends twofingers",
            "",
        ])
        netlist = write(tmp_path, "fingers.spice", text)
        with pytest.raises(pathsplit.PathError, match="differ in width, 5 to 10 um"):
            pathsplit.study(netlist, nets=dict(NETS, off=()), build=tmp_path / "run")


# ----------------------------------------------------------------
# Bad netlists
# ----------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pathsplit.PathError, match="no netlist"):
        pathsplit.study(tmp_path / "none.spice", nets=NETS, build=tmp_path / "run")
    assert pathsplit.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 1


@pytest.mark.parametrize("text, message", [
    (synthetic().replace(".ends pathcell", ""), "no .ends"),
    (synthetic().replace("R2 A1 A2 0.7", "R2 A1 A2"), "unparsed element"),
    (synthetic().replace("R2 A1 A2 0.7", "R2 A1 A2 ohms"), "unparsed element"),
    (synthetic().replace("R3 A2 A3", "Q3 A2 A3"), "unparsed element"),
    (synthetic() + "\n.include other.spice\n", "unexpected card"),
    ("", "no subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    netlist = write(tmp_path, "path.spice", text)
    with pytest.raises(pathsplit.PathError, match=message):
        pathsplit.study(netlist, nets=NETS, build=tmp_path / "run")


def test_binary_netlist_fails(tmp_path):
    netlist = tmp_path / "path.spice"
    netlist.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(pathsplit.PathError, match="not a text netlist"):
        pathsplit.study(netlist, nets=NETS, build=tmp_path / "run")


def test_netlist_without_the_nets_fails(tmp_path):
    netlist = write(tmp_path, "path.spice", synthetic(start="Z"))
    with pytest.raises(pathsplit.PathError, match=r"pathcell has no port 'A' \(ports Z B G H VSS\)"):
        pathsplit.study(netlist, nets=NETS, build=tmp_path / "run")

    # the switch quads' own nets are not in the synthetic cell
    netlist = write(tmp_path, "path.spice", synthetic())
    assert pathsplit.main([str(netlist), "--out", str(tmp_path / "run")]) == 1


def test_gate_net_with_a_prefix(tmp_path):
    netlist = write(tmp_path, "path.spice", synthetic(gate="XSW_G"))
    with pytest.raises(pathsplit.PathError, match="no net 'G'"):
        pathsplit.study(netlist, nets=NETS, build=tmp_path / "run")
    figures = pathsplit.study(netlist, nets=NETS, prefix="XSW_", build=tmp_path / "run", jobs=1)
    assert figures["channel_ohm"] == pytest.approx(BY_HAND["channel"], rel=1e-3)


def test_off_gate_is_not_shorted(tmp_path):
    # With H as the on gate no device lies between A and B's fingers
    # but the off switch, which the short must take alone.
    netlist = write(tmp_path, "path.spice", synthetic())
    nets = dict(NETS, on="H", off=("G",))
    figures = pathsplit.study(netlist, nets=nets, build=tmp_path / "run", jobs=1)
    assert figures["path_ohm"] == pytest.approx(0.6 + RON, rel=1e-3)
    assert figures["wiring_ohm"] == pytest.approx(0.6, rel=1e-2)


# ----------------------------------------------------------------
# Magic route
# ----------------------------------------------------------------

def test_tech_variant_sets_only_its_keys(tmp_path):
    source = pathlib.Path(kits.kit("sky130")["magicrc"]).parent / "sky130A.tech"
    text = pathsplit.tech_variant(source, ("(allli)/locali", "mcon"), pathsplit.TECH_BLOCKS["sky130"])
    original = source.read_text().split("\n")
    changed = [(old, new) for old, new in zip(original, text.split("\n")) if old != new]
    assert [new.split()[:3] for _, new in changed] == [["resist", "(allli)/locali", "1"],
                                                       ["contact", "mcon", "1"]]
    with pytest.raises(pathsplit.PathError, match="no nokit_layer"):
        pathsplit.tech_variant(source, ("nokit_layer",), pathsplit.TECH_BLOCKS["sky130"])


# Typical values of the SG13G2 classes in milliohm, per square or per cut
SG13G2_TYPICAL = {
    "(allm1)/metal1": 110, "(allm2)/metal2": 88, "(allm3)/metal3": 88, "(allm4)/metal4": 88,
    "(allm5)/metal5": 88, "(allm6)/metal6": 18, "(allm7)/metal7": 11, "alldiffcont": 17000,
    "via1": 9000, "via2": 9000, "via3": 9000, "via4": 9000, "via5": 2200, "via6": 1100,
}
SG13G2_TECH = ("ihp-sg13g2.tech", "ihp-sg13g2-cifout.tech", "ihp-sg13g2-cifin.tech",
               "ihp-sg13g2-drc.tech", "ihp-sg13g2-extract.tech")


def sg13g2_source():
    return pathlib.Path(kits.kit("ihp-sg13g2")["magicrc"]).parent / "ihp-sg13g2.tech"


def test_sg13g2_layer_classes_in_the_tech_file():
    # The keys live in the included extract file. Only the default
    # style's typical block is shorted, and the corner blocks keep theirs.
    keys = [key for _, _, step in pathsplit.LAYER_STEPS["ihp-sg13g2"] for key in step]
    assert sorted(keys) == sorted(SG13G2_TYPICAL)
    source = sg13g2_source()
    rules = [line.split()[:2] for line in source.read_text().split("\n")]
    assert not [rule for rule in rules if rule[:1] in (["resist"], ["contact"]) and rule[1:] and rule[1] in keys]
    original = pathsplit.tech_text(source)
    text = pathsplit.tech_variant(source, keys, pathsplit.TECH_BLOCKS["ihp-sg13g2"]).split("\n")
    assert len(text) == len(original)
    assert not [line for line in text if line.strip().startswith("include")]
    changed = [(old.split(), new.split()) for old, new in zip(original, text) if old != new]
    assert {old[1]: int(old[2]) for old, _ in changed} == SG13G2_TYPICAL
    assert all(new[:2] == old[:2] and new[2] == "1" for old, new in changed)
    assert len(changed) == len(keys)
    assert " resist (allm1)/metal1           135" in text


def sg13g2_copy(folder):
    for name in SG13G2_TECH:
        (folder / name).write_text((sg13g2_source().parent / name).read_text())
    return folder / "ihp-sg13g2.tech"


@pytest.mark.parametrize("edit, message", [
    # the typical via1 dropped, so that only the corner blocks hold one
    ((" contact via1           9000\n", ""), r"no via1 in 'variants \(\),\(lvs\)'"),
    ((" contact via1           9000\n", " contact via1           9k\n"), "no via1"),
    (("variants (),(lvs)\n", "variants (lvs)\n"), r"no \(allm1\)/metal1, \(allm2\)/metal2, via1"),
])
def test_tech_file_missing_a_key_fails(tmp_path, edit, message):
    source = sg13g2_copy(tmp_path)
    keys = pathsplit.LAYER_STEPS["ihp-sg13g2"][1][2]
    pathsplit.tech_variant(source, keys, pathsplit.TECH_BLOCKS["ihp-sg13g2"])
    extract = tmp_path / "ihp-sg13g2-extract.tech"
    before = extract.read_text()
    assert before.count(edit[0]) == 1
    extract.write_text(before.replace(*edit))
    with pytest.raises(pathsplit.PathError, match=message):
        pathsplit.tech_variant(source, keys, pathsplit.TECH_BLOCKS["ihp-sg13g2"])


def test_tech_file_missing_an_include_fails(tmp_path):
    source = sg13g2_copy(tmp_path)
    (tmp_path / "ihp-sg13g2-extract.tech").unlink()
    with pytest.raises(pathsplit.PathError, match="included file 'ihp-sg13g2-extract' is not beside it"):
        pathsplit.tech_variant(source, ("via1",), pathsplit.TECH_BLOCKS["ihp-sg13g2"])
    with pytest.raises(pathsplit.PathError, match="no tech file"):
        pathsplit.tech_variant(tmp_path / "none.tech", ("via1",), pathsplit.TECH_BLOCKS["ihp-sg13g2"])


def one_finger(folder):
    """GDS of one nfet, W 1 um and L 0.15 um, whose source runs through
    one licon cut and a li strip 0.17 um wide to the label A. The strip
    reaches 3.645 um from the label to the cut's centre."""
    import klayout.db as db
    drawing = db.Layout()
    drawing.dbu = 0.001
    cell = drawing.create_cell("finger")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(drawing.layer(*layer)).insert(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))

    def text(layer, name, x, y):
        cell.shapes(drawing.layer(*layer)).insert(db.Text(name, db.Trans(db.Vector(round(x * 1000), round(y * 1000)))))

    box((65, 20), 0, 0, 1.15, 1.0)
    box((93, 44), -0.125, -0.125, 1.275, 1.125)
    box((66, 20), 0.5, -0.13, 0.65, 1.13)
    box((66, 44), 0.165, 0.415, 0.335, 0.585)
    box((66, 44), 0.815, 0.415, 0.985, 0.585)
    box((67, 20), -3.4, 0.415, 0.415, 0.585)
    box((67, 20), 0.735, 0.335, 1.065, 0.665)
    text((67, 5), "A", -3.395, 0.5)
    text((67, 5), "B", 0.9, 0.5)
    text((66, 5), "G", 0.575, 1.1)
    path = pathlib.Path(folder) / "finger.gds"
    drawing.write(str(path))
    return path


def source_ohm(netlist_path):
    """The one resistor from the label A to the device's source."""
    cell = pathsplit.read_netlist(netlist_path).top()
    found = [pathsplit.spice_number(element[3]) for element in cell.elements
             if element[0][0] in "rR" and {element[1].lower(), element[2].lower()} == {"a", "a.t0"}]
    assert len(found) == 1
    return found[0]


def test_magic_variants_of_one_finger(tmp_path):
    gds = one_finger(tmp_path)
    ohm = {name: source_ohm(pathsplit.extract_variant("sky130", gds, "finger", tmp_path / name, keys))
           for name, keys in (("base", ()), ("li", ("(allli)/locali",)), ("contacts", ("ndc,nsc",)))}
    # 12.8 ohm/sq over 3.645/0.17 squares of li, and one 185 ohm cut
    assert ohm["base"] - ohm["li"] == pytest.approx(12.8 * 3.645 / 0.17, rel=0.02)
    assert ohm["base"] - ohm["contacts"] == pytest.approx(185.0, rel=0.02)


def sg13g2_finger(folder):
    """GDS of one SG13G2 nfet, W 1 um and L 0.13 um, whose source runs
    through one Cont cut and a Metal1 strip 0.16 um wide to the label
    A. The strip reaches 3.645 um from the label to the cut's centre.
    A cell below repeats the drain's Metal1 with a label of its own
    (D0), as the switch_fet cells carry them."""
    import klayout.db as db
    drawing = db.Layout()
    drawing.dbu = 0.001
    top = drawing.create_cell("finger")
    below = drawing.create_cell("finger_label")
    top.insert(db.CellInstArray(below.cell_index(), db.Trans()))

    def box(cell, layer, x0, y0, x1, y1):
        cell.shapes(drawing.layer(*layer)).insert(db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1))))

    def text(cell, layer, name, x, y):
        cell.shapes(drawing.layer(*layer)).insert(db.Text(name, db.Trans(db.Vector(round(x * 1000), round(y * 1000)))))

    box(below, (8, 0), 0.70, 0.37, 0.96, 0.63)
    text(below, (8, 25), "D0", 0.83, 0.45)
    box(top, (1, 0), 0, 0, 1.08, 1.0)
    box(top, (5, 0), 0.475, -0.18, 0.605, 1.18)
    box(top, (6, 0), 0.17, 0.42, 0.33, 0.58)
    box(top, (6, 0), 0.75, 0.42, 0.91, 0.58)
    box(top, (8, 0), -3.4, 0.42, 0.38, 0.58)
    box(top, (8, 0), 0.70, 0.37, 0.96, 0.63)
    text(top, (8, 25), "A", -3.395, 0.5)
    text(top, (8, 25), "B", 0.83, 0.5)
    text(top, (5, 0), "G", 0.54, 1.1)
    path = pathlib.Path(folder) / "finger.gds"
    drawing.write(str(path))
    return path


def test_magic_variants_of_one_sg13g2_finger(tmp_path):
    gds = sg13g2_finger(tmp_path)
    paths = {name: pathsplit.extract_variant("ihp-sg13g2", gds, "finger", tmp_path / name, keys)
             for name, keys in (("base", ()), ("straps", ("(allm1)/metal1",)), ("contacts", ("alldiffcont",)))}
    ohm = {name: source_ohm(path) for name, path in paths.items()}

    # the label of the cell below is no port of the flattened cell
    assert sorted(pathsplit.read_netlist(paths["base"]).top().ports) == ["A", "B", "G"]

    # 110 milliohm/sq over 3.645/0.16 squares of Metal1, and one 17 ohm cut
    assert ohm["base"] - ohm["straps"] == pytest.approx(0.110 * 3.645 / 0.16, rel=0.02)
    assert ohm["base"] - ohm["contacts"] == pytest.approx(17.0, rel=0.02)


def test_missing_or_wrong_layout_fails(tmp_path):
    netlist = write(tmp_path, "path.spice", synthetic())
    with pytest.raises(pathsplit.PathError, match="no layout"):
        pathsplit.study(netlist, nets=NETS, layout=tmp_path / "none.gds", build=tmp_path / "run")
    gds = one_finger(tmp_path)
    with pytest.raises(pathsplit.PathError, match="the cell was not read"):
        pathsplit.extract_variant("sky130", gds, "nocell", tmp_path / "wrong", ())


# ----------------------------------------------------------------
# Finger gate RC
# ----------------------------------------------------------------

def test_gate_contacts_of_the_drawn_finger(tmp_path):
    # The kit generator's poly contact cuts, 0.275 um past the diffusion,
    # one per finger and alternately at the top and the bottom end, as it
    # draws fingers under 0.26 um. Cuts further out are the layout's own.
    import klayout.db as db
    gds = layout.build("switch_pair", "sky130", tmp_path)
    drawing = db.Layout()
    drawing.read(str(gds))
    cell = drawing.cell("switch_fet")
    diffusion = db.Region(cell.begin_shapes_rec(drawing.layer(65, 20)))
    poly = db.Region(cell.begin_shapes_rec(drawing.layer(66, 20)))
    cuts = db.Region(cell.begin_shapes_rec(drawing.layer(66, 44)))
    size = kits.switch_size("sky130")
    row = round((size["finger_um"] / 2 + 0.275) / drawing.dbu)
    gate_cuts = sorted((shape.bbox().center().x, shape.bbox().center().y)
                       for shape in ((cuts & poly) - diffusion).each())
    generator = [(x, y) for x, y in gate_cuts if abs(y) == row]
    assert len(generator) == size["fingers"]
    assert len({x for x, _ in generator}) == size["fingers"]
    sides = [y > 0 for _, y in generator]
    assert all(first != second for first, second in zip(sides, sides[1:]))

    # the layout's own cut at the other end of every finger, where the
    # model puts the far pad
    _, far_neck = model.gate_pad_necks("sky130")
    outer = round((size["finger_um"] / 2 + far_neck + 0.085) / drawing.dbu)
    added = {x: y for x, y in gate_cuts if abs(y) == outer}
    assert len(added) == size["fingers"]
    assert all(added[x] * y < 0 for x, y in generator)
    assert len(gate_cuts) == 2 * size["fingers"]
    assert model.gate_contact_ends("sky130", size["fingers"], 0.15) == 1
    assert model.gate_contact_ends("sky130", 1, 0.15) == 2
    assert model.gate_contact_ends("sky130", size["fingers"], 0.26) == 2


def test_gate_pad_necks_by_hand():
    # generator pad: cut centre 0.275 um past the diffusion, less half a
    # 0.17 um cut; the layout's far pad is 0.33 um of pad and 0.21 um of
    # poly space further out
    assert model.gate_pad_necks("sky130") == (pytest.approx(0.275 - 0.085),
                                              pytest.approx(0.275 + 0.33 + 0.21 - 0.085))


def two_pad_line(near_ohm, far_ohm, poly_ohm, gate_ff):
    """Latest delay, its place and mean delay of a line with a pad at
    each end, in closed form. With a and b the pads over the poly and
    T = a + b + 1, the delay at x over R C is
    (a (b + 1/2) + (b + 1/2) x - T x^2/2) / T, which peaks at
    x = (b + 1/2)/T, and its mean is 2 ((b + 1) (a/2 + 1/6) - a/3 - 1/8)/T."""
    a, b = near_ohm / poly_ohm, far_ohm / poly_ohm
    total = a + b + 1
    scale = poly_ohm * gate_ff * 1e-3
    place = (b + 0.5) / total
    latest = (a * (b + 0.5) + (b + 0.5) ** 2 / (2 * total)) / total
    mean = 2 * ((b + 1) * (a / 2 + 1 / 6) - a / 3 - 1 / 8) / total
    return latest * scale, place, mean * scale


def test_finger_gate_by_hand(hand_sized):
    # 10 um finger at tt: 48.2 ohm/sq over 10/0.15 squares behind a pad of
    # 152 + 9.3 ohm and 0.19 um of neck, 1.27272 fF/um of gate
    pad = 152 + 9.3 + 48.2 * 0.19 / 0.15
    poly = 48.2 * 10 / 0.15
    charge = sim.device("sky130", "tt")["c_g_ff_um"] * 10
    assert charge == pytest.approx(12.7272)

    # the generator's pad alone
    one = model.finger_gate("sky130", "tt", fingers=10, finger_um=10.0, far_neck_um=None)
    assert one["contact_ends"] == 1
    assert one["far_pad_ohm"] is None
    assert one["pad_ohm"] == pytest.approx(pad)
    assert one["poly_ohm"] == pytest.approx(poly)
    assert one["tau_far_ps"] == pytest.approx((pad + poly / 2) * charge * 1e-3)
    assert one["tau_far_ps"] == pytest.approx(23.28, abs=0.01)
    assert one["tau_mean_ps"] == pytest.approx((pad + poly / 3) * charge * 1e-3, rel=1e-6)

    # the drawn finger also has the layout's pad, 0.73 um of neck past
    # the other end: 7.06 ps, latest 0.523 of the way from the near pad
    far = 152 + 9.3 + 48.2 * 0.73 / 0.15
    gate = model.finger_gate("sky130", "tt", fingers=10, finger_um=10.0)
    latest, place, mean = two_pad_line(pad, far, poly, charge)
    assert gate["contact_ends"] == 2
    assert gate["far_pad_ohm"] == pytest.approx(far)
    assert gate["far_at"] == pytest.approx(place, abs=1e-3)
    assert gate["tau_far_ps"] == pytest.approx(latest, rel=1e-6)
    assert gate["tau_far_ps"] == pytest.approx(7.06, abs=0.01)
    assert gate["tau_mean_ps"] == pytest.approx(mean, rel=1e-4)
    assert model.finger_gate("sky130", "tt") == gate
    assert model.finger_gate("sky130", "tt", far_neck_um=0.73) == gate

    # half the finger: half the poly and half the gate
    old = model.finger_gate("sky130", "tt", fingers=20, finger_um=5.0, far_neck_um=None)
    assert old["tau_far_ps"] == pytest.approx((pad + poly / 4) * charge / 2 * 1e-3)

    # the slow corner takes the high resistor corner
    slow = model.finger_gate("sky130", "ss_hot", fingers=10, finger_um=10.0)
    assert slow["poly_ohm"] == pytest.approx(55.8 * 10 / 0.15)
    assert slow["far_pad_ohm"] == pytest.approx(252 + 23 + 55.8 * 0.73 / 0.15)


@pytest.mark.parametrize("neck", [-0.001, float("nan"), float("inf"), "far", True])
def test_garbled_far_neck_fails(neck):
    assert model.finger_gate("sky130", "tt", far_neck_um=0.0)["far_pad_ohm"] == pytest.approx(161.3)
    with pytest.raises(model.ModelError, match="far pad neck"):
        model.finger_gate("sky130", "tt", far_neck_um=neck)


def test_finger_gate_against_the_extraction(tmp_path):
    # Magic's rc extraction gives each finger's gate one resistor, from
    # the gate net to the device, of the pad and half the finger's poly.
    gds = layout.build("switch_quads", "sky130", tmp_path)
    netlist = pathsplit.read_netlist(pathsplit.extract_variant("sky130", gds, "switch_quads",
                                                               tmp_path / "base", ()))
    cell = netlist.top()
    devices = [pathsplit.instance_parts(element)[0] for element in cell.elements if element[0][0] in "xX"]
    gates = {nodes[1].lower() for nodes in devices}
    values = {}
    for element in cell.elements:
        if element[0][0] in "rR":
            for node in {element[1].lower(), element[2].lower()} & gates:
                values.setdefault(node, []).append(pathsplit.spice_number(element[3]))
    size = kits.switch_size("sky130")
    assert len(devices) == 16 * size["fingers"]
    assert len(values) == len(devices)

    # the generator's pad and the layout's pad at the other end
    gate = model.finger_gate("sky130", "tt")
    near_expected = gate["pad_ohm"] + gate["poly_ohm"] / 2
    far_expected = gate["far_pad_ohm"] + gate["poly_ohm"] / 2
    assert {len(found) for found in values.values()} == {2}
    for found in values.values():
        assert min(found) == pytest.approx(near_expected, rel=0.01)
        assert max(found) == pytest.approx(far_expected, rel=0.01)


def ladder_deck(near_ohm, far_ohm, poly_ohm, gate_ff, at, sections=200):
    """RC ladder of one finger in pi sections behind its pad, and a
    second pad at the far end unless far_ohm is None, driven by a fast
    step. The area above a node's step response is its Elmore delay."""
    r = poly_ohm / sections
    c = gate_ff * 1e-15 / sections
    lines = ["* finger gate ladder", "Vg g 0 pwl(0 0 1e-15 1)", f"Rnear g n0 {near_ohm:g}"]
    if far_ohm is not None:
        lines.append(f"Rfar g n{sections} {far_ohm:g}")
    for k in range(sections + 1):
        share = 0.5 if k in (0, sections) else 1.0
        lines.append(f"C{k} n{k} 0 {share * c:g}")
        if k < sections:
            lines.append(f"R{k} n{k} n{k + 1} {r:g}")
    node = round(at * sections)
    stop = 40 * (near_ohm + poly_ohm) * gate_ff * 1e-15
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {stop / 20000:g} {stop:g} 0 {stop / 20000:g}",
        f"let lag = 1 - v(n{node})",
        f"meas tran area integ lag from=0 to={stop:g}",
        "let tau_ps = 1e12*area",
        "set numdgt=9",
        f"echo {sim.BEGIN}",
        "print tau_ps",
        f"echo {sim.END}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@pytest.mark.parametrize("fingers, finger_um, far_neck, ends", [
    (10, 10.0, None, 1), (20, 5.0, None, 1), (10, 10.0, model.DRAWN_PAD, 2), (10, 10.0, None, 2)])
def test_finger_gate_against_a_ladder(tmp_path, monkeypatch, fingers, finger_um, far_neck, ends):
    if ends == 2 and far_neck is None:
        monkeypatch.setattr(model, "gate_contact_ends", lambda *arguments: 2)
    gate = model.finger_gate("sky130", "tt", fingers=fingers, finger_um=finger_um, far_neck_um=far_neck)
    assert gate["contact_ends"] == ends
    deck = ladder_deck(gate["pad_ohm"], gate["far_pad_ohm"], gate["poly_ohm"], gate["gate_ff"],
                       gate["far_at"])
    simulated = sim.run_deck(deck, tmp_path, ["tau_ps"], "ladder", "sky130")["tau_ps"]
    assert simulated == pytest.approx(gate["tau_far_ps"], rel=0.01)

    # the ends lag less than the latest point
    if ends == 2:
        end = ladder_deck(gate["pad_ohm"], gate["far_pad_ohm"], gate["poly_ohm"], gate["gate_ff"], 1.0)
        lag = sim.run_deck(end, tmp_path / "end", ["tau_ps"], "ladder", "sky130")["tau_ps"]
        assert lag < 0.9 * simulated


def test_two_pads_by_hand():
    # Equal pads: the middle is latest, at Rp/2 + R/8 over C
    latest, place, mean = model.gate_line(100.0, 100.0, 1000.0, 10.0)
    assert place == pytest.approx(0.5)
    assert latest == pytest.approx((50 + 125) * 10 * 1e-3, rel=1e-6)
    assert mean == pytest.approx((50 + 1000 / 12) * 10 * 1e-3, rel=1e-4)

    # the latest point moves away from the stronger pad, either way round
    _, strong_near, _ = model.gate_line(100.0, 300.0, 1000.0, 10.0)
    _, strong_far, _ = model.gate_line(300.0, 100.0, 1000.0, 10.0)
    assert strong_far < 0.5 < strong_near
    assert strong_far == pytest.approx(1 - strong_near, abs=1e-3)


def test_gate_rc_against_five_percent_of_the_edge():
    assert model.gate_rc_check(6.87, 137.5) == (pytest.approx(6.87 / 137.5), True)
    assert model.gate_rc_check(6.88, 137.5)[1] is False
    with pytest.raises(model.ModelError):
        model.gate_rc_check(5.0, 0.0)
    with pytest.raises(model.ModelError):
        model.gate_rc_check(float("nan"), 137.5)
    with pytest.raises(model.ModelError, match="no gate poly rules"):
        model.gate_contact_ends("nokit", 10, 0.15)


def test_gate_table_rows():
    lines = pathsplit.gate_lines("sky130", {"tt": 137.5}, {"fingers": 10, "finger_um": 10.0})
    rows = [line.split() for line in lines if line.startswith("tt ")]
    assert [(row[1], row[2]) for row in rows] == [("5.0", "1"), ("10.0", "1"), ("10.0", "2")]
    drawn = model.finger_gate("sky130", "tt")
    assert float(rows[2][4]) == pytest.approx(drawn["far_pad_ohm"], abs=0.05)
    assert rows[2][-1] == "misses"

    # a netlist finger of another size gets its own row, with the layout's far pad
    lines = pathsplit.gate_lines("sky130", {"tt": 137.5}, {"fingers": 40, "finger_um": 2.5})
    rows = [line.split() for line in lines if line.startswith("tt ")]
    assert (rows[-1][1], rows[-1][2]) == ("2.5", "2")


@pytest.mark.parametrize("text", ["", "tt", "tt=", "=137.5", "tt=fast", "tt=137.5;ss_hot=166"])
def test_garbled_edges_fail(text):
    assert pathsplit.parse_edges("tt=137.5, ss_hot=166") == {"tt": 137.5, "ss_hot": 166.0}
    with pytest.raises(pathsplit.PathError, match="--edges"):
        pathsplit.parse_edges(text)


def test_sg13g2_report_leaves_out_the_gate_table(tmp_path, capsys):
    # SG13G2 has neither last-stage edges nor gate poly rules
    netlist = write(tmp_path, "path.spice", synthetic())
    arguments = [str(netlist), "--kit", "ihp-sg13g2", "--start", "A", "--end", "B", "--on", "G",
                 "--off", "H", "--body", "VSS", "--out", str(tmp_path / "run"), "--jobs", "1"]
    assert pathsplit.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "switch path, ihp-sg13g2 tt" in printed
    assert "finger gate RC: not run, no last-stage edges for ihp-sg13g2" in printed
    assert pathsplit.main(arguments + ["--edges", "tt=100"]) == 1
    assert "no gate poly rules for kit 'ihp-sg13g2'" in capsys.readouterr().err
