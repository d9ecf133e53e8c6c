# Noise figure estimates from the noise bench

import math
import os
import sys

from jujam.noise import (STANDARD_TEMPERATURE, NoiseError, conversion_factor, device_densities,
                         group_densities, noise_figure, noise_folding, noise_gain, referred_to_source,
                         source_temperature, switching_time)
from jujam.post_common import PostError, run
from jujam.waveform import WaveformError, read_plot, read_wrdata

LO_FREQUENCY = 900e6
MODES = ("lp", "ln")
NOISE_PLOT = "Noise Spectral Density Curves"
CORE = "xdut.xopen.xcore."
NODES = {"lp": ("sa", "sb"), "ln": ("sa", "sb", "sas", "sbs")}
SEGMENT = ("sas", "sbs")
GATES = ("v(xdut.xopen.gp)", "v(xdut.xopen.gn)")
OUTPUTS = ("v(outp)", "v(outn)")
TEMPERATURE_TOLERANCE = 0.01
NOTE = ("NF figures are estimates from .noise with the LO held, weighted by alpha and c; "
        "ngspice has no periodic noise analysis")

# instances by group
SOURCE = {("rsp",), ("rsn",)}
INPUT_NETWORK = {"xinput", "xbias"}
BLOCKS = {"xcore", "xload", "xbuffer_a", "xbuffer_b"}


def in_mixer(path):
    if path[:2] != ("xdut", "xopen") or len(path) < 4:
        return None
    if path[2] not in INPUT_NETWORK | BLOCKS:
        raise PostError(f"device {'.'.join(path)} belongs to no known group")
    return path[2]


GROUPS = {
    "source": lambda path: path in SOURCE,
    "input network": lambda path: in_mixer(path) in INPUT_NETWORK,
    "transconductors": lambda path: in_mixer(path) == "xcore",
}


def split(path):
    """Device densities of one noise plot, summed by group, with the gain from the EMF."""
    vectors = read_plot(path, NOISE_PLOT)
    sums, counts = group_densities(device_densities(vectors), GROUPS)
    for label, count in counts.items():
        if count == 0 and label != "other":
            raise PostError(f"{path}: no device of the {label}")
    return sums, noise_gain(vectors)


def check_source(path, sums, gain, temperature):
    """The source resistors must read the circuit's temperature, or the gain or the groups are wrong."""
    found = source_temperature(sums["source"], gain)
    if abs(found - temperature) > TEMPERATURE_TOLERANCE * temperature:
        raise PostError(f"{path}: source noise reads {found:.1f} K, the circuit is at {temperature:.1f} K")
    return found


def estimate(directory, mode, vdd, temperature):
    def file(kind, suffix="raw"):
        return os.path.join(directory, f"noise_{kind}_{mode}.{suffix}")

    # tau_sw from the source-node edges
    names = [f"v({CORE}{node})" for node in NODES[mode]]
    edges = read_wrdata(file("edges", "txt"), ["time"] + names)
    tau, per_node = switching_time(edges["time"], {name: edges[name] for name in names},
                                   1.0 / LO_FREQUENCY, 0.5 * vdd)
    alpha = noise_folding(tau, LO_FREQUENCY)
    c = conversion_factor(tau, LO_FREQUENCY)

    # LO held with pair A on, and the segment on only in low-noise mode
    bias = read_plot(file("bias"), "Operating Point", [f"v({CORE}{node})" for node in NODES["ln"]])
    levels = {node: float(bias[f"v({CORE}{node})"][0]) for node in NODES["ln"]}
    expected = {"sa": "low", "sb": "high", "sas": "low" if mode == "ln" else "high", "sbs": "high"}
    for node, level in expected.items():
        if (levels[node] > 0.1 * vdd) if level == "low" else (levels[node] < 0.9 * vdd):
            raise PostError(f"{file('bias')}: {node} sits at {levels[node]:.3f} V, not {level}, "
                            f"so the LO is not held with pair A on in this mode")

    # gain from the gates to the output at the IF
    load = read_wrdata(file("load", "txt"), ["frequency", *OUTPUTS, *GATES])
    gate_swing = load[GATES[0]][0] - load[GATES[1]][0]
    if abs(gate_swing) == 0:
        raise PostError(f"{file('load', 'txt')}: no signal at the gates")
    load_gain = abs((load[OUTPUTS[0]][0] - load[OUTPUTS[1]][0]) / gate_swing)

    # input network at the RF, referred to a source at T0
    gate_sums, gate_gain = split(file("gate"))
    check_source(file("gate"), gate_sums, gate_gain, temperature)
    n_in = referred_to_source(gate_sums["input network"], gate_gain, STANDARD_TEMPERATURE)

    # transconductors and the rest at the IF
    output_sums, output_gain = split(file("output"))
    check_source(file("output"), output_sums, output_gain, temperature)
    a0 = gate_gain * load_gain
    figure = noise_figure(alpha, c, n_in, output_sums["transconductors"], output_sums["other"], a0)

    edges_text = ", ".join(f"{name[len(CORE) + 2:-1]} {rise * 1e12:.1f}/{fall * 1e12:.1f}"
                           for name, (rise, fall) in per_node.items())
    shares = ", ".join(f"{name.replace('_', ' ')} {share * 100:.1f} %" for name, share in figure.shares().items())
    print(f"{mode}: edges rise/fall (ps) {edges_text}; tau_sw {tau * 1e12:.1f} ps, alpha {alpha:.4f}, c {c:.4f}")
    print(f"{mode}: A0 {a0:.3f} ({20 * math.log10(a0):.2f} dB), gates {gate_gain:.3f} at 910 MHz, "
          f"load {load_gain:.3f} at 10 MHz; N_in {n_in:.4f}")
    print(f"{mode}: NF estimate {figure.db:.2f} dB, split {shares}")
    return tau, alpha, n_in, figure


def read_noise_environment():
    """(SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP in kelvin); PostError if any is unset or no finite number."""
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        if not directory or not math.isfinite(vdd) or not vdd > 0 or not math.isfinite(temperature):
            raise ValueError
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set") from None
    return directory, vdd, temperature


def estimate_mode(settings, mode):
    """(tau_sw, alpha, N_in, noise figure) of one mode."""
    directory, vdd, temperature = settings
    return estimate(directory, mode, vdd, temperature)


def report(results):
    """Print the figures of each mode."""
    for mode, (tau, alpha, n_in, figure) in results.items():
        print(f"nf_{mode}_db = {figure.db:.3f}")
        print(f"alpha_{mode} = {alpha:.4f}")
        print(f"n_in_{mode} = {n_in:.4f}")
        print(f"tau_sw_{mode}_ps = {tau * 1e12:.2f}")


def main():
    return run(read_noise_environment, estimate_mode, MODES, report, (PostError, NoiseError, WaveformError), NOTE)


if __name__ == "__main__":
    sys.exit(main())
