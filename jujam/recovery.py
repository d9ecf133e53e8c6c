# Recovery after abnormal conditions

import math

import numpy as np

from jujam.spectrum import MeasurementError, check_scale, gain_db, mean, phasor, span_points


def cut(time, values, start, stop):
    """The points of [start, stop], with both ends interpolated."""
    time = check_scale(time)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"span {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside "
                               f"{time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns")
    span_time = span_points(time, start, stop)
    return span_time, np.interp(span_time, time, values)


def moving_mean(time, values, span):
    """Centred mean over span, at the points at least span/2 from either end, as (time, mean)."""
    time = check_scale(time)
    values = np.asarray(values, dtype=float)
    if not span > 0 or time[-1] - time[0] < 2 * span:
        raise MeasurementError(f"cannot average over {span:.3g} s in a record of {time[-1] - time[0]:.3g} s")

    # running integral, read half a span either side
    running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    centre = time[(time >= time[0] + span / 2) & (time <= time[-1] - span / 2)]
    ahead = np.interp(centre + span / 2, time, running)
    behind = np.interp(centre - span / 2, time, running)
    return centre, (ahead - behind) / span


def settle_time(time, values, start, stop, target, tolerance, low=-math.inf, high=math.inf):
    """Time from start until the values stay within tolerance of target, and within low to high, up to stop.

    The instant is interpolated between the last point outside and the
    next. Values that never leave the band settle at once, in 0 s.
    """
    time = check_scale(time)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"span {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record")
    inside = (time >= start) & (time <= stop)
    span_time = time[inside]
    span_values = values[inside]
    if len(span_time) < 2:
        raise MeasurementError(f"fewer than two points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")

    # excess over the band, positive outside it
    excess = np.maximum.reduce([np.abs(span_values - target) - tolerance, low - span_values, span_values - high])
    if excess[-1] > 0:
        raise MeasurementError(f"{span_values[-1]:.4f} V at {span_time[-1] * 1e9:.1f} ns is still outside "
                               f"{target:.4f} V +- {tolerance * 1e3:.1f} mV (and {low:.2f} to {high:.2f} V)")
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0

    # re-entry between the last point outside and the next
    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return span_time[last] + fraction * (span_time[last + 1] - span_time[last]) - start


def gated_spans(time, gate, threshold=0.5):
    """(fall, rise) instants of each span where the gate lies below threshold."""
    time = check_scale(time)
    gate = np.asarray(gate, dtype=float)
    above = gate >= threshold
    if not above[0] or not above[-1]:
        raise MeasurementError("the gate must start and end above its threshold")

    # interpolated crossings
    edges = np.nonzero(above[1:] != above[:-1])[0]
    instants = [time[i] + (threshold - gate[i]) / (gate[i + 1] - gate[i]) * (time[i + 1] - time[i]) for i in edges]
    return list(zip(instants[0::2], instants[1::2]))


def first_crossing(time, values, level):
    """Interpolated instant at which the values first reach level from below."""
    time = check_scale(time)
    values = np.asarray(values, dtype=float)
    if values[0] >= level:
        raise MeasurementError(f"the record starts at {values[0]:.4g}, already at {level:.4g}")
    reached = np.nonzero(values >= level)[0]
    if len(reached) == 0:
        raise MeasurementError(f"the record never reaches {level:.4g}")
    i = reached[0] - 1
    return time[i] + (level - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i])


def farthest(values, centre):
    """The value farthest from centre; the first of equals."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values")
    return max(values, key=lambda value: abs(value - centre))


def largest_change(changes):
    """The change of largest magnitude, with its sign."""
    return farthest(changes, 0.0)


def compression_point(levels, gains, reference, drop=1.0):
    """Input level at which the gain first falls drop dB below reference, interpolated linearly.

    levels rise; the gain at each is in dB. A gain that never falls so far
    has no compression point in the sweep.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise MeasurementError("levels and gains must be two or more matching points")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise")
    loss = reference - gains
    if loss[0] >= drop:
        raise MeasurementError(f"the gain is already {loss[0]:.2f} dB down at {levels[0]:.1f} dBm")
    below = np.nonzero(loss >= drop)[0]
    if len(below) == 0:
        raise MeasurementError(f"the gain falls only {max(loss):.2f} dB up to {levels[-1]:.1f} dBm, "
                               f"less than {drop:.1f} dB")
    i = below[0] - 1
    return levels[i] + (drop - loss[i]) / (loss[i + 1] - loss[i]) * (levels[i + 1] - levels[i])


def window_gain(time, output, source, start, stop, output_frequency, source_frequency):
    """Gain in dB over [start, stop], read as in the conversion bench."""
    span, output_span = cut(time, output, start, stop)
    _, source_span = cut(time, source, start, stop)
    return gain_db(span, output_span, output_frequency, source_span, source_frequency)


def window_drift(time, values, start, stop, period):
    """Mean over the last period of [start, stop] less the mean over its first."""
    # Allow a part in 10^9 short, so that a window of two whole periods passes its rounding.
    if stop - start < 2 * period * (1 - 1e-9):
        raise MeasurementError(f"window of {(stop - start) * 1e9:.1f} ns is shorter than two periods")
    return mean(time, values, stop - period, stop) - mean(time, values, start, start + period)


def window_amplitude(time, values, start, stop, frequency):
    """Peak amplitude of one frequency over [start, stop]."""
    return abs(phasor(*cut(time, values, start, stop), frequency))
