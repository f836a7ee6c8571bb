# ----------------------------------------------------------------
# test_sparam.py: tests of the S-parameter post script
# ----------------------------------------------------------------
import cmath
import math
import os
import pathlib
import shutil
import subprocess
import sys

import jinja2
import numpy
import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from megquad import model, sparam  # noqa: E402
from bench_runs import post_here, write_log  # noqa: E402
from waveform_edits import drop_column, drop_field, edit_lines, replace_field  # noqa: E402

CASES = REPO / "tests" / "cases"
CLI   = REPO / "benches" / "sparam.py"

# ----------------------------------------------------------------
# Timing and source, sky130
# ----------------------------------------------------------------

F_C          = 1.5e9
T_M          = 2e-9
COUNTS       = sparam.deck_counts(sparam.kit_include("sky130"))
STOP         = COUNTS["periods"] * T_M
STEP         = T_M / COUNTS["steps"]
WINDOW_START = STOP - COUNTS["window"] * T_M
AMPLITUDE    = 0.1

PINS = ("p1p", "p1n", "l1p", "l1n", "l2p", "l2n", "p2p", "p2n")

# Paths and figures of each bench
FIGURES = {
    "tx":  {"path": "21", "leak": "31", "il": "il_tx_ant_db", "iso": "iso_tx_rx_db"},
    "ant": {"path": "32", "leak": "12", "il": "il_ant_rx_db", "iso": "iso_ant_tx_db"},
}

# Loaded port of the path and port of the leak path
PORTS = {"tx": ("ant", "rx"), "ant": ("rx", "tx")}


def bench_output(bench):
    """File names and columns of the wrdata lines of a bench deck."""
    lines = (REPO / "benches" / f"sparam_{bench}.sp").read_text().splitlines()
    writes = [line.split() for line in lines if line.startswith("wrdata")]
    return [(fields[1], fields[2:]) for fields in writes]


COLUMNS = bench_output("tx")[0][1]


def angle_error(degrees, target):
    return abs((degrees - target + 180) % 360 - 180)


def loss_db(magnitude):
    return -20 * math.log10(magnitude)


# ----------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------

def source_phasor(degrees, amplitude=AMPLITUDE):
    # The bench source is sin(w t + phase), a cosine 90 degrees behind.
    return amplitude * cmath.exp(1j * math.radians(degrees - 90))


def carrier(value, time):
    return numpy.real(value * numpy.exp(2j * math.pi * F_C * time))


def write_wrdata(path, columns):
    names = list(columns)
    data = numpy.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<16}" for name in names)
    numpy.savetxt(path, data, fmt="% .9e", delimiter="  ", header=header, comments="")


def write_run(path, degrees, terms, levels=None, end=STOP, amplitude=AMPLITUDE):
    """One run with port phasors Y = A X + B X* at the carrier.

    terms maps a port to (A, B). Every port and pin carries a start-up
    disturbance that ends before the window, so only the window of the
    deck may reach the figures."""
    levels = levels or {}
    time = numpy.linspace(0.0, end, round(end / STEP) + 1)
    settling = time < WINDOW_START - 2 * STEP
    source = source_phasor(degrees, amplitude)

    columns = {"time": time, "v(sp)-v(sn)": carrier(source, time)}
    for port in ("tx", "ant", "rx"):
        direct, image = terms.get(port, (1.0, 0.0))
        output = (direct * source + image * source.conjugate()) / 2
        columns[f"v({port}p)-v({port}n)"] = carrier(output, time) + settling * carrier(0.3 * source, time)

    # Pins carry a carrier and a ripple at f_m on top of their level
    ripple = 0.02 * numpy.sin(2 * math.pi * time / T_M + 0.3)
    for pin in PINS:
        columns[f"v({pin})"] = levels.get(pin, 0.0) + carrier(0.05j, time) + ripple + settling * 0.05

    write_wrdata(path, {name: columns[name] for name in ["time"] + COLUMNS})


def write_folder(folder, terms, levels=({}, {}), phases=(0, 90), **options):
    for degrees, phase, run_levels in zip((0, 90), phases, levels):
        write_run(folder / f"sparam_phase{degrees}.txt", phase, terms, run_levels, **options)
    write_log(folder, counts=COUNTS)
    return folder


def bench_terms(bench, path_terms, leak_terms):
    loaded, leak = PORTS[bench]
    return {loaded: path_terms, leak: leak_terms}


# ----------------------------------------------------------------
# Command line and ngspice
# ----------------------------------------------------------------

def run_cli(*arguments, env=None, corner="tt", process=False):
    """The post script at a corner of the table, in this process or, with
    process set, as signoff calls it."""
    options = [] if corner is None else ["--corner", corner]
    if not process:
        return post_here(CLI, *arguments, *options, env=env)
    return subprocess.run([sys.executable, str(CLI), *arguments, *options], capture_output=True,
                          text=True, timeout=60, env=env)


def cli_figures(result):
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def render_deck(bench, dut):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    loaded, third = PORTS[bench]
    return environment.get_template("sparam_dut.sp.j2").render(
        driven=bench, loaded=loaded, third=third, dut=dut, f_c=f"{F_C:.7g}",
        step=f"{STEP:.7g}", stop=f"{STOP:.7g}", columns=" ".join(COLUMNS))


def simulate(folder, bench, dut):
    """Run the two source phases of a DUT deck in ngspice, as the benches do."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = folder / "sparam_dut.sp"
    deck.write_text(render_deck(bench, dut))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    write_log(folder, counts=COUNTS)
    return folder


def pad(loss, z0=50.0):
    """Balanced T pad (H pad) with its series arm split over both legs."""
    k = 10 ** (loss / 20)
    series = z0 * (k - 1) / (k + 1)
    shunt = 2 * z0 * k / (k * k - 1)
    return "\n".join([
        f"R1 ip mp {series / 2:.9g}",
        f"R2 in mn {series / 2:.9g}",
        f"R3 mp op {series / 2:.9g}",
        f"R4 mn on {series / 2:.9g}",
        f"R5 mp mn {shunt:.9g}",
    ])


def quarter_wave(crossed=False):
    output = "on op" if crossed else "op on"
    return f"T1 ip in {output} z0=50 td={{0.25/fc}} rel=10 abs=10"


# ----------------------------------------------------------------
# Benches and post script agree
# ----------------------------------------------------------------

@pytest.mark.parametrize("bench", ["tx", "ant"])
def test_bench_writes_what_measure_reads(bench):
    writes = bench_output(bench)
    assert [name for name, _ in writes] == ["sparam_phase0.txt", "sparam_phase90.txt"]
    assert all(columns == COLUMNS for _, columns in writes)

    needed = [sparam.SOURCE] + [f"v({pin})" for pin in sparam.RF_PINS]
    needed += [sparam.PORTS[port] for port in sparam.BENCHES[bench]["paths"].values()]
    assert set(needed) <= set(COLUMNS)
    assert sparam.PHASES == (0, 90)

    text = (REPO / "benches" / f"sparam_{bench}.sp").read_text()
    assert ".tran {tm/steps} {sparam_periods*tm} 0 {tm/steps}" in text
    assert "print bench_f_in_hz bench_f_c_hz bench_periods bench_window bench_steps" in text
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    assert control.count("run") == 2
    assert control.index("alterparam phase=90") == control.index("reset") - 1
    assert control.index("reset") < max(index for index, line in enumerate(control) if line == "run")


# ----------------------------------------------------------------
# Passive two-ports in ngspice
# ----------------------------------------------------------------

def test_pad_values_by_hand():
    # 3 dB: K = 10^(3/20) = 1.4125. Series arm 50 (K - 1)/(K + 1) = 8.55 ohm,
    # or 4.27 ohm in each leg, and shunt 2 * 50 K/(K^2 - 1) = 141.9 ohm.
    # Input: 8.55 + 141.9 || (8.55 + 50) = 50.0 ohm. Matched, S21 = 1/K = 0.708.
    values = [float(line.split()[-1]) for line in pad(3.0).splitlines()]
    assert values[:4] == pytest.approx([4.275] * 4, abs=0.005)
    assert values[4] == pytest.approx(141.9, abs=0.05)


@pytest.mark.parametrize("bench", ["tx", "ant"])
def test_pad_reads_3db(tmp_path, bench):
    figures = sparam.measure(bench, simulate(tmp_path, bench, pad(3.0)))
    names = FIGURES[bench]
    path, leak = names["path"], names["leak"]

    assert figures[names["il"]] == pytest.approx(3.0, abs=0.05)
    assert figures[f"a{path}_mag"] == pytest.approx(10 ** (-3 / 20), rel=0.005)
    assert figures[f"b{path}_mag"] < 1e-3
    assert angle_error(figures[f"a{path}_deg"], 0) < 1

    # Leak port is the loaded port over 10
    assert figures[names["iso"]] == pytest.approx(23.0, abs=0.05)
    assert figures[f"b{leak}_mag"] < 1e-4

    # A factor of 2 in the normalisation would read 6 dB
    assert abs(figures[names["il"]] - 6.02) > 1

    # The pins carry only the carrier
    assert figures["dc_cm_worst_mv"] < 0.05
    assert figures["dc_dm_worst_mv"] < 0.05


def test_6db_pad_fails_the_3db_check(tmp_path):
    figures = sparam.measure("tx", simulate(tmp_path, "tx", pad(6.0)))
    assert figures["il_tx_ant_db"] == pytest.approx(6.0, abs=0.05)
    assert abs(figures["il_tx_ant_db"] - 3.0) > 0.05


@pytest.mark.parametrize("bench", ["tx", "ant"])
def test_quarter_wave_line_reads_0db_minus_90(tmp_path, bench):
    figures = sparam.measure(bench, simulate(tmp_path, bench, quarter_wave()))
    names = FIGURES[bench]
    path = names["path"]

    assert figures[names["il"]] == pytest.approx(0.0, abs=0.05)
    assert figures[f"b{path}_mag"] < 1e-3
    assert angle_error(figures[f"a{path}_deg"], -90) < 1
    assert angle_error(figures[f"a{path}_deg"], 90) > 90
    assert figures[names["iso"]] == pytest.approx(20.0, abs=0.05)


def test_crossed_line_reads_plus_90_and_is_rejected(tmp_path):
    figures = sparam.measure("tx", simulate(tmp_path, "tx", quarter_wave(crossed=True)))
    assert angle_error(figures["a21_deg"], 90) < 1
    assert angle_error(figures["a21_deg"], -90) > 1


def test_cli_prints_the_pad_figures(tmp_path):
    simulate(tmp_path, "tx", pad(3.0))
    result = run_cli("tx", "--dir", str(tmp_path), process=True)
    assert result.returncode == 0, result.stderr

    printed = cli_figures(result)
    figures = sparam.measure("tx", tmp_path)
    modelled = model.carrier_figures("sky130", "tt")
    own = {name: value for name, value in printed.items() if not name.startswith("model_")}
    assert set(own) == set(figures)
    for name, value in figures.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-9)
    assert printed["il_tx_ant_db"] == pytest.approx(3.0, abs=0.05)
    assert printed["model_il_tx_ant_db"] == pytest.approx(modelled["il_tx_ant_db"], rel=1e-5)
    assert printed["model_iso_tx_rx_db"] == pytest.approx(modelled["iso_tx_rx_db"], rel=1e-5)


@pytest.mark.parametrize("corner", [None, "nocorner"])
def test_cli_needs_a_known_corner(tmp_path, monkeypatch, corner):
    simulate(tmp_path, "tx", pad(3.0))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    result = run_cli("tx", "--dir", str(tmp_path), corner=corner, env=dict(os.environ))
    assert result.returncode == 1
    assert "corner" in result.stderr
    assert "Traceback" not in result.stderr


# ----------------------------------------------------------------
# Known image term
# ----------------------------------------------------------------

# Path: |A| = 0.8 is 1.938 dB, |B| = 0.1 is 20.000 dB, and the least
# transmission 0.8 - 0.1 = 0.7 is 3.098 dB.
# Leak: |A| = 0.05 is 26.021 dB, |B| = 0.02 is 33.979 dB, and the greatest
# leakage 0.07 is 23.098 dB.
PATH_TERMS = (0.8 * cmath.exp(-1.2j), 0.1 * cmath.exp(0.4j))
LEAK_TERMS = (0.05 * cmath.exp(2.0j), 0.02 * cmath.exp(-0.7j))


@pytest.mark.parametrize("bench", ["tx", "ant"])
def test_known_image_term(tmp_path, bench):
    figures = sparam.measure(bench, write_folder(tmp_path, bench_terms(bench, PATH_TERMS, LEAK_TERMS)))
    names = FIGURES[bench]
    path, leak = names["path"], names["leak"]

    assert loss_db(figures[f"a{path}_mag"]) == pytest.approx(1.938, abs=0.01)
    assert loss_db(figures[f"b{path}_mag"]) == pytest.approx(20.000, abs=0.01)
    assert loss_db(figures[f"a{leak}_mag"]) == pytest.approx(26.021, abs=0.01)
    assert loss_db(figures[f"b{leak}_mag"]) == pytest.approx(33.979, abs=0.01)
    assert figures[names["il"]] == pytest.approx(3.098, abs=0.01)
    assert figures[names["iso"]] == pytest.approx(23.098, abs=0.01)
    assert angle_error(figures[f"a{path}_deg"], math.degrees(-1.2)) < 0.01


def test_known_image_term_low_level(tmp_path):
    write_folder(tmp_path, {"ant": PATH_TERMS})
    start, stop = sparam.window(T_M, COUNTS)
    points = COUNTS["window"] * COUNTS["steps"]

    sources, outputs = [], []
    for degrees in (0, 90):
        waves = sparam.read_waveform(tmp_path / f"sparam_phase{degrees}.txt",
                                     [sparam.SOURCE, sparam.PORTS["ant"]], stop)
        sources.append(sparam.phasor(waves["time"], waves[sparam.SOURCE], F_C, start, stop, points))
        outputs.append(2 * sparam.phasor(waves["time"], waves[sparam.PORTS["ant"]], F_C, start, stop, points))

    assert sources[0] == pytest.approx(source_phasor(0), abs=1e-9)
    assert sources[1] == pytest.approx(source_phasor(90), abs=1e-9)
    direct, image = sparam.solve_image(sources, outputs)
    assert direct == pytest.approx(PATH_TERMS[0], abs=1e-6)
    assert image == pytest.approx(PATH_TERMS[1], abs=1e-6)


# ----------------------------------------------------------------
# Worst source phase
# ----------------------------------------------------------------

ORDERS = {
    "direct_larger": (0.8 * cmath.exp(-1.2j), 0.1 * cmath.exp(0.4j)),
    "image_larger":  (0.1 * cmath.exp(0.4j), 0.8 * cmath.exp(-1.2j)),
    "nearly_equal":  (0.5 * cmath.exp(2.5j), 0.45 * cmath.exp(-0.3j)),
}


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_worst_phase_against_sweep(tmp_path, order):
    direct, image = ORDERS[order]
    figures = sparam.measure("tx", write_folder(tmp_path, {"ant": (direct, image), "rx": (direct, image)}))

    # Output over the source phase, |X| = 1
    phase = numpy.linspace(0, 2 * math.pi, 36001)
    swing = numpy.abs(direct + image * numpy.exp(-2j * phase))
    least, greatest = loss_db(swing.min()), loss_db(swing.max())

    assert figures["il_tx_ant_db"] == pytest.approx(least, abs=0.01)
    assert figures["iso_tx_rx_db"] == pytest.approx(greatest, abs=0.01)
    assert figures["min_s21_db"] == pytest.approx(-least, abs=0.01)
    assert figures["max_s21_db"] == pytest.approx(-greatest, abs=0.01)
    assert figures["il_tx_ant_db"] > figures["iso_tx_rx_db"] + 1


# ----------------------------------------------------------------
# Failures
# ----------------------------------------------------------------

def repeat_row(row):
    def change(lines):
        return lines[:row + 1] + lines[row:]
    return change


LATE = "sparam_phase90.txt"

# A row in the measured window
ROW = int(0.8 * COUNTS["periods"] * COUNTS["steps"])

BROKEN = {
    "ends_early":      (lambda folder: edit_lines(folder / LATE, lambda lines: lines[:len(lines) * 5 // 6]), "before the stop time"),
    "missing_column":  (lambda folder: edit_lines(folder / LATE, drop_column("v(antp)-v(antn)")), "missing column"),
    "garbled_line":    (lambda folder: edit_lines(folder / LATE, replace_field(ROW, 2, "abc")), "unparsed line"),
    "missing_field":   (lambda folder: edit_lines(folder / LATE, drop_field(ROW)), "fields, expected"),
    "missing_file":    (lambda folder: (folder / LATE).unlink(), "no waveform file"),
    "empty_file":      (lambda folder: (folder / LATE).write_text(""), "empty waveform file"),
    "same_phase":      (lambda folder: shutil.copy(folder / "sparam_phase0.txt", folder / LATE), "same source phase"),
    "not_finite":      (lambda folder: edit_lines(folder / LATE, replace_field(ROW, 3, "nan")), "not finite"),
    "time_not_rising": (lambda folder: edit_lines(folder / LATE, repeat_row(ROW)), "does not rise"),
    "no_log":          (lambda folder: (folder / "run.log").unlink(), "no bench log"),
    "no_count":        (lambda folder: write_log(folder, counts=COUNTS, bench_steps=None), "bench_steps is printed 0 times"),
    "other_carrier":   (lambda folder: write_log(folder, counts=COUNTS, bench_f_c_hz=6e9), "another kit's include"),
    "other_clock":     (lambda folder: write_log(folder, counts=COUNTS, bench_f_in_hz=4e9), "another kit's include"),
}


def assert_cli_fails(folder, *options):
    result = run_cli("tx", "--dir", str(folder), *options)
    assert result.returncode == 1
    assert result.stderr.startswith("sparam: ")
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_fails(tmp_path, case):
    breaking, message = BROKEN[case]
    write_folder(tmp_path, bench_terms("tx", PATH_TERMS, LEAK_TERMS))
    breaking(tmp_path)

    with pytest.raises(sparam.MeasureError, match=message):
        sparam.measure("tx", tmp_path)
    assert_cli_fails(tmp_path)


@pytest.mark.parametrize("end, passes", [
    (STOP * 5 / 6, False),
    (STOP - STEP, False),
    (STOP,        True),
])
def test_stop_time_limit(tmp_path, end, passes):
    write_folder(tmp_path, bench_terms("tx", PATH_TERMS, LEAK_TERMS), end=end)
    if passes:
        assert sparam.measure("tx", tmp_path)["il_tx_ant_db"] == pytest.approx(3.098, abs=0.01)
        assert run_cli("tx", "--dir", str(tmp_path)).returncode == 0
    else:
        with pytest.raises(sparam.MeasureError, match="before the stop time"):
            sparam.measure("tx", tmp_path)
        assert_cli_fails(tmp_path)


def test_dead_source_fails(tmp_path):
    write_folder(tmp_path, bench_terms("tx", PATH_TERMS, LEAK_TERMS), amplitude=0.0)
    with pytest.raises(sparam.MeasureError):
        sparam.measure("tx", tmp_path)
    assert_cli_fails(tmp_path)


def test_unknown_kit_fails(tmp_path):
    write_folder(tmp_path, bench_terms("tx", PATH_TERMS, LEAK_TERMS))
    with pytest.raises(sparam.MeasureError, match="unknown kit"):
        sparam.measure("tx", tmp_path, "nokit")
    assert_cli_fails(tmp_path, "--kit", "nokit")


def test_needs_no_pdk_root(tmp_path, monkeypatch):
    write_folder(tmp_path, bench_terms("tx", PATH_TERMS, LEAK_TERMS))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert sparam.measure("tx", tmp_path)["il_tx_ant_db"] == pytest.approx(3.098, abs=0.01)

    result = run_cli("tx", "--dir", str(tmp_path), env=dict(os.environ), process=True)
    assert result.returncode == 0, result.stderr


# ----------------------------------------------------------------
# DC level of the RF pins
# ----------------------------------------------------------------

def test_dc_level_under_carrier(tmp_path):
    """10 mV on p1p alone is 5 mV of common mode and 10 mV across the pair."""
    levels = {"p1p": 0.010}
    figures = sparam.measure("tx", write_folder(tmp_path, {}, levels=(levels, levels)))
    assert figures["dc_cm_p1_mv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["dc_dm_p1_mv"] == pytest.approx(10.0, abs=1e-4)
    assert figures["dc_cm_worst_mv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["dc_dm_worst_mv"] == pytest.approx(10.0, abs=1e-4)
    for pair in sparam.RF_PAIRS[1:]:
        assert abs(figures[f"dc_cm_{pair}_mv"]) < 1e-4
        assert abs(figures[f"dc_dm_{pair}_mv"]) < 1e-4


def test_differential_dc_is_no_common_mode(tmp_path):
    """Opposite levels on a line pair, as the carrier mixed down by the
    clock's third harmonic gives, leave the common mode at zero."""
    levels = {"l1p": 0.004, "l1n": -0.004, "l2p": -0.003, "l2n": 0.003}
    figures = sparam.measure("tx", write_folder(tmp_path, {}, levels=(levels, levels)))
    assert figures["dc_cm_worst_mv"] < 1e-4
    assert figures["dc_dm_l1_mv"] == pytest.approx(8.0, abs=1e-4)
    assert figures["dc_dm_l2_mv"] == pytest.approx(-6.0, abs=1e-4)
    assert figures["dc_dm_worst_mv"] == pytest.approx(8.0, abs=1e-4)


def test_dc_level_of_every_pair(tmp_path):
    levels = {pin: 1e-3 * (number + 1) for number, pin in enumerate(PINS)}
    figures = sparam.measure("ant", write_folder(tmp_path, {}, levels=(levels, levels)))
    for number, pair in enumerate(sparam.RF_PAIRS):
        assert figures[f"dc_cm_{pair}_mv"] == pytest.approx(2 * number + 1.5, abs=1e-4)
        assert figures[f"dc_dm_{pair}_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["dc_cm_worst_mv"] == pytest.approx(7.5, abs=1e-4)
    assert figures["dc_dm_worst_mv"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("first, second, worst", [
    ( 7.0,  4.0,  7.0),
    ( 4.0,  7.0,  7.0),
    (-7.0,  4.0, -7.0),
    ( 4.0, -7.0, -7.0),
    ( 7.0, -4.0,  7.0),
    (-4.0,  7.0,  7.0),
])
def test_dc_worst_of_two_runs(tmp_path, first, second, worst):
    """The common mode of l2 is half of l2n's level, the run of greater
    size taken, and the other pairs stay smaller."""
    others = {"p1p": 0.002, "p2n": -0.003}
    levels = ({**others, "l2n": 2e-3 * first}, {**others, "l2n": 2e-3 * second})
    figures = sparam.measure("tx", write_folder(tmp_path, {}, levels=levels))
    assert figures["dc_cm_l2_mv"] == pytest.approx(worst, abs=1e-4)
    assert figures["dc_dm_l2_mv"] == pytest.approx(-2 * worst, abs=1e-4)
    assert figures["dc_cm_p2_mv"] == pytest.approx(-1.5, abs=1e-4)
    assert figures["dc_cm_worst_mv"] == pytest.approx(7.0, abs=1e-4)
    assert figures["dc_dm_worst_mv"] == pytest.approx(14.0, abs=1e-4)


# ----------------------------------------------------------------
# Counts given in place of the run's
# ----------------------------------------------------------------

def test_given_counts_read_an_earlier_window_of_a_longer_run(tmp_path):
    # The start-up disturbance ends before the run's window, so the
    # same window read from a run three periods longer gives the same
    # figures, and a window past the end of the run fails.
    folder = write_folder(tmp_path, bench_terms("tx", PATH_TERMS, LEAK_TERMS), end=STOP + 3 * T_M)
    counts = dict(COUNTS)
    figures = sparam.measure("tx", folder, counts=counts)
    assert figures["il_tx_ant_db"] == pytest.approx(3.098, abs=0.01)
    assert figures["iso_tx_rx_db"] == pytest.approx(23.098, abs=0.01)
    assert sparam.window(T_M, counts) == pytest.approx((WINDOW_START, STOP))

    late = dict(counts, periods=COUNTS["periods"] + 4)
    with pytest.raises(sparam.MeasureError, match="before the stop time"):
        sparam.measure("tx", folder, counts=late)
