# ----------------------------------------------------------------
# test_mc.py: worst mismatch sample of each sampled row
# ----------------------------------------------------------------
import argparse
import pathlib

import pytest

from megquad import cli, mc

REPO = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------
# Fixture project, one row of each kind
# ----------------------------------------------------------------

CONFIG = """\
include = "signoff/fixture.limits.toml"

[[cell]]
name = "block"

[[bench]]
name = "bench_a"

[[bench]]
name = "bench_b"
"""

LIMITS = """\
kind = "analog"

[[spec]]
name    = "floor"
figure  = "bench_a.gain_db"
min     = 15
unit    = "dB"
samples = 20

[[spec]]
name    = "ceiling"
figure  = "bench_a.loss_db"
max     = 3.0
unit    = "dB"
samples = 20

[[spec]]
name    = "window"
figure  = "bench_b.duty_pct"
min     = 22.5
max     = 27.5
unit    = "%"
samples = 20

[[spec]]
name    = "window_plain"
figure  = "bench_b.duty_pct"
min     = 22.5
max     = 27.5
unit    = "%"
"""

UNITS  = {"floor": "dB", "ceiling": "dB", "window": "%", "window_plain": "%"}
HEADER = "row,where,value,unit,netlist\n"

# Two samples of every sampled row, each inside its limits
MET = {"floor": (18.0, 19.0), "ceiling": (2.0, 1.5), "window": (25.0, 24.0)}


def project(root, limits=LIMITS, config=CONFIG):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "megquad_fixture.toml").write_text(config)
    (root / "signoff" / "fixture.limits.toml").write_text(limits)
    return root / "signoff" / "megquad_fixture.toml"


def values_file(root, samples, extra=""):
    """values.csv in the form of signoff sim, with a plain row first."""
    lines = [HEADER, "window_plain,tt,25.1,%,layout\n"]
    for row, numbers in samples.items():
        for seed, value in enumerate(numbers, start=20001):
            lines.append(f"{row},tt sample {seed},{value},{UNITS[row]},layout\n")
    path = root / "values.csv"
    path.write_text("".join(lines) + extra)
    return path


def rows_of(root, **changes):
    return mc.sampled_rows(project(root, **changes), root)


def verdict_of(verdicts, name):
    return next(verdict for verdict in verdicts if verdict.row.name == name)


def command(root, *words):
    parser = argparse.ArgumentParser()
    mc.add_commands(parser)
    return mc.run(parser.parse_args(list(words)), root)


# ----------------------------------------------------------------
# Rows and benches
# ----------------------------------------------------------------

def test_rows_with_samples_and_their_limits(tmp_path):
    rows = rows_of(tmp_path)
    assert [row.name for row in rows] == ["floor", "ceiling", "window"]
    assert [(row.min, row.max) for row in rows] == [(15, None), (None, 3.0), (22.5, 27.5)]
    assert mc.bench_names(rows) == ["bench_a", "bench_b"]


def test_sky130_benches_of_the_sampled_rows(capsys):
    assert cli.main(["mc", "benches", "--kit", "sky130"]) == 0
    assert capsys.readouterr().out.split() == ["clock", "sparam_tx"]


def test_kit_without_a_sampled_bench_fails(capsys):
    """SG13G2 runs sparam_tx on its quads but has no clock bench yet."""
    assert cli.main(["mc", "benches", "--kit", "sg13g2"]) == 1
    error = capsys.readouterr().err
    assert "no [[bench]] clock," in error and "sparam_tx" not in error


def test_unknown_kit_fails(capsys):
    assert cli.main(["mc", "benches", "--kit", "nokit"]) == 1
    assert "kit 'nokit' has no configuration signoff/megquad_nokit.toml" in capsys.readouterr().err


def test_missing_bench_fails(tmp_path):
    with pytest.raises(mc.MismatchError, match="no \\[\\[bench\\]\\] bench_b"):
        rows_of(tmp_path, config=CONFIG.replace('name = "bench_b"', 'name = "other"'))


def test_statistic_row_is_refused(tmp_path):
    limits = LIMITS.replace('unit    = "%"\nsamples = 20', 'unit    = "%"\nsamples = 20\nstatistic = "sigma"')
    with pytest.raises(mc.MismatchError, match="sigma of its samples"):
        rows_of(tmp_path, limits=limits)


def test_row_without_limit_is_refused(tmp_path):
    limits = LIMITS.replace("max     = 3.0\n", "")
    with pytest.raises(mc.MismatchError, match="ceiling has neither min nor max"):
        rows_of(tmp_path, limits=limits)


def test_limit_that_is_not_a_number_is_refused(tmp_path):
    limits = LIMITS.replace("min     = 15\n", 'min     = "15"\n')
    with pytest.raises(mc.MismatchError, match="floor has min = '15', not a number"):
        rows_of(tmp_path, limits=limits)


def test_no_sampled_row_is_refused(tmp_path):
    limits = LIMITS.replace("samples = 20\n", "")
    with pytest.raises(mc.MismatchError, match="no row with samples"):
        rows_of(tmp_path, limits=limits)


# ----------------------------------------------------------------
# Worst sample, both orders
# ----------------------------------------------------------------

@pytest.mark.parametrize("row, numbers, worst, margin", [
    ("floor",   (16.0, 19.0), 16.0, 1.0),
    ("floor",   (19.0, 16.0), 16.0, 1.0),
    ("ceiling", (2.5, 1.0),   2.5,  0.5),
    ("ceiling", (1.0, 2.5),   2.5,  0.5),
    ("window",  (23.0, 26.0), 23.0, 0.5),
    ("window",  (26.0, 23.0), 23.0, 0.5),
    ("window",  (27.2, 24.0), 27.2, 0.3),
    ("window",  (24.0, 27.2), 27.2, 0.3),
])
def test_worst_sample_in_either_order(tmp_path, row, numbers, worst, margin):
    rows     = rows_of(tmp_path)
    path     = values_file(tmp_path, MET | {row: numbers})
    verdict  = verdict_of(mc.judge(rows, mc.read_values(path), 2), row)
    seed     = 20001 + numbers.index(worst)
    assert verdict.worst == (worst, f"tt sample {seed}")
    assert verdict.margin == pytest.approx(margin)
    assert verdict.samples == 2 and verdict.met


def test_worst_of_twenty_clock_samples(tmp_path):
    """duty_ip_mismatch of signoff sim on the clock bench, 20 samples at
    tt, seed 0, whose spec table gives 24.473 at sample 15. The far
    side is 27.5 - 25.3914 = 2.1086, so 24.4726 - 22.5 is the margin."""
    numbers = (24.9103, 25.1765, 24.8182, 24.6906, 24.9443, 24.928, 25.3914, 24.9237, 24.6918, 25.2334,
               25.2151, 24.9514, 25.0979, 25.2546, 24.4726, 24.7477, 24.5834, 25.0683, 24.8976, 25.0519)
    rows    = rows_of(tmp_path)
    path    = values_file(tmp_path, MET | {"window": numbers})
    verdict = verdict_of(mc.judge(rows, mc.read_values(path), 20), "window")
    assert verdict.worst == (24.4726, "tt sample 20015")
    assert verdict.margin == pytest.approx(1.9726)
    assert verdict.samples == 20 and verdict.met


# ----------------------------------------------------------------
# Limits
# ----------------------------------------------------------------

@pytest.mark.parametrize("row, inside, past", [
    ("floor",   15.001, 14.999),
    ("ceiling", 2.999,  3.001),
    ("window",  22.501, 22.499),
    ("window",  27.499, 27.501),
])
def test_sample_just_past_a_limit_fails(tmp_path, capsys, row, inside, past):
    project(tmp_path)
    values_file(tmp_path, MET | {row: (MET[row][0], inside)})
    assert command(tmp_path, "worst", "--kit", "fixture", "--samples", "2", str(tmp_path / "values.csv")) == 0
    capsys.readouterr()

    values_file(tmp_path, MET | {row: (MET[row][0], past)})
    assert command(tmp_path, "worst", "--kit", "fixture", "--samples", "2", str(tmp_path / "values.csv")) == 1
    output = capsys.readouterr()
    assert "missed by 1 of 2 samples" in output.out
    assert f"1 of 3 rows failed: {row}" in output.err
    assert all(name in output.out for name in MET)


# ----------------------------------------------------------------
# Files that can't be judged
# ----------------------------------------------------------------

def test_missing_values_file_fails(tmp_path, capsys):
    project(tmp_path)
    assert command(tmp_path, "worst", "--kit", "fixture", "--samples", "2", str(tmp_path / "none.csv")) == 1
    assert "no values file" in capsys.readouterr().err


@pytest.mark.parametrize("extra", [
    "window,tt sample 20009,25.0,%\n",
    "window,tt sample 20009,twenty,%,layout\n",
    "window,tt sample 20009,nan,%,layout\n",
    "window,tt,25.0,%,layout\n",
    "window,tt sample 20009,25.0,dB,layout\n",
    "window,tt sample 20009,25.0,%,extracted\n",
    ",tt,1.0,,layout\n",
])
def test_garbled_line_fails(tmp_path, extra):
    rows = rows_of(tmp_path)
    path = values_file(tmp_path, MET, extra)
    with pytest.raises(mc.MismatchError, match="line 9"):
        mc.judge(rows, mc.read_values(path), 2)


def test_wrong_header_fails(tmp_path):
    path = values_file(tmp_path, MET)
    path.write_text(path.read_text().replace("where,value", "value,where"))
    with pytest.raises(mc.MismatchError, match="first line"):
        mc.read_values(path)


def test_row_without_samples_fails(tmp_path, capsys):
    project(tmp_path)
    values_file(tmp_path, {"floor": MET["floor"], "window": MET["window"]})
    assert command(tmp_path, "worst", "--kit", "fixture", "--samples", "2", str(tmp_path / "values.csv")) == 1
    output = capsys.readouterr()
    assert "ceiling" in output.out and "no sample in the file" in output.out
    assert "1 of 3 rows failed: ceiling" in output.err


def test_fewer_samples_than_asked_fail(tmp_path):
    rows     = rows_of(tmp_path)
    path     = values_file(tmp_path, MET)
    verdicts = mc.judge(rows, mc.read_values(path), 3)
    assert [verdict.fault for verdict in verdicts] == ["2 samples where 3 were asked"] * 3


def test_a_sample_printed_twice_counts_once(tmp_path):
    rows    = rows_of(tmp_path)
    path    = values_file(tmp_path, MET | {"floor": (18.0,)}, "floor,tt sample 20001,17.0,dB,layout\n")
    verdict = verdict_of(mc.judge(rows, mc.read_values(path), 2), "floor")
    assert verdict.samples == 1 and verdict.worst == (17.0, "tt sample 20001")
    assert not verdict.met
