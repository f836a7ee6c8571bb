# ----------------------------------------------------------------
# gyrator.py: ideal gyrator derived in sympy
# ----------------------------------------------------------------
"""Fourier series of the clock phases and the gains of the ideal
gyrator, after the Ku-band passive circulator paper, section 2.2,
equations 1 to 4.

Time is in modulation periods wherever a plain number is taken, so a
delay of 0.25 is one slot (T_m/4).
"""
import functools
import math
import numbers

import numpy
import sympy

from megquad import kits

# ----------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------

t     = sympy.Symbol("t", real=True)
T_m   = sympy.Symbol("T_m", positive=True)
omega = sympy.Symbol("omega", positive=True)
k     = sympy.Symbol("k", integer=True, positive=True)
n     = sympy.Symbol("n", integer=True, positive=True)
duty  = sympy.Symbol("d", positive=True)
delay = sympy.Symbol("s", real=True)

# Coefficient of exp(+-j (2n-1) w_m t) in equation 1, kept only to
# compare against
EQUATION_1 = 2 / sympy.pi * sympy.sin((2 * n - 1) * sympy.pi / 4) / (2 * n - 1)

# Duties with an ideal gyrator, and harmonics printed by derive
CLOCK_DUTIES = (sympy.Rational(1, 4), sympy.Rational(1, 2))
PRINTED_HARMONICS = 8


# ----------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------

def check_duty(value):
    """A duty as a float strictly between 0 and 1."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"duty {value!r} is not a number")
    value = float(value)
    if not 0 < value < 1:
        raise ValueError(f"duty {value} is outside (0, 1)")
    return value


def check_count(value, name="harmonic count"):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} {value!r} is not an integer")
    if value < 1:
        raise ValueError(f"{name} {value} is not positive")
    return int(value)


def clock_duty(value):
    """An exact clock duty, 1/4 or 1/2."""
    check_duty(value)
    exact = sympy.Rational(str(value))
    if exact not in CLOCK_DUTIES:
        raise ValueError(f"duty {value} gives no ideal gyrator, only 1/4 and 1/2 do")
    return exact


# ----------------------------------------------------------------
# Phase waveform
# ----------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def phase_series():
    """Mean and k-th complex coefficient of a 0/1 phase that is high
    from s T_m to (s + d) T_m, integrated over one period."""
    w_m = 2 * sympy.pi / T_m
    mean = sympy.integrate(1, (t, delay * T_m, (delay + duty) * T_m)) / T_m
    harmonic = sympy.integrate(sympy.exp(-sympy.I * k * w_m * t),
                               (t, delay * T_m, (delay + duty) * T_m)) / T_m
    return sympy.simplify(mean), sympy.simplify(harmonic)


@functools.lru_cache(maxsize=None)
def _phase_function():
    return sympy.lambdify((k, duty, delay), phase_series()[1], "numpy")


def phase_coefficients(duty_value, delay_value, count):
    """Complex coefficients c_0 to c_count of a phase waveform of the
    given duty that rises delay_value periods after t = 0. The
    coefficient of exp(-j k w_m t) is the conjugate of c_k."""
    duty_value = check_duty(duty_value)
    count = check_count(count)
    if isinstance(delay_value, bool) or not isinstance(delay_value, numbers.Real) \
            or not math.isfinite(delay_value):
        raise ValueError(f"delay {delay_value!r} is not a finite number")

    harmonics = numpy.arange(1, count + 1, dtype=float)
    values = numpy.empty(count + 1, dtype=complex)
    values[0] = duty_value
    values[1:] = _phase_function()(harmonics, duty_value, float(delay_value))
    return values


# ----------------------------------------------------------------
# Clock of equation 1
# ----------------------------------------------------------------

# Equation 1 is the sign of one double-balanced pair, +1 while its
# straight phase is high and -1 while its crossed phase is high, with
# t = 0 at the middle of the straight pulse. For the 25% clock that is
# ip - in with t = 0 in the middle of slot 0, T_m/8 after ip rises.
# A lone 25% phase has a mean of 1/4 and even harmonics, the +-1 sign
# of a whole quad has sin((2n-1) pi/2) in place of sin((2n-1) pi/4),
# and ip - in timed from the start of slot 0 has complex coefficients,
# so none of these is equation 1.
CANDIDATES = {
    "ip alone, 0/1":             (sympy.Rational(1, 4), ((1, -sympy.Rational(1, 8)),)),
    "quad sign, +-1 50%":        (sympy.Rational(1, 2), ((1, -sympy.Rational(1, 4)),
                                                         (-1, sympy.Rational(1, 4)))),
    "ip - in, slot 0 at t = 0":  (sympy.Rational(1, 4), ((1, 0), (-1, sympy.Rational(1, 2)))),
    "ip - in, ip centred":       (sympy.Rational(1, 4), ((1, -sympy.Rational(1, 8)),
                                                         (-1, sympy.Rational(3, 8)))),
}
EQUATION_1_WAVEFORM = "ip - in, ip centred"


def candidate_coefficient(name, harmonic):
    """Exact coefficient of one candidate waveform at one harmonic."""
    width, pulses = CANDIDATES[name]
    mean, series = phase_series()
    term = mean if harmonic == 0 else series.subs(k, harmonic)
    total = sum(sign * term.subs({duty: width, delay: start}) for sign, start in pulses)
    return sympy.nsimplify(sympy.expand_complex(total))


def matches_equation_1(name, harmonics=PRINTED_HARMONICS):
    """True when a candidate has no mean, no even harmonic and the
    odd harmonics of equation 1, up to the given harmonic."""
    for harmonic in range(harmonics + 1):
        if harmonic % 2:
            target = EQUATION_1.subs(n, (harmonic + 1) // 2)
        else:
            target = 0
        difference = sympy.expand_complex(candidate_coefficient(name, harmonic) - target)
        if sympy.simplify(difference) != 0:
            return False
    return True


@functools.lru_cache(maxsize=None)
def clock_series():
    """Mean and k-th coefficient of the pair sign of duty d, centred on
    its straight pulse, with the crossed pulse half a period later."""
    mean, series = phase_series()
    straight, crossed = -duty / 2, sympy.Rational(1, 2) - duty / 2
    lo_mean = sympy.simplify(mean.subs(delay, straight) - mean.subs(delay, crossed))
    lo_series = series.subs(delay, straight) - series.subs(delay, crossed)
    return lo_mean, sympy.simplify(sympy.expand_complex(lo_series))


@functools.lru_cache(maxsize=None)
def clock_odd_even():
    """Coefficient of the odd harmonic 2n-1 and of the even harmonic 2n."""
    series = clock_series()[1]
    odd = sympy.simplify(series.subs(k, 2 * n - 1))
    even = sympy.simplify(series.subs(k, 2 * n))
    return odd, even


# ----------------------------------------------------------------
# Sum over the odd harmonics
# ----------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def odd_square_sum():
    """Sum of 1/(2n-1)^2 for n from 1 to infinity, and whether it
    equals pi^2/8."""
    total = sympy.summation(1 / (2 * n - 1) ** 2, (n, 1, sympy.oo))
    return total, sympy.simplify(total - sympy.pi ** 2 / 8) == 0


# ----------------------------------------------------------------
# Gains
# ----------------------------------------------------------------

def path_count(duty_exact):
    return int(1 / (2 * duty_exact))


def path_lags(duty_exact):
    """Lags, in periods, between the two pair signs of every product
    term, forward and reverse.

    A quad holds 1/(2d) pairs, each pair sign delayed by one pulse
    width from the one before, and the right quad's clock is the left
    one delayed by T_m/4. Forward, the signal meets the left quad at
    t - T_m/4 and the right quad at t, which both see the left clock at
    t - T_m/4. In reverse it meets the right quad at t - T_m/4, which
    sees the left clock at t - T_m/2, and the left quad at t."""
    paths = path_count(duty_exact)
    steps = [(q - p) * duty_exact for p in range(paths) for q in range(paths)]
    return steps, [step + sympy.Rational(1, 2) for step in steps]


@functools.lru_cache(maxsize=None)
def correlation(duty_exact, lag):
    """Time average of LO(t) LO(t - lag T_m), the LTI part of one
    product term. Only odd harmonics are present, so it is twice the
    sum over n of c_(2n-1)^2 cos(2 pi (2n-1) lag)."""
    mean = clock_series()[0]
    odd, even = clock_odd_even()
    if mean != 0 or even != 0:
        raise ArithmeticError(f"pair sign has mean {mean} and even harmonics {even}")

    odd = odd.subs(duty, duty_exact)
    power = sympy.simplify(odd * sympy.conjugate(odd))
    term = 2 * power * sympy.cos(2 * sympy.pi * (2 * n - 1) * lag)

    # The weight must be free of n before the bare sum is used
    weight = sympy.simplify(term * (2 * n - 1) ** 2)
    if n in weight.free_symbols:
        raise ArithmeticError(f"weight {weight} of duty {duty_exact}, lag {lag} depends on n")
    return sympy.simplify(weight * odd_square_sum()[0])


def gains(duty_value):
    """Forward and reverse gains of the ideal gyrator, exact."""
    return _gains(clock_duty(duty_value))


@functools.lru_cache(maxsize=None)
def _gains(duty_exact):
    line = sympy.exp(-sympy.I * omega * T_m / 4)
    forward_lags, reverse_lags = path_lags(duty_exact)
    forward = sum(correlation(duty_exact, lag) for lag in forward_lags)
    reverse = sum(correlation(duty_exact, lag) for lag in reverse_lags)
    return sympy.simplify(forward * line), sympy.simplify(reverse * line)


def series_gains(duty_value, count):
    """Forward and reverse gains, without the line, from the float
    coefficients of the pair sign truncated at harmonic count."""
    duty_exact = clock_duty(duty_value)
    width = float(duty_exact)
    sign = phase_coefficients(width, -width / 2, count) - \
        phase_coefficients(width, 0.5 - width / 2, count)
    harmonics = numpy.arange(count + 1)
    power = numpy.abs(sign) ** 2

    def average(lag):
        return power[0] + 2 * numpy.sum(power[1:] * numpy.cos(2 * math.pi * harmonics[1:] * lag))

    forward_lags, reverse_lags = path_lags(duty_exact)
    forward = sum(average(float(lag)) for lag in forward_lags)
    reverse = sum(average(float(lag)) for lag in reverse_lags)
    return float(forward), float(reverse)


# ----------------------------------------------------------------
# Quad signs from the phase map
# ----------------------------------------------------------------

def quad_signs(phase_map=None, samples_per_slot=16):
    """Sign of each quad over one period, sampled samples_per_slot
    times in every slot. Slot k holds the phase kits.PHASES[k]."""
    phase_map = kits.PHASE_MAP if phase_map is None else phase_map
    samples_per_slot = check_count(samples_per_slot, "sample count")

    signs = {}
    for side in ("left", "right"):
        pairs = phase_map.get(side) if isinstance(phase_map, dict) else None
        if not isinstance(pairs, dict) or set(pairs) != {"straight", "crossed"}:
            raise ValueError(f"phase map has no straight and crossed pairs on the {side} quad")
        straight, crossed = list(pairs["straight"]), list(pairs["crossed"])
        if sorted(straight + crossed) != sorted(kits.PHASES):
            raise ValueError(f"{side} quad does not hold every phase exactly once")
        slots = [1 if phase in straight else -1 for phase in kits.PHASES]
        signs[side] = numpy.repeat(slots, samples_per_slot)
    return signs


def slot_products(phase_map=None, samples_per_slot=16):
    """Forward product m_R(t) m_L(t - T_m/4) and reverse product
    m_L(t) m_R(t - T_m/4) at every sample of one period."""
    signs = quad_signs(phase_map, samples_per_slot)
    forward = signs["right"] * numpy.roll(signs["left"], samples_per_slot)
    reverse = signs["left"] * numpy.roll(signs["right"], samples_per_slot)
    return forward, reverse


# ----------------------------------------------------------------
# Derivation summary
# ----------------------------------------------------------------

def derive():
    """Every result of the derivation, exact, as a dict."""
    total, equals = odd_square_sum()
    if not equals:
        raise ArithmeticError(f"sum of 1/(2n-1)^2 is {total}, not pi^2/8")

    odd, even = clock_odd_even()
    quarter = sympy.Rational(1, 4)
    results = {
        "waveform":    EQUATION_1_WAVEFORM,
        "matches":     {name: matches_equation_1(name) for name in CANDIDATES},
        "mean":        clock_series()[0],
        "odd":         odd,
        "even":        even,
        "equation_1":  sympy.simplify(odd.subs(duty, quarter) - EQUATION_1) == 0,
        "harmonics":   [sympy.nsimplify(clock_series()[1].subs({duty: quarter, k: harmonic}))
                        for harmonic in range(1, PRINTED_HARMONICS + 1)],
        "sum":         total,
        "gains":       {},
    }
    for duty_exact in CLOCK_DUTIES:
        results["gains"][duty_exact] = {
            "per_path": correlation(duty_exact, 0),
            "cross":    [correlation(duty_exact, lag) for lag in path_lags(duty_exact)[0] if lag],
            "paths":    path_count(duty_exact),
            "forward":  gains(duty_exact)[0],
            "reverse":  gains(duty_exact)[1],
        }
    return results


def summary_lines():
    """The derivation as aligned lines of name and value."""
    results = derive()

    def row(name, value):
        return f"{name:<40}{value}"

    lines = [
        row("equation 1 waveform", results["waveform"]),
        row("pair sign mean", results["mean"]),
        row("pair sign c(2n-1)", results["odd"]),
        row("pair sign c(2n)", results["even"]),
        row("c(2n-1) at d = 1/4", "equals equation 1" if results["equation_1"] else "differs from equation 1"),
    ]
    for name, matches in results["matches"].items():
        lines.append(row(f"candidate {name}", "matches equation 1" if matches else "no match"))

    # Coefficients of the 25% clock
    for harmonic, value in enumerate(results["harmonics"], start=1):
        lines.append(row(f"25% clock c{harmonic}", f"{str(value):<20}{float(value): .6f}"))

    lines.append(row("sum 1/(2n-1)^2, n = 1..oo", results["sum"]))
    for duty_exact, entry in results["gains"].items():
        label = f"{int(100 * duty_exact)}% clock"
        lines += [
            row(f"{label} per path", f"{entry['per_path']} over {entry['paths']} path(s)"),
            row(f"{label} cross terms", ", ".join(str(value) for value in entry["cross"]) or "none"),
            row(f"{label} forward", entry["forward"]),
            row(f"{label} reverse", entry["reverse"]),
        ]
    return lines
