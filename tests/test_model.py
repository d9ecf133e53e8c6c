# Mixer model tests

import math

import numpy as np
import pytest

from jujam.model import (ModelError, alpha, conversion_gain, cubic_coefficient, cycle_coefficients, cycle_cubic,
                         drain_coefficients, drain_cubic, fundamental, gain_db, iip3_dbm, intercept_dbm,
                         load_coefficients, load_cubic, noise_figure_db, output_coefficient, pin_iip3_dbm,
                         sinc_factor, taylor)

F_LO = 900e6
BIAS = 0.7

# Hand-worked cubic: g1 = 1e-3, g3 = -1e-3, so a3 = -0.25e-3 and A^2 = 16/3 V^2
CUBIC_SECTION = (1e-3, 0.0, -1e-3, 0.0)


def known_cubic(vgs):
    """Drain current of a device with known Taylor coefficients about 0.7 V."""
    v = vgs - BIAS
    return 1e-4 + 2e-3 * v + 5e-3 * v ** 2 - 4e-3 * v ** 3


# Gain

def test_sinc_factor():
    print("checking the sinc factor at f tau = 0.5 and at tau = 0")
    assert sinc_factor(F_LO, 0.5 / F_LO) == pytest.approx(4 / math.pi ** 2, rel=1e-12)
    assert sinc_factor(F_LO, 0.0) == 2 / math.pi


def test_alpha():
    print("checking alpha at 900 MHz and 50 ps")
    assert alpha(F_LO, 50e-12) == pytest.approx(0.94, rel=1e-12)
    assert alpha(F_LO, 0.0) == 1.0


def test_conversion_gain():
    print("checking the gain of 10 mS into 2 kohm with and without a divider")
    assert conversion_gain(10e-3, 2e3, F_LO, 0.0) == pytest.approx(6.3662, abs=1e-4)
    assert conversion_gain(10e-3, 2e3, F_LO, 0.0, divider=0.5) == pytest.approx(3.1831, abs=1e-4)
    assert gain_db(10e-3, 2e3, F_LO, 0.0) == pytest.approx(20 * math.log10(20 / math.pi))


# Taylor coefficients

def test_taylor_on_a_known_cubic():
    print("fitting a known cubic about 0.7 V")
    vgs = np.linspace(0.4, 1.0, 601)
    g1, g2, g3 = taylor(vgs, known_cubic(vgs), BIAS)
    assert g1 == pytest.approx(2e-3, rel=1e-6)
    assert g2 == pytest.approx(5e-3, rel=1e-6)
    assert g3 == pytest.approx(-4e-3, rel=1e-6)


def test_taylor_rejects():
    print("rejecting a sparse sweep, a non-increasing one, a NaN and unequal arrays")

    # Leave 13 points in the window on a 10 mV step
    sparse = np.linspace(0.4, 1.0, 61)
    with pytest.raises(ModelError):
        taylor(sparse, known_cubic(sparse), BIAS)

    # Repeat one Vgs point
    vgs = np.linspace(0.6, 0.8, 201)
    repeated = vgs.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ModelError):
        taylor(repeated, known_cubic(repeated), BIAS)
    with pytest.raises(ModelError):
        taylor(vgs[::-1], known_cubic(vgs[::-1]), BIAS)

    # Garble the current
    current = known_cubic(vgs)
    current[100] = np.nan
    with pytest.raises(ModelError):
        taylor(vgs, current, BIAS)
    with pytest.raises(ModelError):
        taylor(vgs, known_cubic(vgs)[:-1], BIAS)


# Intercept

def test_cubic_coefficient():
    print("checking the g2^2 R term's sign and value")
    a3 = cubic_coefficient(2e-3, 4e-3, 0.0, 100.0)
    assert a3 < 0
    assert a3 == pytest.approx(-16e-6 * 100 / 1.4, rel=1e-9)
    assert a3 == pytest.approx(-1.142857e-3, rel=1e-6)
    assert cubic_coefficient(2e-3, 4e-3, -1e-3, 0.0) == pytest.approx(-0.25e-3, rel=1e-12)


def test_iip3_in_both_conventions():
    print("checking a hand-worked intercept as source power and as gate power")
    available = iip3_dbm([CUBIC_SECTION], 1.0)
    at_gates = pin_iip3_dbm([CUBIC_SECTION])

    # Compare with (16/3)/1600 W and (16/3)/400 W
    assert available == pytest.approx(5.229, abs=0.01)
    assert at_gates == pytest.approx(11.249, abs=0.01)
    assert at_gates - available == pytest.approx(6.02, abs=0.01)


def test_iip3_sums_sections():
    print("summing equal and scaled sections, in both orders")
    base = (2e-3, 4e-3, -3e-3, 100.0)
    doubled = (4e-3, 8e-3, -6e-3, 50.0)
    single = iip3_dbm([base], 1.0)

    # Scale g1 and a3 alike
    assert iip3_dbm([base, base], 1.0) == pytest.approx(single, abs=1e-9)
    assert iip3_dbm([base, doubled], 1.0) == pytest.approx(single, abs=1e-9)
    assert iip3_dbm([doubled, base], 1.0) == pytest.approx(single, abs=1e-9)

    # Swap unequal sections
    other = (3e-3, 1e-3, -5e-3, 30.0)
    assert iip3_dbm([base, other], 1.0) == pytest.approx(iip3_dbm([other, base], 1.0), abs=1e-9)
    assert iip3_dbm([base, other], 1.0) != pytest.approx(single, abs=0.01)

    # Halve the divider
    assert iip3_dbm([base], 0.5) - single == pytest.approx(6.02, abs=0.01)


def test_iip3_rejects():
    print("rejecting a zero a3, a NaN, an empty list and a zero or negative divider")
    with pytest.raises(ModelError):
        iip3_dbm([(1e-3, 0.0, 0.0, 100.0)], 1.0)
    with pytest.raises(ModelError):
        pin_iip3_dbm([(1e-3, 2e-3, 0.0, 0.0)])
    with pytest.raises(ModelError):
        iip3_dbm([(1e-3, np.nan, -1e-3, 0.0)], 1.0)
    with pytest.raises(ModelError):
        iip3_dbm([], 1.0)
    with pytest.raises(ModelError):
        iip3_dbm([CUBIC_SECTION], 0.0)
    with pytest.raises(ModelError):
        iip3_dbm([CUBIC_SECTION], -0.5)
    with pytest.raises(ModelError):
        iip3_dbm([CUBIC_SECTION], np.nan)


# Drain terms

def swung_grid(points=(25, 17)):
    """Vgs and Vds offsets over the drain fit's windows, as one sweep."""
    x, y = np.meshgrid(np.linspace(-0.06, 0.06, points[0]), np.linspace(-0.16, 0.16, points[1]), indexing="ij")
    return x.ravel(), y.ravel()


def test_drain_coefficients_on_a_known_surface():
    print("fitting k21 = 0.4 mA/V3 and k12 = -0.2 mA/V3 beside every other term up to fourth order")
    x, y = swung_grid()
    current = (1e-4 + 2e-3 * x + 5e-3 * x ** 2 - 4e-3 * x ** 3 + 3e-3 * x ** 4 + 2e-5 * y - 1e-5 * y ** 2
               + 1e-4 * x * y + 4e-4 * x ** 2 * y - 2e-4 * x * y ** 2 + 7e-4 * x ** 3 * y + 5e-5 * y ** 3)
    k21, k12 = drain_coefficients(0.5 + x, 0.6 + y, current, (0.5, 0.6))
    assert k21 == pytest.approx(4e-4, rel=1e-6)
    assert k12 == pytest.approx(-2e-4, rel=1e-6)

    # Swap the two terms
    k21, k12 = drain_coefficients(0.5 + x, 0.6 + y, 4e-4 * x * y ** 2 - 2e-4 * x ** 2 * y, (0.5, 0.6))
    assert k21 == pytest.approx(-2e-4, rel=1e-6)
    assert k12 == pytest.approx(4e-4, rel=1e-6)


def test_drain_coefficients_reject():
    print("rejecting a sparse sweep, one that holds Vds still, a NaN and unequal arrays")
    x, y = swung_grid((5, 5))
    with pytest.raises(ModelError):
        drain_coefficients(x, y, x * y, (0.0, 0.0))
    x, y = swung_grid()
    with pytest.raises(ModelError):
        drain_coefficients(x, 0 * y, x, (0.0, 0.0))
    current = x * y
    current[7] = np.nan
    with pytest.raises(ModelError):
        drain_coefficients(x, y, current, (0.0, 0.0))
    with pytest.raises(ModelError):
        drain_coefficients(x, y[:-1], x[:-1], (0.0, 0.0))
    with pytest.raises(ModelError):
        drain_coefficients(x, y, x, (np.nan, 0.0))


def test_drain_cubic_known_values():
    print("checking each drain term alone: k12 G^2/6 and -(pi/12) k21 G")
    assert drain_cubic(0.0, 6e-4, 2.0) == pytest.approx(4e-4, rel=1e-12)
    assert drain_cubic(12e-4 / math.pi, 0.0, 1.0) == pytest.approx(-1e-4, rel=1e-12)
    assert drain_cubic(12e-4 / math.pi, 0.0, 2.0) == pytest.approx(-2e-4, rel=1e-12)
    assert drain_cubic(1e-3, 1e-3, 0.0) == 0.0


def test_iip3_with_drain_terms():
    print("adding drain terms to the hand-worked cubic: none, one that doubles a3, one that cancels half")
    plain = iip3_dbm([CUBIC_SECTION], 1.0)
    assert iip3_dbm([CUBIC_SECTION], 1.0, (0.0, 0.0, 3.0)) == pytest.approx(plain, abs=1e-12)

    # Double a3 = -0.25e-3 through k12 G^2/6 at G = 3
    doubling = (0.0, -0.25e-3 * 6 / 9, 3.0)
    assert iip3_dbm([CUBIC_SECTION], 1.0, doubling) == pytest.approx(plain - 3.01, abs=0.01)

    # Halve it through the k21 term
    halving = (-0.125e-3 * 12 / math.pi / 3.0, 0.0, 3.0)
    assert iip3_dbm([CUBIC_SECTION], 1.0, halving) == pytest.approx(plain + 3.01, abs=0.01)
    with pytest.raises(ModelError):
        iip3_dbm([CUBIC_SECTION], 1.0, (0.0, np.nan, 3.0))
    with pytest.raises(ModelError):
        iip3_dbm([CUBIC_SECTION], 1.0, (0.0, 3.0))


# Noise figure

def test_noise_figure_known_case():
    print("checking the noise figure of 20 mS into 2 kohm from 200 ohm")

    # With tau = 0, c^2 = 4/pi^2 and alpha = 1, so F = (pi^2/4)(1 + (2 gamma gm + 1/R_L)/(gm^2 R_s));
    # gm = 20 mS and gamma = 1 give (0.04 + 0.0005)/0.08 = 0.50625 and F = 3.71652, 5.7014 dB
    nf = noise_figure_db(20e-3, 2e3, F_LO, 0.0, 1.0)
    assert nf == pytest.approx(5.7014, abs=1e-3)

    # Double gamma: the gm term goes to 0.08/0.08, so NF rises by 10 log10(2.00625/1.50625) = 1.2449 dB
    assert noise_figure_db(20e-3, 2e3, F_LO, 0.0, 2.0) - nf == pytest.approx(1.2449, abs=1e-3)

    # Add r_g gm = 1 in place of the second unit of gamma
    with_gate = noise_figure_db(20e-3, 2e3, F_LO, 0.0, 1.0, gate_resistance=50.0)
    assert with_gate - nf == pytest.approx(1.2449, abs=1e-3)


def test_noise_figure_divider_and_switching():
    print("checking the divider's gm and the switching time's effect on NF")
    nf = noise_figure_db(20e-3, 2e3, F_LO, 0.0, 1.0)
    assert noise_figure_db(40e-3, 2e3, F_LO, 0.0, 1.0, divider=0.5) == pytest.approx(nf, abs=1e-9)

    # Work eq. 13 at 50 ps, where alpha = 0.94
    c = 2 / math.pi * math.sin(math.pi * 0.045) / (math.pi * 0.045)
    factor = 0.94 / c ** 2 + (2 * 1.0 * 20e-3 * 0.94 + 1 / 2e3) / (c ** 2 * 20e-3 ** 2 * 200)
    assert noise_figure_db(20e-3, 2e3, F_LO, 50e-12, 1.0) == pytest.approx(10 * math.log10(factor),
                                                                           abs=1e-9)
    with pytest.raises(ModelError):
        noise_figure_db(20e-3, 2e3, F_LO, 0.0, 1.0, divider=0.0)


# Output cubic

def test_output_coefficient_on_a_known_curve():
    print("fitting k03 = 15 uA/V3 beside linear, square, fourth and fifth-order terms, and its sign")
    vds = 0.6 + np.arange(-0.16, 0.1601, 0.02)
    y = vds - 0.6
    current = 1e-4 + 1.4e-5 * y - 9e-6 * y ** 2 + 1.5e-5 * y ** 3 + 2e-5 * y ** 4 - 3e-5 * y ** 5
    assert output_coefficient(vds, current, 0.6) == pytest.approx(1.5e-5, rel=1e-6)
    assert output_coefficient(vds, -current, 0.6) == pytest.approx(-1.5e-5, rel=1e-6)

    # Move the bias: the same curve about 0.62 V has k03 unchanged but k02 moved
    shifted = 1e-4 + 1.5e-5 * (vds - 0.62) ** 3 + 1e-5 * (vds - 0.62) ** 2
    assert output_coefficient(vds, shifted, 0.62) == pytest.approx(1.5e-5, rel=1e-6)


def test_output_coefficient_rejects():
    print("rejecting a sparse sweep, a reversed one, a NaN and a NaN bias")
    sparse = 0.6 + np.arange(-0.16, 0.1601, 0.04)
    with pytest.raises(ModelError):
        output_coefficient(sparse, sparse ** 3, 0.6)
    vds = 0.6 + np.arange(-0.16, 0.1601, 0.02)
    with pytest.raises(ModelError):
        output_coefficient(vds[::-1], vds ** 3, 0.6)
    current = vds ** 3
    current[3] = np.nan
    with pytest.raises(ModelError):
        output_coefficient(vds, current, 0.6)
    with pytest.raises(ModelError):
        output_coefficient(vds, vds ** 3, np.nan)


# Coefficients through the LO cycle

CYCLE_POINTS = 256
PHASE = 2 * math.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
SQUARE = np.where(np.sin(PHASE) >= 0, 1.0, -1.0)


def test_cycle_coefficients_recover_known_terms():
    print("fitting c0, g1, g2 and a3 that vary through the cycle, at offsets of +-30 and +-60 mV")
    offsets = np.array([-0.06, -0.03, 0.03, 0.06])
    c0, g1, g2, a3 = 2e-4 + 1e-5 * np.cos(PHASE), 1e-3 * SQUARE, 3e-4 * np.sin(PHASE), -1e-3 * SQUARE * (1 + np.cos(PHASE))
    currents = np.array([c0 + g1 * v + g2 * v ** 2 + a3 * v ** 3 for v in offsets])
    found = cycle_coefficients(offsets, currents)
    for value, expected in zip(found, (c0, g1, g2, a3)):
        assert np.allclose(value, expected, rtol=0, atol=1e-9)

    # Swap the offsets' order with their rows
    assert np.allclose(cycle_coefficients(offsets[::-1], currents[::-1]), found, rtol=0, atol=1e-12)


def test_cycle_coefficients_reject():
    print("rejecting three offsets, offsets on one side, a NaN, unequal rows and a short period")
    currents = np.ones((4, CYCLE_POINTS))
    with pytest.raises(ModelError):
        cycle_coefficients([-0.06, 0.03, 0.06], currents[:3])
    with pytest.raises(ModelError):
        cycle_coefficients([0.01, 0.02, 0.03, 0.06], currents)
    with pytest.raises(ModelError):
        cycle_coefficients([-0.06, -0.06, 0.03, 0.06], currents)
    spoiled = currents.copy()
    spoiled[2, 7] = np.nan
    with pytest.raises(ModelError):
        cycle_coefficients([-0.06, -0.03, 0.03, 0.06], spoiled)
    with pytest.raises(ModelError):
        cycle_coefficients([-0.06, -0.03, 0.03, 0.06], currents[:3])
    with pytest.raises(ModelError):
        cycle_coefficients([-0.06, -0.03, 0.03, 0.06], currents[:, :32])


def test_fundamental_known_waves():
    print("checking cos, sin and a square wave at f_LO, and a second harmonic")
    assert fundamental(np.cos(PHASE)) == pytest.approx(0.5, abs=1e-12)
    assert fundamental(np.sin(PHASE)) == pytest.approx(-0.5j, abs=1e-12)
    assert abs(fundamental(np.cos(2 * PHASE))) < 1e-12
    assert abs(fundamental(SQUARE)) == pytest.approx(2 / math.pi, rel=1e-3)
    with pytest.raises(ModelError):
        fundamental(np.cos(PHASE[:32]))
    with pytest.raises(ModelError):
        fundamental(np.where(PHASE > 1, np.nan, 1.0))


def test_cycle_cubic_known_cases():
    print("converting a3(t) against g1(t): in step, twice as large, reversed, and a quarter period off")
    g1 = 1e-3 * SQUARE
    assert cycle_cubic(g1, -1e-3 * SQUARE, 2e-3) == pytest.approx(-2e-3, rel=1e-9)
    assert cycle_cubic(g1, -2e-3 * SQUARE, 2e-3) == pytest.approx(-4e-3, rel=1e-9)
    assert cycle_cubic(g1, 1e-3 * SQUARE, 2e-3) == pytest.approx(2e-3, rel=1e-9)

    # Move a3(t) a quarter period ahead of g1(t), then behind it
    assert cycle_cubic(np.sin(PHASE), np.sin(PHASE + math.pi / 2), 1.0) == pytest.approx(1j, abs=1e-12)
    assert cycle_cubic(np.sin(PHASE), np.sin(PHASE - math.pi / 2), 1.0) == pytest.approx(-1j, abs=1e-12)

    # Keep a3 only on the edges, where g1 changes sign
    edges = np.where(np.abs(np.cos(PHASE)) > 0.99, -1.0, 0.0)
    assert abs(cycle_cubic(np.sin(PHASE), edges, 1.0)) < 1e-12
    with pytest.raises(ModelError):
        cycle_cubic(np.zeros(CYCLE_POINTS), SQUARE, 1e-3)
    with pytest.raises(ModelError):
        cycle_cubic(g1, SQUARE, np.nan)


# IF load

def test_load_coefficients_known_load():
    print("fitting 13 kohm with b3 = 2 uA/V3 beside even and fifth-order terms")
    voltage = np.linspace(-0.3, 0.3, 121)
    current = voltage / 13e3 + 1e-7 * voltage ** 2 + 2e-6 * voltage ** 3 - 3e-6 * voltage ** 5
    b1, b3 = load_coefficients(voltage, current)
    assert b1 == pytest.approx(1 / 13e3, rel=1e-9)
    assert b3 == pytest.approx(2e-6, rel=1e-6)
    _, softening = load_coefficients(voltage, voltage / 13e3 - 2e-6 * voltage ** 3)
    assert softening == pytest.approx(-2e-6, rel=1e-6)


def test_load_coefficients_reject():
    print("rejecting a sparse sweep, a reversed one, a NaN and a negative conductance")
    sparse = np.linspace(-0.3, 0.3, 13)
    with pytest.raises(ModelError):
        load_coefficients(sparse, sparse / 13e3)
    voltage = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(ModelError):
        load_coefficients(voltage[::-1], voltage / 13e3)
    current = voltage / 13e3
    current[60] = np.nan
    with pytest.raises(ModelError):
        load_coefficients(voltage, current)
    with pytest.raises(ModelError):
        load_coefficients(voltage, -voltage / 13e3)


def test_load_cubic_known_value():
    print("checking -b3 Z g1 G^2 for 2 uA/V3, 10 kohm, 1 mS and G = 4, and its sign")
    assert load_cubic(2e-6, 1e4, 1e-3, 4.0) == pytest.approx(-3.2e-4, rel=1e-12)
    assert load_cubic(-2e-6, 1e4, 1e-3, 4.0) == pytest.approx(3.2e-4, rel=1e-12)
    assert load_cubic(2e-6, 1e4, 1e-3, 8.0) == pytest.approx(-12.8e-4, rel=1e-12)


def test_load_cubic_against_the_node():
    print("solving i = V/Z + b3 V^3 for V at a small and a larger input, against the cubic it predicts")
    z, b3, g1, gain = 1e4, 5e-6, 1e-3, 4.0

    # Drive the node with the output current that gives V = G v when b3 = 0
    def node_voltage(v):
        current = gain * v / z
        voltage = gain * v
        for _ in range(60):
            voltage = voltage - (voltage / z + b3 * voltage ** 3 - current) / (1 / z + 3 * b3 * voltage ** 2)
        return voltage

    # Refer the node's cubic to the gates through G / g1
    v = 0.02
    a3 = (node_voltage(v) - gain * v) / (gain / g1) / v ** 3
    assert a3 == pytest.approx(load_cubic(b3, z, g1, gain), rel=1e-3)


# Intercept from phasors

def test_intercept_dbm_against_iip3():
    print("checking the phasor intercept against iip3_dbm with and without drain terms")
    a3 = cubic_coefficient(*CUBIC_SECTION)
    assert intercept_dbm(1e-3, [a3], 1.0) == pytest.approx(iip3_dbm([CUBIC_SECTION], 1.0), abs=1e-12)
    drain = (0.0, -0.25e-3 * 6 / 9, 3.0)
    assert intercept_dbm(1e-3, [a3, drain_cubic(*drain)], 0.5) == pytest.approx(
        iip3_dbm([CUBIC_SECTION], 0.5, drain), abs=1e-12)


def test_intercept_dbm_adds_phasors():
    print("adding equal terms in step (-3.01 dB), in quadrature (-1.51 dB) and reversed (no intercept)")
    single = intercept_dbm(1e-3, [-0.25e-3], 1.0)
    assert intercept_dbm(1e-3, [-0.25e-3, -0.25e-3], 1.0) == pytest.approx(single - 3.010, abs=1e-3)
    assert intercept_dbm(1e-3, [-0.25e-3, 0.25e-3j], 1.0) == pytest.approx(single - 1.505, abs=1e-3)
    assert intercept_dbm(1e-3, [0.25e-3j, -0.25e-3], 1.0) == pytest.approx(single - 1.505, abs=1e-3)
    with pytest.raises(ModelError):
        intercept_dbm(1e-3, [-0.25e-3, 0.25e-3], 1.0)


def test_intercept_dbm_rejects():
    print("rejecting no terms, a NaN term, a zero g1 and a zero divider")
    with pytest.raises(ModelError):
        intercept_dbm(1e-3, [], 1.0)
    with pytest.raises(ModelError):
        intercept_dbm(1e-3, [complex(np.nan, 0)], 1.0)
    with pytest.raises(ModelError):
        intercept_dbm(0.0, [-1e-3], 1.0)
    with pytest.raises(ModelError):
        intercept_dbm(1e-3, [-1e-3], 0.0)
