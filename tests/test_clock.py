# ----------------------------------------------------------------
# test_clock.py: clock bench and its measurements
# ----------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

import jinja2
import numpy
import pytest

from megquad import clock, kits, netlist, sparam
from bench_runs import assembled, post_here, write_log
from conftest import early
from waveform_edits import drop_column, edit_lines, replace_field

REPO  = pathlib.Path(__file__).resolve().parent.parent
DECK  = REPO / "benches" / "clock.sp"
POST  = REPO / "benches" / "clock.py"
CASES = REPO / "tests" / "cases" / "clock"

# ----------------------------------------------------------------
# Timing and levels, sky130
# ----------------------------------------------------------------

COUNTS  = clock.kit_counts("sky130")
PERIODS = COUNTS["periods"]
WINDOW  = COUNTS["window"]

VDD   = 1.8
T_M   = 2e-9
STOP  = PERIODS * T_M
RUN_END = clock.run_end(T_M, COUNTS)
STEP  = T_M / COUNTS["steps"]
START = STOP - WINDOW * T_M

# First and last period of the window, and the last one before it
FIRST  = PERIODS - WINDOW
LAST   = PERIODS - 1
BEFORE = PERIODS - WINDOW - 1

# Chain delay from the input clock rise, 10-90 edges and supply current
# of the synthetic runs
DELAY   = 230e-12
RISE    = 90e-12
FALL    = 60e-12
CURRENT = 3e-3

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def bench_output():
    """File name and columns of the bench's wrdata line."""
    writes = [line.split() for line in DECK.read_text().splitlines() if line.startswith("wrdata")]
    assert len(writes) == 1
    return writes[0][1], writes[0][2:]


WAVEFORM, COLUMNS = bench_output()


# ----------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------

def corners(pulse):
    """Corner times of a trapezoid (up, down, rise, fall) with up and
    down at VDD/2 and 10-90 edges, so each ramp lasts the edge over 0.8."""
    up, down, rise, fall = pulse[:4]
    return [up - rise / 1.6, up + rise / 1.6, down - fall / 1.6, down + fall / 1.6]


def train(time, pulses, vdd=VDD):
    """Trapezoid pulses. A fifth entry gives a pulse its own height."""
    corner_times, corner_levels = [], []
    for pulse in sorted(pulses):
        height = pulse[4] if len(pulse) > 4 else vdd
        corner_times += corners(pulse)
        corner_levels += [0.0, height, height, 0.0]
    if not corner_times:
        return numpy.zeros_like(time)
    return numpy.interp(time, corner_times, corner_levels)


def regular(slot, periods=range(PERIODS + 1), delay=DELAY, width=T_M / 4,
            rise=RISE, fall=FALL):
    """The pulses of one phase, slot k high from k T_m/4 after the input
    clock rise, late by the chain delay. Slot 3 is high from the start
    until the first rise of slot 0, as the divider's held state gives."""
    first = T_M / 4 + delay + slot * T_M / 4
    pulses = [[first + period * T_M, first + period * T_M + width, rise, fall] for period in periods]
    if slot == 3:
        pulses.insert(0, [-T_M / 4, T_M / 4 + delay, rise, fall])
    return pulses


def input_clock():
    half = T_M / 2
    return [[T_M / 4 + number * half, T_M / 2 + number * half, 80e-12, 80e-12]
            for number in range(2 * PERIODS + 1)]


def time_axis(pulses, end):
    """The bench's step with every pulse corner added, ending at end."""
    grid = numpy.append(numpy.arange(0.0, end - STEP / 2, STEP), end)
    extra = [moment for pulse in pulses for moment in corners(pulse) if 0 < moment < end]
    time = numpy.unique(numpy.concatenate((grid, extra)))
    keep = numpy.concatenate(([True], numpy.diff(time) > 1e-16))
    return time[keep]


def write_wrdata(path, columns):
    names = ["time"] + COLUMNS
    data = numpy.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<16}" for name in names)
    numpy.savetxt(path, data, fmt="% .15e", delimiter="  ", header=header, comments="")


def write_run(folder, phases=None, end=RUN_END, current=CURRENT, supply=VDD, counts=COUNTS):
    """A clock bench run with the phases given as pulse lists, and the
    log of its counts."""
    write_log(folder, counts=counts, carrier=False)
    phases = phases or standard()
    edges = input_clock() + [pulse for pulses in phases.values() for pulse in pulses]
    time = time_axis(edges, end)
    columns = {"time": time, "v(ckp)": train(time, input_clock()),
               "v(vdd)": numpy.full_like(time, supply), "i(vvdd)": numpy.full_like(time, -current)}
    columns["v(ckn)"] = VDD - columns["v(ckp)"]
    for name in kits.PHASES:
        columns[clock.GATES[name]] = train(time, phases[name])
    write_wrdata(pathlib.Path(folder) / WAVEFORM, columns)
    return folder


def order_of(phases, end=RUN_END):
    """phase_order_ok on arrays, without a file."""
    edges = input_clock() + [pulse for pulses in phases.values() for pulse in pulses]
    time = time_axis(edges, end)
    waves = {name: train(time, pulses) for name, pulses in phases.items()}
    return clock.phase_order_ok(time, waves, train(time, input_clock()), VDD / 2, T_M)


def standard():
    return {name: regular(slot) for slot, name in enumerate(kits.PHASES)}


# ----------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------

def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def spice(folder, name, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output[-2000:]
    return output


def ideal_pulses(folder, duties, rise=RISE, fall=FALL, load_ohm=3240):
    """Ideal pulse sources at the given duties in percent, slot k
    rising k T_m/4 and the chain delay after the input clock rise, with
    10-90 edges as given."""
    phases = []
    for slot, (name, duty) in enumerate(zip(kits.PHASES, duties)):
        ramp_up, ramp_down = rise / 0.8, fall / 0.8
        phases.append({
            "name":  name,
            "delay": f"{T_M / 4 + DELAY + slot * T_M / 4 - ramp_up / 2:.9g}",
            "rise":  f"{ramp_up:.9g}",
            "fall":  f"{ramp_down:.9g}",
            "width": f"{duty / 100 * T_M - (ramp_up + ramp_down) / 2:.9g}",
        })
    spice(folder, "pulses.sp", render("pulses.sp.j2", vdd=VDD, t_m=T_M, load_ohm=load_ohm,
                                      phases=phases, step=f"{STEP:.9g}", stop=f"{RUN_END:.9g}",
                                      columns=" ".join([WAVEFORM] + COLUMNS)))
    write_log(folder, counts=COUNTS, carrier=False)
    return folder


def run_post(folder, *options, process=False):
    """The post script in this process or, with process set, as signoff
    calls it."""
    options = options or ("--corner", "tt")
    if not process:
        return post_here(POST, "--dir", str(folder), *options)
    return subprocess.run([sys.executable, str(POST), "--dir", str(folder), *options],
                          capture_output=True, text=True, timeout=60, cwd=REPO)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# ----------------------------------------------------------------
# Deck
# ----------------------------------------------------------------

def test_deck_runs_what_measure_reads():
    assert WAVEFORM == clock.WAVEFORM
    assert set(clock.COLUMNS) <= set(COLUMNS)
    assert "v(ckn)" in COLUMNS

    text = DECK.read_text()
    assert ".tran {tm/steps} {(clock_periods+0.25)*tm} 0 {tm/steps}" in text
    assert "set num_threads=1" in text
    assert "print bench_f_in_hz bench_periods bench_window bench_steps" in text.splitlines()


def test_short_form_of_the_deck():
    """The divider set by .ic, 1 T_m of settling, 1 T_m read and a
    quarter of T_m past it, at a step of T_m/150."""
    assert COUNTS == {"periods": 2, "window": 1, "steps": 150}
    assert clock.window(T_M, COUNTS) == pytest.approx((2e-9, 4e-9), abs=1e-18)
    assert clock.RUN_TAIL == 0.25
    assert clock.run_end(T_M, COUNTS) == pytest.approx(4.5e-9, abs=1e-18)


def test_window_follows_the_run(tmp_path):
    """A late qp rise in the last settling period is not read, the same
    rise in the first period of the window is, and a run that printed a
    longer window moves the start back over it."""
    phases = standard()
    phases["qp"][BEFORE][0] += 40e-12
    figures = clock.measure(write_run(tmp_path, phases))
    assert figures["overlap_ip_qp_ps"] == pytest.approx(0, abs=0.1)

    phases = standard()
    phases["qp"][FIRST][0] += 40e-12
    figures = clock.measure(write_run(tmp_path, phases))
    assert figures["overlap_ip_qp_ps"] == pytest.approx(-40 / WINDOW, abs=0.1)

    phases = standard()
    phases["qp"][BEFORE][0] += 40e-12
    figures = clock.measure(write_run(tmp_path, phases, counts=dict(COUNTS, window=WINDOW + 1)))
    assert figures["overlap_ip_qp_ps"] == pytest.approx(-40 / (WINDOW + 1), abs=0.1)


def include_copy(folder, edit=None):
    """The SKY130 include in a folder, with one text replaced."""
    text = sparam.kit_include("sky130").read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(edit[0], edit[1], 1)
    path = pathlib.Path(folder) / "kit.inc"
    path.write_text(text)
    return path


@pytest.mark.parametrize("window, passes", [(PERIODS, True), (PERIODS + 1, False)])
def test_window_up_to_the_run(tmp_path, window, passes):
    path = include_copy(tmp_path, (f"clock_window={WINDOW}", f"clock_window={window}"))
    if passes:
        assert sparam.deck_counts(path, "clock")["window"] == window
    else:
        with pytest.raises(clock.MeasureError, match="longer than the run"):
            sparam.deck_counts(path, "clock")


COUNT_EDITS = {
    "no_include": (None, "no include"),
    "no_window":  ((f"clock_window={WINDOW}", ""), "no .param clock_window"),
    "twice":      ((".param steps=150", ".param steps=150 steps=150"), "steps is set twice"),
    "expression": ((f"clock_periods={PERIODS}", "clock_periods={3*2}"), "not a whole count"),
    "fraction":   ((f"clock_periods={PERIODS}", "clock_periods=6.5"), "not a whole count"),
    "zero":       (("steps=150", "steps=0"), "not a whole count"),
}


@pytest.mark.parametrize("case", sorted(COUNT_EDITS))
def test_broken_counts_fail(tmp_path, case):
    edit, message = COUNT_EDITS[case]
    path = include_copy(tmp_path, edit) if edit else tmp_path / "missing.inc"
    with pytest.raises(clock.MeasureError, match=re.escape(message)):
        sparam.deck_counts(path, "clock")


LOG_EDITS = {
    "no_log":       ({}, "no bench log"),
    "no_window":    ({"bench_window": None}, "bench_window is printed 0 times"),
    "garbled":      ({"bench_periods": "2.0e+0x"}, "no numeric value"),
    "fraction":     ({"bench_periods": 2.5}, "not a whole count"),
    "window_long":  ({"bench_window": 3}, "longer than the run"),
    "other_kit":    ({"bench_f_in_hz": 4e9}, "another kit's include"),
}


@pytest.mark.parametrize("case", sorted(LOG_EDITS))
def test_broken_run_log_fails(tmp_path, case):
    changes, message = LOG_EDITS[case]
    write_run(tmp_path)
    if case == "no_log":
        (tmp_path / "run.log").unlink()
    else:
        write_log(tmp_path, counts=COUNTS, carrier=False, **changes)
    with pytest.raises(clock.MeasureError, match=re.escape(message)):
        clock.measure(tmp_path)
    assert run_post(tmp_path).returncode == 1


def test_counts_of_the_run_log(tmp_path):
    write_run(tmp_path)
    assert sparam.run_counts(tmp_path, "sky130", carrier=False) == COUNTS


# ----------------------------------------------------------------
# Duty, overlap, edges and power from ideal pulse sources
# ----------------------------------------------------------------

def test_ideal_pulses(tmp_path):
    """ip at 24.0% ends 20 ps before qp rises, qp at 27.6% ends 52 ps
    after in rises, in and qn at 25.0% meet their successors exactly.
    3240 ohm on 1.8 V draws 1.0 mW."""
    figures = clock.measure(ideal_pulses(tmp_path, (24.0, 27.6, 25.0, 25.0)))
    assert figures["duty_ip_pct"] == pytest.approx(24.0, abs=0.1)
    assert figures["duty_qp_pct"] == pytest.approx(27.6, abs=0.1)
    assert figures["duty_in_pct"] == pytest.approx(25.0, abs=0.1)

    assert figures["overlap_ip_qp_ps"] == pytest.approx(-20, abs=1)
    assert figures["overlap_qp_in_ps"] == pytest.approx(52, abs=1)
    assert figures["overlap_in_qn_ps"] == pytest.approx(0, abs=1)
    assert figures["overlap_qn_ip_ps"] == pytest.approx(0, abs=1)

    for name in kits.PHASES:
        assert figures[f"rise_{name}_ps"] == pytest.approx(90, abs=0.5)
        assert figures[f"fall_{name}_ps"] == pytest.approx(60, abs=0.5)
    assert figures["edge_max_ps"] == pytest.approx(90, abs=0.5)

    assert figures["power_mw"] == pytest.approx(1.0, rel=1e-3)
    assert figures["phase_order_ok"] == 1


def test_slow_fall_and_fast_rise(tmp_path):
    figures = clock.measure(ideal_pulses(tmp_path, (25.0,) * 4, rise=40e-12, fall=110e-12))
    assert figures["rise_qp_ps"] == pytest.approx(40, abs=0.5)
    assert figures["fall_qp_ps"] == pytest.approx(110, abs=0.5)
    assert figures["edge_max_ps"] == pytest.approx(110, abs=0.5)


def test_post_prints_every_figure(tmp_path):
    figures = printed(run_post(ideal_pulses(tmp_path, (24.0, 27.6, 25.0, 25.0)), process=True))
    names = [f"duty_{name}_pct" for name in kits.PHASES]
    names += [f"overlap_{first}_{second}_ps" for first, second in clock.PAIRS]
    names += ["power_mw", "edge_max_ps", "phase_order_ok", "model_power_mw", "power_model_ratio"]
    names += [f"{sense}_{name}_ps" for sense in ("rise", "fall") for name in kits.PHASES]
    assert sorted(figures) == sorted(names)
    assert [first for first, _ in clock.PAIRS] == ["ip", "qp", "in", "qn"]
    assert [second for _, second in clock.PAIRS] == ["qp", "in", "qn", "ip"]
    assert figures["duty_qp_pct"] == pytest.approx(27.6, abs=0.1)


def test_overlap_is_the_mean_over_the_window(tmp_path):
    """qp rises 30 ps late in one period of the window, so the mean gap
    is 30 ps over the window's periods. A later rise before the window is
    not read."""
    # a run of 3 T_m read over its last 2, longer than the bench's
    counts = dict(COUNTS, periods=3, window=2)
    phases = {name: regular(slot, periods=range(4)) for slot, name in enumerate(kits.PHASES)}
    phases["qp"][2][0] += 30e-12
    phases["qp"][0][0] += 100e-12
    figures = clock.measure(write_run(tmp_path, phases, end=3.25 * T_M, counts=counts))
    assert figures["overlap_ip_qp_ps"] == pytest.approx(-30 / 2, abs=0.1)
    assert figures["overlap_qn_ip_ps"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("late, passes", [(0.24, True), (0.26, False)])
def test_overlap_pairs_edges_within_a_slot(late, passes):
    # a record of 6 T_m read over its last 4, longer than the deck's
    start, stop = 2 * T_M, 6 * T_M
    time = numpy.arange(0.0, stop + STEP / 2, STEP)
    earlier = train(time, [[start + T_M, start + 2 * T_M, RISE, FALL]])
    later = train(time, [[start + 2 * T_M + late * T_M, start + 3 * T_M, RISE, FALL]])
    if passes:
        overlap = clock.overlap_ps(time, earlier, later, VDD / 2, start, stop, T_M)
        assert overlap == pytest.approx(-1e12 * late * T_M, abs=0.1)
    else:
        with pytest.raises(clock.MeasureError, match="no rise within a slot"):
            clock.overlap_ps(time, earlier, later, VDD / 2, start, stop, T_M)


@pytest.mark.parametrize("margin, skipped", [(0.26, False), (0.24, True)])
def test_fall_near_the_end_of_the_record(margin, skipped):
    """A fall less than a slot before the last sample may have its later
    rise past the record, so that handover is left out. One more than a
    slot before the end is read, and a rise missing there fails."""
    # a record of 6 T_m read over its last 4, longer than the deck's
    start, stop = 2 * T_M, 6 * T_M
    time = numpy.arange(0.0, stop + STEP / 2, STEP)
    end = time[-1]
    earlier = train(time, [[start + T_M, start + 2 * T_M, RISE, FALL],
                           [end - T_M, end - margin * T_M, RISE, FALL]])
    later = train(time, [[start + 2 * T_M, start + 2.25 * T_M, RISE, FALL]])
    if skipped:
        overlap = clock.overlap_ps(time, earlier, later, VDD / 2, start, stop, T_M)
        assert overlap == pytest.approx(0, abs=0.1)
    else:
        with pytest.raises(clock.MeasureError, match="no rise within a slot"):
            clock.overlap_ps(time, earlier, later, VDD / 2, start, stop, T_M)


def test_no_whole_handover_fails():
    time = numpy.arange(0.0, STOP + STEP / 2, STEP)
    end = time[-1]
    earlier = train(time, [[end - T_M / 2, end - 0.1 * T_M, RISE, FALL]])
    later = train(time, [[START, START + T_M / 4, RISE, FALL]])
    with pytest.raises(clock.MeasureError, match="no whole handover"):
        clock.overlap_ps(time, earlier, later, VDD / 2, START, STOP, T_M)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_duty_of_a_stuck_phase_fails(level):
    time = numpy.arange(0.0, STOP + STEP / 2, STEP)
    with pytest.raises(clock.MeasureError, match="too few crossings"):
        clock.duty_pct(time, numpy.full_like(time, level), VDD / 2, START, STOP)


# ----------------------------------------------------------------
# Power against C VDD^2 f
# ----------------------------------------------------------------

CAPACITOR = {"frequency": 100e6, "load": 1e-12}


@early("capacitor_folder")
def capacitor_folder(folder):
    """A kit inverter switching 1 pF at 100 MHz, over the bench's counts."""
    entry = kits.kit("sky130")
    period = 1 / CAPACITOR["frequency"]
    spice(folder, "inverter_load.sp", render(
        "inverter_load.sp.j2", models=entry["models"], vdd=VDD,
        frequency=f"{CAPACITOR['frequency']:g}", nfet=entry["switch"], pfet=entry["pfet"],
        length=entry["length_um"], load="1p", step=f"{period / COUNTS['steps']:.9g}",
        stop=f"{PERIODS * period:.9g}"))
    return folder


@early("schematic_run")
def schematic_run(folder):
    """The clock bench on the gyrator_core schematic at sky130 tt, with
    the header that signoff would put in front."""
    path = netlist.write_block("gyrator_core", "sky130", folder)
    (folder / "run.log").write_text(spice(folder, "clock.sp", assembled(DECK, "sky130", VDD, path)))
    return folder


def test_power_of_a_switched_capacitor(capacitor_folder):
    """A kit inverter charging 1 pF from 1.8 V at 100 MHz draws
    C VDD^2 f = 0.324 mW, read through the bench's power code."""
    folder = capacitor_folder
    frequency, period, load = CAPACITOR["frequency"], 1 / CAPACITOR["frequency"], CAPACITOR["load"]

    stop = PERIODS * period
    waves = clock.read_waveform(folder / "inverter.txt", ["v(vdd)", "i(vvdd)", "v(out)"], stop)
    assert waves["v(out)"].max() > 0.99 * VDD and waves["v(out)"].min() < 0.01 * VDD

    start = stop - WINDOW * period
    power = clock.power_mw(waves["time"], waves["v(vdd)"], waves["i(vvdd)"], start, stop)
    assert power == pytest.approx(1e3 * load * VDD ** 2 * frequency, rel=0.10)


# ----------------------------------------------------------------
# Worst edge
# ----------------------------------------------------------------

@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("period", [FIRST, LAST])
def test_worst_edge_over_the_window(tmp_path, sense, period):
    """One slow edge of qp, early or late in the window, sets its
    figure. A slower one before the window is not read."""
    phases = standard()
    column = 2 if sense == "rise" else 3
    phases["qp"][period][column] = 150e-12
    phases["qp"][BEFORE][column] = 200e-12
    figures = clock.measure(write_run(tmp_path, phases))
    assert figures[f"{sense}_qp_ps"] == pytest.approx(150, abs=0.5)
    assert figures["edge_max_ps"] == pytest.approx(150, abs=0.5)
    other = {"rise": ("fall", FALL), "fall": ("rise", RISE)}[sense]
    assert figures[f"{other[0]}_qp_ps"] == pytest.approx(1e12 * other[1], abs=0.5)


@pytest.mark.parametrize("name, sense", [("ip", "rise"), ("qn", "fall"), ("in", "fall")])
def test_worst_edge_of_all_phases(tmp_path, name, sense):
    phases = standard()
    column = 2 if sense == "rise" else 3
    for pulse in phases[name]:
        pulse[column] = 120e-12
    figures = clock.measure(write_run(tmp_path, phases))
    assert figures[f"{sense}_{name}_ps"] == pytest.approx(120, abs=0.5)
    assert figures["edge_max_ps"] == pytest.approx(120, abs=0.5)


# ----------------------------------------------------------------
# Phase order
# ----------------------------------------------------------------

def test_order_of_the_quad_phases():
    assert order_of(standard()) == 1


def test_order_holds_a_chain_delay_past_a_slot():
    phases = {name: regular(slot, delay=700e-12) for slot, name in enumerate(kits.PHASES)}
    assert order_of(phases) == 1


def test_swapped_phases_fail():
    phases = standard()
    phases["qp"], phases["qn"] = phases["qn"], phases["qp"]
    assert order_of(phases) == 0


def test_edge_cut_by_the_end_of_the_run_is_left_out():
    """A chain delay of 1.49 ns puts the last fall of qn 10 ps before
    the end of a record of 3 T_m read over its last 2, so its 10% level
    is never reached. The bench's tail keeps this off its own runs; the
    edge code still leaves such an edge out."""
    end = 3 * T_M
    phases = {name: regular(slot, periods=range(4), delay=1.49e-9)
              for slot, name in enumerate(kits.PHASES)}
    edges = input_clock() + [pulse for pulses in phases.values() for pulse in pulses]
    time = time_axis(edges, end)
    wave = train(time, phases["qn"])
    rises, falls = clock.edge_times(time, wave, VDD, T_M, end, "qn")
    assert len(falls) == 1
    assert 1e12 * falls.max() == pytest.approx(60, abs=0.5)
    assert order_of(phases, end=end) == 1


def test_edge_at_the_end_of_the_window_reads_whole(tmp_path):
    """A chain delay of 0.48 ns puts the rise of in 20 ps before the
    window's end. The run's tail carries it to its 90% level, so it is
    read whole, where a run ending with the window would have cut it."""
    phases = {name: regular(slot, delay=0.48e-9) for slot, name in enumerate(kits.PHASES)}
    figures = clock.measure(write_run(tmp_path, phases))
    assert figures["rise_in_ps"] == pytest.approx(90, abs=0.5)
    assert figures["phase_order_ok"] == 1
    write_run(tmp_path, phases, end=STOP)
    with pytest.raises(clock.MeasureError, match="before the stop time"):
        clock.measure(tmp_path)


def test_runt_before_the_end_of_the_run_fails(tmp_path):
    phases = standard()
    phases["qn"][-3][4:] = [0.8 * VDD]
    with pytest.raises(clock.MeasureError, match="misses the 10% or 90% level"):
        clock.measure(write_run(tmp_path, phases))


def test_swapped_phases_read_zero_through_the_post(tmp_path):
    """The phase_swap fault's order: the post prints the order as 0 and
    the duties, and leaves out the overlaps, which have no pairs."""
    phases = standard()
    phases["qp"], phases["qn"] = phases["qn"], phases["qp"]
    figures = printed(run_post(write_run(tmp_path, phases)))
    assert figures["phase_order_ok"] == 0
    assert not [name for name in figures if name.startswith("overlap_")]
    assert figures["duty_qp_pct"] == pytest.approx(25.0, abs=0.1)


def test_swap_in_one_period_fails():
    phases = standard()
    phases["ip"][FIRST], phases["qp"][FIRST] = phases["qp"][FIRST], phases["ip"][FIRST]
    assert order_of(phases) == 0


def test_other_divider_state_fails():
    """The other state puts in first after the input clock rise, which
    is the same cycle half a period on."""
    phases = {name: regular((slot + 2) % 4) for slot, name in enumerate(kits.PHASES)}
    assert order_of(phases) == 0


@pytest.mark.parametrize("period", [0, PERIODS // 2, LAST])
def test_missing_pulse_fails(period):
    phases = standard()
    del phases["in"][period]
    assert order_of(phases) == 0


@pytest.mark.parametrize("period", [0, PERIODS // 2, LAST])
def test_extra_pulse_fails(period):
    phases = standard()
    up = phases["qp"][period][1] + 0.1 * T_M
    phases["qp"].insert(period + 1, [up, up + 50e-12, 20e-12, 20e-12])
    assert order_of(phases) == 0


def test_start_before_the_input_clock_is_not_read():
    """A pulse before the first input clock rise belongs to start-up."""
    phases = standard()
    phases["in"].insert(0, [0.05e-9, 0.15e-9, 20e-12, 20e-12])
    assert order_of(phases) == 1


# ----------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------

def stuck_phase(folder):
    phases = standard()
    phases["qn"] = []
    write_run(folder, phases)


def runt_pulse(folder):
    phases = standard()
    phases["ip"][FIRST].append(0.8 * VDD)
    write_run(folder, phases)


# A row in the window, 80% into the run
ROW = int(0.8 * PERIODS * COUNTS["steps"])

BROKEN = {
    "missing_file":   (lambda folder: (folder / WAVEFORM).unlink(), "no waveform file"),
    "missing_column": (lambda folder: edit_lines(folder / WAVEFORM, drop_column("v(xdut.qn)")), "missing column"),
    "missing_supply": (lambda folder: edit_lines(folder / WAVEFORM, drop_column("i(vvdd)")), "missing column"),
    "ends_early":     (lambda folder: edit_lines(folder / WAVEFORM, lambda lines: lines[:-100]), "before the stop time"),
    "garbled_line":   (lambda folder: edit_lines(folder / WAVEFORM, replace_field(ROW, 3, "1.2e-0x")), "unparsed line"),
    "not_a_number":   (lambda folder: edit_lines(folder / WAVEFORM, replace_field(ROW, 4, "nan")), "not finite"),
    "stuck_phase":    (stuck_phase, "too few crossings"),
    "dead_supply":    (lambda folder: write_run(folder, supply=0.0), "no VDD/2 level"),
    "runt_pulse":     (runt_pulse, "misses the 10% or 90% level"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_fails(tmp_path, case):
    breaking, message = BROKEN[case]
    write_run(tmp_path)
    breaking(tmp_path)
    with pytest.raises(clock.MeasureError, match=message):
        clock.measure(tmp_path)

    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("clock: ")
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("end, passes", [(RUN_END - STEP, False), (RUN_END, True)])
def test_stop_time_limit(tmp_path, end, passes):
    write_run(tmp_path, end=end)
    if passes:
        assert clock.measure(tmp_path)["power_mw"] == pytest.approx(1e3 * VDD * CURRENT, rel=1e-9)
    else:
        with pytest.raises(clock.MeasureError, match="before the stop time"):
            clock.measure(tmp_path)


def test_unknown_kit_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(clock.MeasureError, match="unknown kit"):
        clock.measure(tmp_path, "nokit")
    assert run_post(tmp_path, "--kit", "nokit", "--corner", "tt").returncode == 1


def test_post_without_a_corner_fails(tmp_path):
    folder = ideal_pulses(tmp_path, (25.0,) * 4)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    result = subprocess.run([sys.executable, str(POST), "--dir", str(folder)], capture_output=True,
                            text=True, timeout=60, cwd=REPO, env=environment)
    assert result.returncode == 1
    assert "SIGNOFF_CORNER" in result.stderr


def test_post_with_an_unknown_corner_fails(tmp_path):
    folder = ideal_pulses(tmp_path, (25.0,) * 4)
    assert run_post(folder, "--corner", "nocorner").returncode == 1


# ----------------------------------------------------------------
# Bench on the gyrator_core schematic
# ----------------------------------------------------------------

def test_schematic_at_tt(schematic_run):
    figures = printed(run_post(schematic_run))
    assert figures["phase_order_ok"] == 1
    for name in kits.PHASES:
        assert 22.5 <= figures[f"duty_{name}_pct"] <= 27.5
    assert figures["power_mw"] > 0

    # the chain model against this second simulation, within 10%
    assert figures["power_model_ratio"] == pytest.approx(1.0, abs=0.10)
