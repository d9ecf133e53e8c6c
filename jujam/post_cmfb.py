# CMFB phase and gain margins and load ratio from the cmfb bench

import os
import sys

import numpy as np

from jujam.loop import LoopError, NoCrossing, gain_margin, middlebrook, phase_margin, unity_crossings
from jujam.post_common import PostError, read_directory, run
from jujam.waveform import WaveformError, read_wrdata

MODES = ("lp", "ln")
LOAD_FREQUENCY = 1e3
LOAD_PHASE_LIMIT = 0.01


def loop_gain(directory, mode):
    """(frequency, T) of one mode from its two injection files."""
    voltage = read_wrdata(os.path.join(directory, f"cmfb_{mode}_v.dat"), ("frequency", "vx", "vy"))
    current = read_wrdata(os.path.join(directory, f"cmfb_{mode}_i.dat"), ("frequency", "ix", "iy"))

    # same frequency grid in both runs
    frequency = voltage["frequency"].real
    if frequency.shape != current["frequency"].shape or np.any(frequency != current["frequency"].real):
        raise PostError(f"{mode}: the voltage and current injections use different frequencies")
    for name, vectors in (("vy", voltage), ("iy", current)):
        if np.any(vectors[name] == 0):
            raise PostError(f"{mode}: {name} is zero at some frequency")

    # ratios of each injection, then the loop gain
    tv = -voltage["vx"] / voltage["vy"]
    ti = -current["ix"] / current["iy"]
    return frequency, middlebrook(tv, ti)


def load_resistance(directory, mode):
    """Differential load resistance in ohm, from 1 A at 1 kHz."""
    path = os.path.join(directory, f"cmfb_{mode}_r.dat")
    vectors = read_wrdata(path, ("frequency", "rdiff"))
    if len(vectors["frequency"]) != 1 or vectors["frequency"][0] != LOAD_FREQUENCY:
        raise PostError(f"{path}: expected one point at {LOAD_FREQUENCY:g} Hz")
    impedance = complex(vectors["rdiff"][0])
    if impedance.real <= 0 or abs(impedance.imag) > LOAD_PHASE_LIMIT * impedance.real:
        raise PostError(f"{path}: {impedance:.4g} ohm is not a resistance")
    return impedance.real


def measure_mode(directory, mode):
    """(ugf, phase margin, gain margin, load resistance) of one mode, the first three None if the loop latches."""
    print(f"reading the {mode} injections")
    frequency, t = loop_gain(directory, mode)
    resistance = load_resistance(directory, mode)

    # A latched loop has no margin: leave its figures out, so that its rows read as not measured
    # while the deck's common-mode figures still stand.
    try:
        ugf, margin = phase_margin(frequency, t)
    except NoCrossing as miss:
        print(f"{mode}: no margins, so pm_{mode}_deg, gm_{mode}_db and ugf_{mode}_mhz are not printed: {miss}")
        return None, None, None, resistance
    crossings = len(unity_crossings(frequency, t))
    print(f"{mode}: |T| {abs(t[0]):.4g} at {frequency[0]:.3g} Hz, unity at {ugf / 1e6:.3f} MHz "
          f"({crossings} crossing{'s' if crossings > 1 else ''}), margin {margin:.2f} degrees, "
          f"load {resistance:.1f} ohm")

    # A phase that never reaches -180 degrees gets the attenuation at the top of the sweep, a lower bound.
    phase_crossing, decibels = gain_margin(frequency, t)
    if phase_crossing is None:
        print(f"{mode}: the phase stays above -180 degrees up to {frequency[-1]:.3g} Hz, "
              f"so the gain margin is at least {decibels:.2f} dB, the attenuation there")
    else:
        print(f"{mode}: phase -180 degrees at {phase_crossing / 1e6:.3f} MHz, gain margin {decibels:.2f} dB")
    return ugf, margin, decibels, resistance


def report(figures):
    """Print the margins of each mode that has them, and the ratio of the loads."""
    for mode in MODES:
        if figures[mode][1] is not None:
            print(f"pm_{mode}_deg = {figures[mode][1]:.3f}")
    for mode in MODES:
        if figures[mode][2] is not None:
            print(f"gm_{mode}_db = {figures[mode][2]:.3f}")
    for mode in MODES:
        if figures[mode][0] is not None:
            print(f"ugf_{mode}_mhz = {figures[mode][0] / 1e6:.4f}")
    print(f"load_ratio = {figures['lp'][3] / figures['ln'][3]:.5f}")


def main():
    return run(read_directory, measure_mode, MODES, report, (PostError, LoopError, WaveformError))


if __name__ == "__main__":
    sys.exit(main())
