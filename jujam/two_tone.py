# Two-tone intermodulation

import math

from jujam.spectrum import MeasurementError, phasor

SOURCE_RESISTANCE = 200.0
PRODUCT_AGREEMENT_DB = 1.0


def available_dbm(emf_peak):
    """Available power of a differential EMF of this peak from the source resistance."""
    if not emf_peak > 0:
        raise MeasurementError(f"EMF of {emf_peak:.3g} V has no power")
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * SOURCE_RESISTANCE) / 1e-3)


def tones(time, source, output, rf, intermediate):
    """Peak amplitudes of the two source tones, the two IF tones and the two IM3 products.

    rf and intermediate are (lower, upper) pairs; the products lie at 2 lower - upper
    and 2 upper - lower of the IF.
    """
    lower, upper = intermediate
    products = (2 * lower - upper, 2 * upper - lower)
    if products[0] <= 0:
        raise MeasurementError("the lower IM3 product falls at or below DC")
    return {
        "source": tuple(abs(phasor(time, source, frequency)) for frequency in rf),
        "fundamental": tuple(abs(phasor(time, output, frequency)) for frequency in intermediate),
        "im3": tuple(abs(phasor(time, output, frequency)) for frequency in products),
    }


def im3_dbc(amplitudes):
    """(lower, upper) IM3 product in dB relative to the mean of the two IF tones."""
    fundamental = 0.5 * sum(amplitudes["fundamental"])
    if not fundamental > 0 or not min(amplitudes["im3"]) > 0:
        raise MeasurementError("a zero output tone, so no IM3 ratio")
    return tuple(20.0 * math.log10(product / fundamental) for product in amplitudes["im3"])


def check_products(amplitudes, limit=PRODUCT_AGREEMENT_DB):
    """(lower, upper) IM3 products in dBc, failing where they differ by more than limit dB.

    A weak cubic gives two equal products; products far apart mean a
    tolerance or step too coarse to resolve them.
    """
    lower, upper = im3_dbc(amplitudes)
    if not abs(lower - upper) <= limit:
        raise MeasurementError(f"IM3 products at {lower:.2f} and {upper:.2f} dBc differ by "
                               f"{abs(lower - upper):.2f} dB, more than {limit:g} dB")
    return lower, upper


def iip3_dbm(amplitudes):
    """Input IP3 as available source power, from the worse of the two IM3 products."""
    source = 0.5 * sum(amplitudes["source"])
    fundamental = 0.5 * sum(amplitudes["fundamental"])
    worst = max(amplitudes["im3"])
    if not fundamental > 0 or not worst > 0:
        raise MeasurementError("a zero output tone, so no intercept")
    return available_dbm(source) + 10.0 * math.log10(fundamental / worst)


def im3_slope(low, high):
    """Rise of the worse IM3 product in dB per dB of input, between two levels."""
    source_step = 20.0 * math.log10(sum(high["source"]) / sum(low["source"]))
    if not abs(source_step) > 0.5:
        raise MeasurementError("the two levels differ by less than 0.5 dB")
    return 20.0 * math.log10(max(high["im3"]) / max(low["im3"])) / source_step
