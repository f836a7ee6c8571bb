# ----------------------------------------------------------------
# clock.py: duty, overlap, edges, power and order of the phases
# ----------------------------------------------------------------
import pathlib

import numpy

from megquad import kits
from megquad import sparam
from megquad.sparam import MeasureError, read_waveform

# The run goes on RUN_TAIL periods past the window, so that an edge
# crossing VDD/2 at the window's end still reaches its far level.
RUN_TAIL = 0.25

# Columns that the bench writes and the post script reads
WAVEFORM = "clock.txt"
CLOCK    = "v(ckp)"
SUPPLY   = "v(vdd)"
CURRENT  = "i(vvdd)"
PHASES   = kits.PHASES
GATES    = {phase: f"v(xdut.{phase})" for phase in PHASES}
COLUMNS  = [CLOCK] + list(GATES.values()) + [SUPPLY, CURRENT]

# Adjacent pairs, the earlier phase first
PAIRS = tuple(zip(PHASES, PHASES[1:] + PHASES[:1]))

LOW  = 0.1
MID  = 0.5
HIGH = 0.9


# ----------------------------------------------------------------
# Run length and window
# ----------------------------------------------------------------

def kit_counts(kit_name):
    """The clock counts in a kit's include."""
    return sparam.deck_counts(sparam.kit_include(kit_name), "clock")


def window(t_m, counts):
    """Start and end of the measured window, the window periods that end
    at periods T_m."""
    t_stop = counts["periods"] * t_m
    return t_stop - counts["window"] * t_m, t_stop


def run_end(t_m, counts):
    """End of the run, RUN_TAIL periods past the window, as the deck's
    .tran line sets it."""
    return (counts["periods"] + RUN_TAIL) * t_m


# ----------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------

def crossings(time, wave, level):
    """Times at which a wave crosses a level, linearly interpolated,
    as (rising, falling). A sample on the level counts as above it."""
    above = wave >= level
    change = numpy.nonzero(above[1:] != above[:-1])[0]
    before, after = wave[change], wave[change + 1]
    fraction = (level - before) / (after - before)
    times = time[change] + fraction * (time[change + 1] - time[change])
    rising = above[change + 1]
    return times[rising], times[~rising]


def in_window(times, start, stop):
    return times[(times >= start) & (times < stop)]


def clip(time, wave, start, stop):
    """The samples inside [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return grid, numpy.interp(grid, time, wave)


# ----------------------------------------------------------------
# Figures of one phase
# ----------------------------------------------------------------

def duty_pct(time, wave, level, start, stop, name="wave"):
    """Time above a level over the window, in percent."""
    rising, falling = crossings(time, wave, level)
    if not len(in_window(rising, start, stop)) or not len(in_window(falling, start, stop)):
        raise MeasureError(f"{name}: too few crossings of {level:.4g} V to read a duty")

    grid, samples = clip(time, wave, start, stop)
    above = 0.0
    for left, right, first, second in zip(grid[:-1], grid[1:], samples[:-1], samples[1:]):
        if first >= level and second >= level:
            above += right - left
        elif first >= level or second >= level:
            share = (max(first, second) - level) / abs(second - first)
            above += share * (right - left)
    return 100 * float(above) / (stop - start)


def edge_times(time, wave, vdd, start, stop, name="wave"):
    """10% to 90% time of every rise and every fall whose VDD/2
    crossing lies in the window, as two arrays in seconds. An edge that
    the end of the run cuts before its far level is left out; any other
    edge that misses a level fails."""
    mid_rise, mid_fall = crossings(time, wave, MID * vdd)
    low_rise, low_fall = crossings(time, wave, LOW * vdd)
    high_rise, high_fall = crossings(time, wave, HIGH * vdd)
    middle = numpy.sort(numpy.concatenate((mid_rise, mid_fall)))

    def bounds(moment):
        index = numpy.searchsorted(middle, moment)
        before = middle[index - 1] if index > 0 else time[0]
        after = middle[index + 1] if index + 1 < len(middle) else time[-1]
        return before, after

    def cut(moment, far):
        return far is None and moment == middle[-1]

    def last(times, moment, before):
        found = times[(times > before) & (times <= moment)]
        return found[-1] if len(found) else None

    def first(times, moment, after):
        found = times[(times >= moment) & (times < after)]
        return found[0] if len(found) else None

    rises, falls = [], []
    for moment in in_window(mid_rise, start, stop):
        before, after = bounds(moment)
        low, high = last(low_rise, moment, before), first(high_rise, moment, after)
        if cut(moment, high) and low is not None:
            continue
        if low is None or high is None:
            raise MeasureError(f"{name}: the rise at {moment * 1e9:.4f} ns misses the 10% or 90% level")
        rises.append(high - low)
    for moment in in_window(mid_fall, start, stop):
        before, after = bounds(moment)
        high, low = last(high_fall, moment, before), first(low_fall, moment, after)
        if cut(moment, low) and high is not None:
            continue
        if low is None or high is None:
            raise MeasureError(f"{name}: the fall at {moment * 1e9:.4f} ns misses the 10% or 90% level")
        falls.append(low - high)
    if not rises or not falls:
        raise MeasureError(f"{name}: too few crossings of VDD/2 to read its edges")
    return numpy.array(rises), numpy.array(falls)


# ----------------------------------------------------------------
# Figures of a pair and of the supply
# ----------------------------------------------------------------

def overlap_ps(time, earlier, later, level, start, stop, t_m, names=("earlier", "later")):
    """Mean time both phases are above the level at each handover,
    negative for a gap. Each fall of the earlier phase in the window
    is paired with the nearest rise of the later one, which must lie
    within a slot of it."""
    falls = in_window(crossings(time, earlier, level)[1], start, stop)
    rises = crossings(time, later, level)[0]
    if not len(falls) or not len(rises):
        raise MeasureError(f"{names[0]}, {names[1]}: too few crossings to read an overlap")

    overlaps = []
    for fall in falls:
        rise = rises[numpy.argmin(numpy.abs(rises - fall))]
        # A fall within a slot of the end of the record may have its rise
        # past the end, so that handover is left out.
        if abs(fall - rise) > t_m / 4 and fall + t_m / 4 > time[-1]:
            continue
        if abs(fall - rise) > t_m / 4:
            raise MeasureError(f"{names[1]}: no rise within a slot of the fall of {names[0]} "
                               f"at {fall * 1e9:.4f} ns")
        overlaps.append(fall - rise)
    if not overlaps:
        raise MeasureError(f"{names[0]}, {names[1]}: no whole handover in the window")
    return 1e12 * float(numpy.mean(overlaps))


def mean(time, wave, start, stop):
    grid, samples = clip(time, wave, start, stop)
    area = numpy.sum((samples[1:] + samples[:-1]) / 2 * numpy.diff(grid))
    return float(area) / (stop - start)


def power_mw(time, supply, current, start, stop):
    """VDD times the mean current drawn from it, in mW. ngspice counts
    the current of a source that delivers power as negative."""
    return -1e3 * mean(time, supply, start, stop) * mean(time, current, start, stop)


# ----------------------------------------------------------------
# Phase order
# ----------------------------------------------------------------

def phase_order_ok(time, phases, clock, level, t_m):
    """1 when the rising edges run ip, qp, in, qn from the first input
    clock rise on, each phase rising exactly once per T_m, else 0.

    Periods start T_m/8 ahead of the first phase rise after the clock's,
    so a chain delay of any length leaves each edge inside its period, and
    the other divider state, which puts in first, fails. In the last,
    partial period every slot that closed before the run ended must
    have risen."""
    clock_rises = crossings(time, clock, level)[0]
    if not len(clock_rises):
        raise MeasureError("input clock: no rise, so the periods are unknown")

    events = []
    for name in PHASES:
        for moment in crossings(time, phases[name], level)[0]:
            if moment >= clock_rises[0]:
                events.append((moment, name))
    events.sort()
    if not events:
        return 0

    period_start = events[0][0] - t_m / 8
    end = time[-1]
    while period_start < end:
        names = [name for moment, name in events if period_start <= moment < period_start + t_m]
        closed = min(len(PHASES), int((end - period_start) // (t_m / 4)))
        if names != list(PHASES[:len(names)]) or len(names) < closed:
            return 0
        period_start += t_m
    return 1


# ----------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------

def measure(folder, kit_name="sky130", counts=None):
    """Figures of one clock bench run from the waveform in its folder,
    over the window of the given counts or, by default, of the counts
    that the run printed in its log."""
    try:
        t_m = kits.operating_point(kit_name)["t_m"]
    except KeyError as error:
        raise MeasureError(str(error).strip("\"'")) from None
    counts = counts or sparam.run_counts(folder, kit_name, carrier=False)
    start, stop = window(t_m, counts)
    waves = read_waveform(pathlib.Path(folder) / WAVEFORM, COLUMNS, run_end(t_m, counts))
    time = waves["time"]

    vdd = mean(time, waves[SUPPLY], start, stop)
    if not vdd > 0:
        raise MeasureError(f"supply at {vdd:.4g} V, so no VDD/2 level")
    level = MID * vdd
    phases = {name: waves[GATES[name]] for name in PHASES}

    order = phase_order_ok(time, phases, waves[CLOCK], level, t_m)

    figures = {}
    for name in PHASES:
        figures[f"duty_{name}_pct"] = duty_pct(time, phases[name], level, start, stop, name)

    # Adjacent pairs exist only in the right order, so a wrong order
    # leaves the overlaps out and phase_order_ok reads 0
    if order:
        for earlier, later in PAIRS:
            figures[f"overlap_{earlier}_{later}_ps"] = overlap_ps(
                time, phases[earlier], phases[later], level, start, stop, t_m, (earlier, later))
    figures["power_mw"] = power_mw(time, waves[SUPPLY], waves[CURRENT], start, stop)

    for name in PHASES:
        rises, falls = edge_times(time, phases[name], vdd, start, stop, name)
        figures[f"rise_{name}_ps"] = 1e12 * float(rises.max())
        figures[f"fall_{name}_ps"] = 1e12 * float(falls.max())
    figures["edge_max_ps"] = max(figures[f"{sense}_{name}_ps"]
                                 for sense in ("rise", "fall") for name in PHASES)

    figures["phase_order_ok"] = order
    return figures
