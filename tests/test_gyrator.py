# ----------------------------------------------------------------
# test_gyrator.py: tests of the ideal gyrator derivation
# ----------------------------------------------------------------
import math

import numpy
import pytest
import sympy

from megquad import cli, gyrator, kits

QUARTER = sympy.Rational(1, 4)
HALF    = sympy.Rational(1, 2)
LINE    = sympy.exp(-sympy.I * gyrator.omega * gyrator.T_m / 4)

# FFT of the sampled waveforms
SAMPLES      = 4096
ODD_CHECKED  = (1, 3, 5, 7, 9, 11, 13)
EVEN_CHECKED = (0, 2, 4, 6, 8, 10, 12, 14)
TOLERANCE    = 1e-3

# I and Q swapped, as the iq_swap fault does at one quad
IQ_SWAP = {"ip": "qp", "qp": "ip", "in": "qn", "qn": "in"}


def sampled_fft(wave):
    """Coefficients c_k of a wave sampled at the middle of each of
    SAMPLES equal steps of one period."""
    harmonics = numpy.arange(SAMPLES)
    return numpy.fft.fft(wave) / SAMPLES * numpy.exp(-1j * math.pi * harmonics / SAMPLES)


def sample_times():
    return (numpy.arange(SAMPLES) + 0.5) / SAMPLES


def high(start, width, time):
    return ((time - start) % 1.0) < width


def swapped(side):
    phase_map = {name: dict(pairs) for name, pairs in kits.PHASE_MAP.items()}
    phase_map[side] = {kind: tuple(IQ_SWAP[phase] for phase in phases)
                       for kind, phases in kits.PHASE_MAP[side].items()}
    return phase_map


def exact(expression):
    return complex(sympy.N(expression))


# ----------------------------------------------------------------
# Sum over the odd harmonics
# ----------------------------------------------------------------

def test_odd_square_sum_is_pi_squared_over_eight():
    total, equals = gyrator.odd_square_sum()
    assert equals
    assert sympy.simplify(total - sympy.pi ** 2 / 8) == 0

    terms = numpy.arange(1, 10 ** 5 + 1, dtype=float)
    partial = numpy.sum(1 / (2 * terms - 1) ** 2)
    assert abs(partial - float(total)) < 1e-5


# ----------------------------------------------------------------
# Clock coefficients
# ----------------------------------------------------------------

def test_equation_1_is_the_centred_pair_sign():
    odd, even = gyrator.clock_odd_even()
    assert sympy.simplify(odd.subs(gyrator.duty, QUARTER) - gyrator.EQUATION_1) == 0
    assert even == 0
    assert gyrator.clock_series()[0] == 0

    matches = {name: gyrator.matches_equation_1(name) for name in gyrator.CANDIDATES}
    assert matches == {name: name == gyrator.EQUATION_1_WAVEFORM for name in gyrator.CANDIDATES}


def test_pair_sign_against_fft():
    # ip high in the middle of the period at t = 0, in half a period later
    time = sample_times()
    wave = high(-0.125, 0.25, time).astype(float) - high(0.375, 0.25, time)
    measured = sampled_fft(wave)
    series = gyrator.clock_series()[1].subs(gyrator.duty, QUARTER)

    for harmonic in ODD_CHECKED:
        assert abs(measured[harmonic] - exact(series.subs(gyrator.k, harmonic))) < TOLERANCE
        reference = exact(gyrator.EQUATION_1.subs(gyrator.n, (harmonic + 1) // 2))
        assert abs(measured[harmonic] - reference) < TOLERANCE
    for harmonic in EVEN_CHECKED:
        assert abs(measured[harmonic]) < TOLERANCE


@pytest.mark.parametrize("width, start", [(0.25, 0.0), (0.25, 0.5), (0.5, 0.25), (0.25, -0.125)])
def test_phase_coefficients_against_fft(width, start):
    measured = sampled_fft(high(start, width, sample_times()).astype(float))
    coefficients = gyrator.phase_coefficients(width, start, max(EVEN_CHECKED))

    assert numpy.all(numpy.abs(measured[:len(coefficients)] - coefficients) < TOLERANCE)
    if width == 0.25:
        # A lone 25% phase keeps every even harmonic but the fourth ones
        assert abs(coefficients[0] - 0.25) < 1e-12
        assert abs(coefficients[2]) > 0.1
        assert numpy.all(numpy.abs(coefficients[4::4]) < 1e-12)


def test_four_phases_sum_to_one():
    total = sum(gyrator.phase_coefficients(0.25, slot / 4, 20) for slot in range(4))
    assert total[0] == pytest.approx(1.0, abs=1e-12)
    assert numpy.all(numpy.abs(total[1:]) < 1e-12)


def test_delay_rotates_the_coefficients():
    harmonics = numpy.arange(21)
    early = gyrator.phase_coefficients(0.25, 0.0, 20)
    late = gyrator.phase_coefficients(0.25, 0.25, 20)
    assert numpy.allclose(late, early * numpy.exp(-0.5j * math.pi * harmonics), atol=1e-12)


# ----------------------------------------------------------------
# Gains
# ----------------------------------------------------------------

def test_gains_of_the_25_percent_clock():
    forward, reverse = gyrator.gains(0.25)
    assert sympy.simplify(forward - LINE) == 0
    assert sympy.simplify(reverse + LINE) == 0
    assert gyrator.correlation(QUARTER, 0) == HALF
    assert gyrator.correlation(QUARTER, QUARTER) == 0

    values = {gyrator.omega: 2 * math.pi * 1.5e9, gyrator.T_m: 2e-9}
    assert exact(forward.subs(values)) == pytest.approx(-exact(reverse.subs(values)), abs=1e-12)

    forward, reverse = gyrator.series_gains(0.25, 2000)
    assert forward > 0.999
    assert reverse < -0.999
    assert forward == pytest.approx(-reverse, abs=1e-9)


def test_50_percent_clock_gives_the_same_gains():
    assert gyrator.gains(0.5) == gyrator.gains(0.25)
    assert gyrator.correlation(HALF, 0) == 1

    forward, reverse = gyrator.series_gains(0.5, 2000)
    assert forward > 0.999
    assert reverse < -0.999


# ----------------------------------------------------------------
# Quad signs from the phase map
# ----------------------------------------------------------------

def test_phase_map_forward_and_reverse():
    forward, reverse = gyrator.slot_products()
    assert numpy.all(forward.reshape(4, -1) == 1)
    assert numpy.all(reverse.reshape(4, -1) == -1)


def test_iq_swap_at_the_right_quad_turns_the_gyrator(monkeypatch):
    forward, reverse = gyrator.slot_products(swapped("right"))
    assert not numpy.all(forward == 1)
    assert numpy.all(forward == -1)
    assert numpy.all(reverse == 1)

    # The default map is read from kits at each call
    monkeypatch.setattr(kits, "PHASE_MAP", swapped("right"))
    assert not numpy.all(gyrator.slot_products()[0] == 1)


def test_iq_swap_at_the_left_quad_changes_nothing():
    forward, reverse = gyrator.slot_products(swapped("left"))
    assert numpy.all(forward == 1)
    assert numpy.all(reverse == -1)


# ----------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------

@pytest.mark.parametrize("width", [0, 1, -0.25, 1.25, float("nan"), "abc", None, True])
def test_bad_duty_fails(width):
    with pytest.raises(ValueError):
        gyrator.phase_coefficients(width, 0.0, 8)


def test_duty_just_inside_the_limits():
    assert gyrator.phase_coefficients(1e-9, 0.0, 1)[0] == pytest.approx(1e-9)
    assert gyrator.phase_coefficients(1 - 1e-9, 0.0, 1)[0] == pytest.approx(1 - 1e-9)


@pytest.mark.parametrize("count", [0, -1, 2.5, "8", True])
def test_bad_harmonic_count_fails(count):
    with pytest.raises(ValueError):
        gyrator.phase_coefficients(0.25, 0.0, count)


def test_one_harmonic_is_enough():
    assert len(gyrator.phase_coefficients(0.25, 0.0, 1)) == 2


@pytest.mark.parametrize("start", [float("nan"), float("inf"), "0", None])
def test_bad_delay_fails(start):
    with pytest.raises(ValueError):
        gyrator.phase_coefficients(0.25, start, 8)


@pytest.mark.parametrize("width", [0.3, 0, 1, "abc", [0.25]])
def test_gyrator_duty_outside_the_clocks_fails(width):
    with pytest.raises(ValueError):
        gyrator.gains(width)
    with pytest.raises(ValueError):
        gyrator.series_gains(width, 100)


BAD_MAPS = {
    "missing_side":    {"left": kits.PHASE_MAP["left"]},
    "missing_phase":   {"left": kits.PHASE_MAP["left"],
                        "right": {"straight": ("qp",), "crossed": ("qn", "ip")}},
    "repeated_phase":  {"left": kits.PHASE_MAP["left"],
                        "right": {"straight": ("qp", "qp"), "crossed": ("qn", "ip")}},
    "unknown_phase":   {"left": {"straight": ("ip", "qp"), "crossed": ("in", "xp")},
                        "right": kits.PHASE_MAP["right"]},
    "not_a_map":       "ip qp in qn",
}


@pytest.mark.parametrize("case", sorted(BAD_MAPS))
def test_garbled_phase_map_fails(case):
    with pytest.raises(ValueError):
        gyrator.slot_products(BAD_MAPS[case])


@pytest.mark.parametrize("samples", [0, -4, 1.5])
def test_bad_sample_count_fails(samples):
    with pytest.raises(ValueError):
        gyrator.slot_products(samples_per_slot=samples)


# ----------------------------------------------------------------
# Command line
# ----------------------------------------------------------------

def test_derive_prints_the_results(capsys):
    assert cli.main(["derive"]) == 0
    rows = {line[:40].strip(): line[40:].strip() for line in capsys.readouterr().out.splitlines()}
    assert rows["equation 1 waveform"] == gyrator.EQUATION_1_WAVEFORM
    assert rows["sum 1/(2n-1)^2, n = 1..oo"] == "pi**2/8"
    assert rows["25% clock c1"].split()[0] == "sqrt(2)/pi"
    assert rows["25% clock per path"].startswith("1/2 ")
    for label in ("25% clock", "50% clock"):
        assert rows[f"{label} forward"] == "exp(-I*T_m*omega/4)"
        assert rows[f"{label} reverse"] == "-exp(-I*T_m*omega/4)"
