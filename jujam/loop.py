# Loop gain and phase margin from double injection

import numpy as np


class LoopError(ValueError):
    pass


class NoCrossing(LoopError):
    """The loop gain is well formed but never crosses one, so it has no margin."""


def middlebrook(tv, ti):
    """Loop gain T from the voltage and current injection ratios.

    At a break between a driver side x and a load side y, a series voltage
    source gives Tv = -vx/vy. A current source into the junction gives
    Ti = -ix/iy, where ix is the driver's current into the junction and iy
    the current from the junction into the load. Then
    T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook, "Measurement of loop gain in
    feedback systems", 1975). A negative-feedback loop has T positive at low
    frequency.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopError(f"voltage and current injections have {tv.size} and {ti.size} points")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise LoopError("an injection ratio is not finite")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopError("Tv + Ti + 2 is zero, so the injections do not fit one loop")
    return (tv * ti - 1) / denominator


def loop_phase_deg(t):
    """Unwrapped phase of T in degrees, starting in [-270, 90).

    A negative-feedback loop starts near 0 degrees. A loop with negative
    gain at low frequency (positive feedback) starts at -180 degrees, so its
    margin reads negative instead of wrapping round to a healthy value.
    """
    phase = np.unwrap(np.angle(t))
    if phase[0] >= np.pi / 2:
        phase = phase - 2 * np.pi
    return np.degrees(phase)


def unity_crossings(frequency, t):
    """(frequency, phase in degrees) of each point where |T| crosses one.

    Each crossing is interpolated between the two samples around it, in dB
    against log frequency, and the phase is interpolated at the same share.
    """
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != t.shape or frequency.size < 2:
        raise LoopError(f"{frequency.size} frequencies for {t.size} loop gains")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies are not positive and rising")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise LoopError("loop gain is zero or not finite at some frequency")
    magnitude_db = 20 * np.log10(np.abs(t))
    phase = loop_phase_deg(t)
    log_frequency = np.log10(frequency)
    crossings = []
    for k in range(len(t) - 1):
        before, after = magnitude_db[k], magnitude_db[k + 1]
        if (before > 0) != (after > 0):
            share = before / (before - after)
            crossing = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
            crossings.append((crossing, phase[k] + share * (phase[k + 1] - phase[k])))
    return crossings


def phase_margin(frequency, t):
    """(unity-gain frequency in Hz, phase margin in degrees) of T.

    The unity-gain frequency is the first crossing of one. The margin is the
    least of 180 + phase over all crossings, so a peak that crosses one again
    is not missed. |T| must exceed one at the lowest frequency and cross one
    within the range.
    """
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    crossings = unity_crossings(frequency, t)
    if abs(t[0]) <= 1:
        raise NoCrossing(f"|T| is {abs(t[0]):.3g} at the lowest frequency, not above one")
    if not crossings:
        raise NoCrossing(f"|T| never falls to one up to {frequency[-1]:.3g} Hz")
    return crossings[0][0], min(180 + phase for _, phase in crossings)


def phase_crossings(frequency, t):
    """(frequency, |T| in dB) of each point where T is real and negative.

    These are the crossings of the unwrapped phase through -180, -540 and
    so on, interpolated like unity_crossings. A loop whose phase starts at
    or below -180 degrees (positive feedback at DC) counts its lowest
    frequency as a crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    unity_crossings(frequency, t)
    magnitude_db = 20 * np.log10(np.abs(t))
    phase = loop_phase_deg(t)
    log_frequency = np.log10(frequency)
    crossings = []
    if phase[0] <= -180:
        crossings.append((frequency[0], magnitude_db[0]))
    # count turns past -180 degrees
    turns = np.floor((phase + 180) / 360)
    for k in range(len(t) - 1):
        if turns[k] != turns[k + 1]:
            level = 360 * max(turns[k], turns[k + 1]) - 180
            share = (phase[k] - level) / (phase[k] - phase[k + 1])
            crossing = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
            crossings.append((crossing, magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k])))
    return crossings


def gain_margin(frequency, t):
    """(frequency in Hz or None, gain margin in dB) of T.

    The margin is how far |T| lies below one where the phase crosses -180
    degrees, the least over all such crossings. A loop whose phase never
    reaches -180 degrees in the range has no finite margin there: it gets
    the frequency None and the margin at the highest frequency, -20 log |T|,
    which is a lower bound as long as |T| keeps falling. Like phase_margin,
    it needs |T| above one at the lowest frequency and a crossing of one.
    """
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    phase_margin(frequency, t)
    crossings = phase_crossings(frequency, t)
    if not crossings:
        return None, -20 * np.log10(abs(t[-1]))
    crossing, magnitude = max(crossings, key=lambda pair: pair[1])
    return crossing, -magnitude
