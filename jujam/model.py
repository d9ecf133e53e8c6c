# Mixer model

import math

import numpy as np

# Equations from Klumperink et al., "A CMOS Switched Transconductor Mixer",
# IEEE JSSC 2004, Section IV

SOURCE_RESISTANCE = 200.0
MILLIWATT = 1e-3
TAYLOR_WINDOW = 0.06
TAYLOR_DEGREE = 5
TAYLOR_MINIMUM_POINTS = 15
DRAIN_WINDOW = 0.15
DRAIN_MINIMUM_POINTS = 60
OUTPUT_MINIMUM_POINTS = 11
CYCLE_MINIMUM_POINTS = 64
LOAD_WINDOW = 0.2
LOAD_MINIMUM_POINTS = 15


class ModelError(ValueError):
    """An input the model cannot use."""


# Conversion gain

def sinc_factor(f_lo, tau_sw):
    """c = (2/pi) sin(pi f_LO tau_sw)/(pi f_LO tau_sw), Section IV-A, eq. 10."""
    return 2.0 / math.pi * float(np.sinc(f_lo * tau_sw))


def alpha(f_lo, tau_sw):
    """Noise folding of the trapezoidal g_eff(t), Section IV-B, eq. 12."""
    return 1.0 - 4.0 / 3.0 * tau_sw * f_lo


def conversion_gain(gm0, load_ohm, f_lo, tau_sw, divider=1.0):
    """Voltage gain from the differential source EMF to the differential IF output, eq. 10."""
    return divider * sinc_factor(f_lo, tau_sw) * gm0 * load_ohm / 2.0


def gain_db(gm0, load_ohm, f_lo, tau_sw, divider=1.0):
    """Conversion gain in dB."""
    return 20.0 * math.log10(conversion_gain(gm0, load_ohm, f_lo, tau_sw, divider))


# Device nonlinearity

def _check_sweep(vgs, current):
    """Reject a sweep that is garbled or misaligned."""
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise ModelError("the swept voltage and current arrays differ in shape")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ModelError("the sweep holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise ModelError("the swept voltage is not strictly increasing")


def taylor(vgs, current, bias):
    """Taylor coefficients g1, g2, g3 of I_d(V_gs) about the bias."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    _check_sweep(vgs, current)
    if not math.isfinite(bias):
        raise ModelError("the bias is not finite")

    # Take the points near the bias
    offset = vgs - bias
    inside = np.abs(offset) <= TAYLOR_WINDOW
    if np.count_nonzero(inside) < TAYLOR_MINIMUM_POINTS:
        raise ModelError(f"only {np.count_nonzero(inside)} points within "
                         f"{TAYLOR_WINDOW * 1e3:.0f} mV of {bias:.3f} V")

    # Scale the offset to the window before fitting, as raw powers of 60 mV leave the
    # fit badly conditioned.
    scaled = offset[inside] / TAYLOR_WINDOW
    coefficients = np.polynomial.polynomial.polyfit(scaled, current[inside], TAYLOR_DEGREE)
    g1, g2, g3 = (coefficients[k] / TAYLOR_WINDOW ** k for k in (1, 2, 3))
    return float(g1), float(g2), float(g3)


def cubic_coefficient(g1, g2, g3, r_switch):
    """Cubic term a3 of a pair's differential current, Section IV-D, eq. 14."""
    return g3 / 4.0 - g2 ** 2 * r_switch / (1.0 + 2.0 * g1 * r_switch)


# Drain terms

def drain_coefficients(vgs, vds, current, bias):
    """k21 and k12, the coefficients of x^2 y and x y^2 in I_d(x, y), with x and y the offsets
    of Vgs and Vds from the bias (Vgs0, Vds0)."""
    vgs, vds, current = (np.asarray(values, dtype=float) for values in (vgs, vds, current))
    if vgs.ndim != 1 or vgs.shape != vds.shape or vgs.shape != current.shape:
        raise ModelError("the Vgs, Vds and current arrays differ in shape")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds)) and np.all(np.isfinite(current))
            and all(math.isfinite(value) for value in bias)):
        raise ModelError("the drain sweep or its bias holds a non-finite value")

    # Take the points near the bias
    x, y = vgs - bias[0], vds - bias[1]
    inside = (np.abs(x) <= TAYLOR_WINDOW * (1 + 1e-9)) & (np.abs(y) <= DRAIN_WINDOW * (1 + 1e-9))
    if np.count_nonzero(inside) < DRAIN_MINIMUM_POINTS:
        raise ModelError(f"only {np.count_nonzero(inside)} points within {TAYLOR_WINDOW * 1e3:.0f} mV of Vgs0 "
                         f"and {DRAIN_WINDOW * 1e3:.0f} mV of Vds0")

    # Fit every term up to fourth order, on offsets scaled to the windows
    powers = [(i, j) for i in range(5) for j in range(5) if i + j <= 4]
    scaled_x, scaled_y = x[inside] / TAYLOR_WINDOW, y[inside] / DRAIN_WINDOW
    terms = np.column_stack([scaled_x ** i * scaled_y ** j for i, j in powers])
    coefficients, _, rank, _ = np.linalg.lstsq(terms, current[inside], rcond=None)
    if rank < len(powers):
        raise ModelError("the drain sweep does not span both Vgs and Vds")
    by_power = dict(zip(powers, coefficients))
    k21 = by_power[(2, 1)] / (TAYLOR_WINDOW ** 2 * DRAIN_WINDOW)
    k12 = by_power[(1, 2)] / (TAYLOR_WINDOW * DRAIN_WINDOW ** 2)
    return float(k21), float(k12)


# The two-variable fit above leaves out terms such as x^2 y^3, which would fold into its y^3 term, so
# k03 comes from the drain sweep alone, at the bias gate voltage.
def output_coefficient(vds, current, bias):
    """k03, the coefficient of y^3 in I_d(y) at Vgs0: the unit's own cubic in its drain voltage."""
    vds = np.asarray(vds, dtype=float)
    current = np.asarray(current, dtype=float)
    _check_sweep(vds, current)
    if not math.isfinite(bias):
        raise ModelError("the bias is not finite")

    # Fit to fifth order near Vds0, on offsets scaled to the window
    offset = vds - bias
    inside = np.abs(offset) <= DRAIN_WINDOW * (1 + 1e-9)
    if np.count_nonzero(inside) < OUTPUT_MINIMUM_POINTS:
        raise ModelError(f"only {np.count_nonzero(inside)} points within {DRAIN_WINDOW * 1e3:.0f} mV of Vds0")
    coefficients = np.polynomial.polynomial.polyfit(offset[inside] / DRAIN_WINDOW, current[inside], 5)
    return float(coefficients[3] / DRAIN_WINDOW ** 3)


# Eq. 14 holds the drains still. With the IF output v_o = G v on them, each pair's differential
# current gains k12 v v_o^2/4, which the LO commutes like g1, and -k21 v^2 v_o/4, which it does
# not. Referred to the cubic term through the LO's fundamental (2/pi), they add to a3.
def drain_cubic(k21, k12, gate_gain):
    """What the IF swing on the drains adds to a3, at a gate-to-output conversion gain G."""
    return k12 / 6.0 * gate_gain ** 2 - math.pi / 12.0 * k21 * gate_gain


# Coefficients through the LO cycle

def cycle_coefficients(offsets, currents):
    """c0(t), g1(t), g2(t) and a3(t) of the differential output current against the differential
    gate offset, fitted to third order at each time point. currents has one row for each offset."""
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.ndim != 1 or currents.ndim != 2 or currents.shape[0] != offsets.size:
        raise ModelError("the currents need one row for each gate offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise ModelError("the cycle runs hold a non-finite value")
    if np.unique(offsets).size < 4 or np.max(offsets) <= 0 or np.min(offsets) >= 0:
        raise ModelError(f"gate offsets {offsets.tolist()} do not give four distinct points on both sides of zero")
    if currents.shape[1] < CYCLE_MINIMUM_POINTS:
        raise ModelError(f"only {currents.shape[1]} time points in the LO period")

    # Fit every time point at once, on offsets scaled to the largest
    scale = float(np.max(np.abs(offsets)))
    terms = np.column_stack([(offsets / scale) ** k for k in range(4)])
    coefficients = np.linalg.lstsq(terms, currents, rcond=None)[0]
    return coefficients / scale ** np.arange(4)[:, None]


def fundamental(samples):
    """Complex Fourier coefficient at f_LO of samples spread evenly over one LO period."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < CYCLE_MINIMUM_POINTS or not np.all(np.isfinite(samples)):
        raise ModelError(f"need at least {CYCLE_MINIMUM_POINTS} finite samples over the LO period")
    return complex(np.mean(samples * np.exp(-2j * math.pi * np.arange(samples.size) / samples.size)))


# The IF tone is g1(t) v converted through the LO's fundamental, and the IM3 tone (3/4) a3(t) v^3
# through the same. A static pair with eq. 14's g1 converts both by the same factor, so this is the
# a3 it would need to give the same IM3; its phase against g1 counts when other terms add to it.
def cycle_cubic(g1_cycle, a3_cycle, g1):
    """a3 of a static pair of the same g1 that converts as a3(t) does against g1(t), as a phasor."""
    conversion = fundamental(g1_cycle)
    if abs(conversion) == 0 or not math.isfinite(g1):
        raise ModelError("g1(t) has no component at f_LO")
    return g1 * fundamental(a3_cycle) / conversion


# IF load

def load_coefficients(voltage, current):
    """b1 and b3 of the load's differential current against its differential voltage, to fifth order."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    _check_sweep(voltage, current)

    # Take the points near zero, scaled to the window. The window spans the IF swing of two tones of
    # -34 dBm, because the low-noise branch's split switch is not smooth at zero and its cubic
    # depends on the window.
    inside = np.abs(voltage) <= LOAD_WINDOW * (1 + 1e-9)
    if np.count_nonzero(inside) < LOAD_MINIMUM_POINTS:
        raise ModelError(f"only {np.count_nonzero(inside)} points within {LOAD_WINDOW * 1e3:.0f} mV of zero")
    coefficients = np.polynomial.polynomial.polyfit(voltage[inside] / LOAD_WINDOW, current[inside], 5)
    b1, b3 = coefficients[1] / LOAD_WINDOW, coefficients[3] / LOAD_WINDOW ** 3
    if not b1 > 0:
        raise ModelError(f"the load's conductance of {b1:.3g} S is not positive")
    return float(b1), float(b3)


# An output current i into an output node that draws V/Z + b3 V^3 gives V = Z i - b3 Z^4 i^3. With
# V = G v at the gates' gain G = c g1 Z/2, the cubic is that of an a3 of -b3 Z g1 G^2 converted with g1.
def load_cubic(b3, load_ohm, g1, gate_gain):
    """What a cubic b3 V^3 in the output node's differential current adds to a3."""
    return -b3 * load_ohm * g1 * gate_gain ** 2


# Intercept

def _intercept_amplitude(sections, drain=None):
    """Differential gate amplitude at the third-order intercept of the summed sections.

    drain, when given, is (k21, k12, G) summed over the sections, with the gate-to-output gain G.
    """
    table = np.asarray(sections, dtype=float)
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != 4:
        raise ModelError("sections must be (g1, g2, g3, r_switch) tuples")
    if not np.all(np.isfinite(table)):
        raise ModelError("a section holds a non-finite value")

    # Sum the sections that are on
    g1, g2, g3, r_switch = table.T
    g1_sum = float(np.sum(g1))
    a3_sum = float(np.sum(cubic_coefficient(g1, g2, g3, r_switch)))
    if drain is not None:
        if len(drain) != 3 or not all(math.isfinite(value) for value in drain):
            raise ModelError("drain terms must be three finite numbers, k21, k12 and G")
        a3_sum += drain_cubic(*drain)
    if a3_sum == 0 or g1_sum == 0:
        raise ModelError(f"g1 = {g1_sum:.3g} and a3 = {a3_sum:.3g} give no intercept")
    return math.sqrt(4.0 / 3.0 * abs(g1_sum / a3_sum))


def iip3_dbm(sections, divider, drain=None):
    """Input IP3 as the available power of the 200 ohm source, with the drain terms if given."""
    if not (math.isfinite(divider) and divider > 0):
        raise ModelError(f"divider of {divider} is not a positive gain")
    emf = _intercept_amplitude(sections, drain) / divider
    return 10.0 * math.log10(emf ** 2 / (8.0 * SOURCE_RESISTANCE) / MILLIWATT)


def intercept_dbm(g1, cubic_terms, divider):
    """Input IP3 as source power from g1 and the a3 terms that add as phasors at the IF."""
    if not (math.isfinite(divider) and divider > 0):
        raise ModelError(f"divider of {divider} is not a positive gain")
    terms = [complex(term) for term in cubic_terms]
    if not terms or not all(math.isfinite(term.real) and math.isfinite(term.imag) for term in terms):
        raise ModelError("the cubic terms must be finite numbers")
    a3 = sum(terms)
    if a3 == 0 or not (math.isfinite(g1) and g1 != 0):
        raise ModelError(f"g1 = {g1:.3g} and |a3| = {abs(a3):.3g} give no intercept")
    emf = math.sqrt(4.0 / 3.0 * abs(g1) / abs(a3)) / divider
    return 10.0 * math.log10(emf ** 2 / (8.0 * SOURCE_RESISTANCE) / MILLIWATT)


def pin_iip3_dbm(sections):
    """Input IP3 as V_pin^2/(2 R_s) at the gates, 6.02 dB above iip3_dbm at divider 1."""
    amplitude = _intercept_amplitude(sections)
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * SOURCE_RESISTANCE) / MILLIWATT)


# Noise figure

# Leave out the IF load's current sources and the input network here; the noise
# bench counts them.
def noise_figure_db(gm0, load_ohm, f_lo, tau_sw, gamma, divider=1.0, source_ohm=200.0,
                    gate_resistance=0.0):
    """SSB noise figure in dB, Section IV-B, eq. 13, with gm taken from the source EMF."""
    gm = gm0 * divider
    if not (gm > 0 and load_ohm > 0 and source_ohm > 0):
        raise ModelError("gm, the load and the source resistance must be positive")

    # Sum the folding and gm terms
    c = sinc_factor(f_lo, tau_sw)
    folding = alpha(f_lo, tau_sw)
    device = 2.0 * (gamma + gate_resistance * gm) * gm * folding
    factor = folding / c ** 2 + (device + 1.0 / load_ohm) / (c ** 2 * gm ** 2 * source_ohm)
    return 10.0 * math.log10(factor)
