# Gain, power and settling from transients

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def check_scale(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise MeasurementError("fewer than three time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards or is not finite")
    if time[-1] <= time[0]:
        raise MeasurementError("window has no length")
    return time


def integral(time, values):
    """Trapezoidal integral over the given points, which may be spaced unevenly."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))


def span_points(time, start, stop):
    """start, the time points strictly between start and stop, and stop."""
    if not start < stop:
        raise MeasurementError(f"span {start:.4g} to {stop:.4g} s has no length")
    inside = (time > start) & (time < stop)
    return np.concatenate(([start], time[inside], [stop]))


def mean(time, values, start=None, stop=None):
    """Time average over [start, stop], interpolating the two ends."""
    time = check_scale(time)
    values = np.asarray(values, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"span {start:.4g} to {stop:.4g} s lies outside the window")
    span_time = span_points(time, start, stop)
    span_values = np.interp(span_time, time, values)
    return integral(span_time, span_values) / (stop - start)


def phasor(time, values, frequency):
    """Complex peak amplitude of one frequency over the whole window.

    The mean is taken out first, so that a window a little off a whole
    number of periods does not leak DC into the result.
    """
    time = check_scale(time)
    values = np.asarray(values, dtype=float)
    span = time[-1] - time[0]
    centred = values - integral(time, values) / span
    rotation = np.exp(-2j * math.pi * frequency * (time - time[0]))
    return 2.0 * integral(time, centred * rotation) / span


def gain_db(time, output, output_frequency, source, source_frequency):
    """20 log10 of the output amplitude over the source amplitude."""
    output_amplitude = abs(phasor(time, output, output_frequency))
    source_amplitude = abs(phasor(time, source, source_frequency))
    if not source_amplitude > 0 or not output_amplitude > 0:
        raise MeasurementError("zero amplitude, so no gain")
    return 20.0 * math.log10(output_amplitude / source_amplitude)


def drift(time, values, period):
    """Mean over the last period less the mean over the first."""
    time = check_scale(time)
    if time[-1] - time[0] < 2 * period:
        raise MeasurementError("window shorter than two periods")
    first = mean(time, values, time[0], time[0] + period)
    last = mean(time, values, time[-1] - period, time[-1])
    return last - first


def supply_power(time, supply_current, vdd):
    """Mean power delivered by a supply whose current ngspice reports into its positive terminal."""
    power = -mean(time, supply_current) * vdd
    if not power > 0:
        raise MeasurementError(f"supply delivers {power:.3g} W, so its current has the wrong sign")
    return power
