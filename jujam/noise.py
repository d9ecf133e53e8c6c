# Noise figure estimate from .noise

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
STANDARD_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 200.0
TOTAL = "onoise_spectrum"


class NoiseError(ValueError):
    pass


def noise_folding(tau_sw, lo_frequency):
    """alpha = 1 - (4/3) tau_sw f_LO, the power of the trapezoidal g_eff(t)."""
    alpha = 1.0 - 4.0 / 3.0 * tau_sw * lo_frequency
    if not 0.0 < alpha <= 1.0:
        raise NoiseError(f"tau_sw of {tau_sw * 1e12:.1f} ps gives alpha = {alpha:.3f}")
    return alpha


def conversion_factor(tau_sw, lo_frequency):
    """c = (2/pi) sin(pi f_LO tau_sw)/(pi f_LO tau_sw)."""
    x = math.pi * lo_frequency * tau_sw
    return 2.0 / math.pi * (1.0 if x == 0 else math.sin(x) / x)


# Source-node edges

def _crossings(time, values, level):
    above = values >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_times(time, values, period, minimum_swing):
    """10-90 % times of a square wave's rising and falling edges.

    Each edge is found at its mid-level crossing. Its own 0 % and 100 %
    levels are the wave's values a quarter period before and after.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise NoiseError("edge waveform is garbled")
    swing = values.max() - values.min()
    if swing < minimum_swing:
        raise NoiseError(f"swing of {swing:.3f} V, so the node does not switch")
    middle = 0.5 * (values.max() + values.min())
    centres = _crossings(time, values, middle)
    if np.any(np.diff(centres) < 0.25 * period):
        raise NoiseError("the node crosses its mid level more than once an edge")

    rises, falls = [], []
    for centre in centres:
        before, after = centre - 0.25 * period, centre + 0.25 * period
        if before < time[0] or after > time[-1]:
            continue
        low, high = np.interp([before, after], time, values)
        step = high - low
        if abs(step) < 0.5 * swing:
            raise NoiseError(f"edge at {centre * 1e9:.3f} ns is not a full swing")
        span = (time > before) & (time < after)
        local_time = np.concatenate(([before], time[span], [after]))
        local_values = np.concatenate(([low], values[span], [high]))
        start = _crossings(local_time, local_values, low + 0.1 * step)
        stop = _crossings(local_time, local_values, low + 0.9 * step)
        start, stop = start[start <= centre], stop[stop >= centre]
        if len(start) == 0 or len(stop) == 0:
            raise NoiseError(f"edge at {centre * 1e9:.3f} ns has no 10 % or 90 % crossing")
        (rises if step > 0 else falls).append(stop[0] - start[-1])
    if len(rises) < 2 or len(falls) < 2:
        raise NoiseError(f"{len(rises)} rising and {len(falls)} falling edges, fewer than two each")
    return np.array(rises), np.array(falls)


def switching_time(time, nodes, period, minimum_swing):
    """tau_sw: the mean over the nodes of each node's mean rise and fall times."""
    per_node = {}
    for name, values in nodes.items():
        try:
            rises, falls = edge_times(time, values, period, minimum_swing)
        except NoiseError as error:
            raise NoiseError(f"{name}: {error}") from None
        per_node[name] = (rises.mean(), falls.mean())
    tau = float(np.mean([0.5 * (rise + fall) for rise, fall in per_node.values()]))
    return tau, per_node


# Device contributions

def device_densities(vectors, point=0):
    """Output noise power density (V^2/Hz) of each device at one point of a noise1 plot.

    ngspice gives each device's total and its sources (.id, _thermal, ...).
    Only the totals are kept, and they must add up to onoise_spectrum.
    """
    if TOTAL not in vectors:
        raise NoiseError("no onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise") and name != TOTAL]
    known = set(names)
    totals = set()
    for name in names:
        for position, character in enumerate(name):
            if character in "._" and name[:position] in known:
                totals.add(name[:position])
    if not totals:
        raise NoiseError("no device contributions (run .noise with its points-per-summary argument)")

    densities = {}
    for name in sorted(totals):
        density = float(abs(vectors[name][point])) ** 2
        if not math.isfinite(density):
            raise NoiseError(f"{name} is not finite")
        densities[name[len("onoise") + 1:]] = density
    total = float(abs(vectors[TOTAL][point])) ** 2
    if not total > 0 or abs(sum(densities.values()) - total) > 1e-3 * total:
        raise NoiseError(f"device contributions add to {sum(densities.values()):.4g} V^2/Hz, "
                         f"not the total {total:.4g} V^2/Hz")
    return densities


def device_path(device):
    """Instance path of a device, without the type letter ngspice puts in front."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return tuple(parts)


def group_densities(densities, groups):
    """Sum of densities in each group, and the rest under 'other'.

    groups maps a label to a test that takes a device's instance path.
    A device may match one group at most.
    """
    sums = {label: 0.0 for label in groups}
    counts = {label: 0 for label in groups}
    sums["other"], counts["other"] = 0.0, 0
    for device, density in densities.items():
        path = device_path(device)
        labels = [label for label, test in groups.items() if test(path)]
        if len(labels) > 1:
            raise NoiseError(f"{device} falls in {', '.join(labels)}")
        label = labels[0] if labels else "other"
        sums[label] += density
        counts[label] += 1
    return sums, counts


def noise_gain(vectors, point=0):
    """Gain from the .noise input source to the output, |onoise/inoise|."""
    try:
        output = float(abs(vectors[TOTAL][point]))
        source = float(abs(vectors["inoise_spectrum"][point]))
    except KeyError:
        raise NoiseError("no onoise_spectrum or inoise_spectrum") from None
    if not output > 0 or not source > 0:
        raise NoiseError("zero noise, so no gain")
    return output / source


def referred_to_source(density, gain, temperature=STANDARD_TEMPERATURE, resistance=SOURCE_RESISTANCE):
    """A density at the output as a ratio to a source resistance's noise at that temperature."""
    return density / (4.0 * BOLTZMANN * temperature * resistance * gain ** 2)


def source_temperature(density, gain, resistance=SOURCE_RESISTANCE):
    """Temperature at which the source resistance makes the given output density."""
    return referred_to_source(density, gain, 1.0, resistance)


# Estimate

@dataclass
class NoiseFigure:
    source: float
    input_network: float
    transconductors: float
    others: float

    @property
    def factor(self):
        return self.source + self.input_network + self.transconductors + self.others

    @property
    def db(self):
        return 10.0 * math.log10(self.factor)

    def shares(self):
        return {name: value / self.factor for name, value in vars(self).items()}


def noise_figure(alpha, c, n_in, s_gm, s_other, a0,
                 temperature=STANDARD_TEMPERATURE, resistance=SOURCE_RESISTANCE):
    """NF_est = alpha/c^2 (1 + N_in) + (alpha S_gm + S_other)/(c^2 A0^2 4 k T0 R_s).

    n_in is already referred to a source at T0, while S_gm and S_other are
    output densities (V^2/Hz) with the circuit at its own temperature.
    """
    if not 0 < alpha <= 1 or not c > 0 or not a0 > 0 or min(n_in, s_gm, s_other) < 0:
        raise NoiseError(f"alpha {alpha}, c {c}, A0 {a0}, N_in {n_in}, S_gm {s_gm}, S_other {s_other}")
    scale = c ** 2 * a0 ** 2 * 4.0 * BOLTZMANN * temperature * resistance
    return NoiseFigure(source=alpha / c ** 2,
                       input_network=alpha / c ** 2 * n_in,
                       transconductors=alpha * s_gm / scale,
                       others=s_other / scale)
