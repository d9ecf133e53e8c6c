# 1 dB compression point and recovery from the RF staircase

import math
import os
import sys

from jujam.post_common import PostError, measure_file, read_directory, run
from jujam.post_conversion import check_settled
from jujam.recovery import (compression_point, farthest, largest_change, moving_mean, settle_time, window_amplitude,
                            window_drift)
from jujam.spectrum import MeasurementError, mean
from jujam.two_tone import available_dbm
from jujam.waveform import check_sampling, read_wrdata

LO_FREQUENCY = 900e6
RF_FREQUENCY = 910e6
IF_FREQUENCY = 10e6
# Allow 51 ps: ngspice lands a hair past its 50 ps maximum step.
LONGEST_STEP = 51e-12
RECORD_TOLERANCE = 0.01
SETTLE_TOLERANCE = 2e-3
# Average over 20 LO periods to read the settling: with 50 ps steps, the mean over one period still wanders
# by 2 mV at ss_hot in low-noise mode. One period is enough for the extremes.
SETTLE_SPAN = 20 / LO_FREQUENCY
CENTRE = 0.65
DROP = 1.0

# staircase of the deck
SMALL_EMF = 10e-3
SMALL_WINDOW = (300e-9, 600e-9)
LEVELS_DBM = tuple(range(-40, -19, 2)) + tuple(range(-19, -12)) + tuple(range(-12, 1, 2))
FIRST_LEVEL = 600e-9
LEVEL_SPAN = 250e-9
LEVEL_SETTLE = 50e-9
FALL = FIRST_LEVEL + len(LEVELS_DBM) * LEVEL_SPAN
RECORD = FALL + 1e-6
WINDOW = 300e-9
LEVEL_TOLERANCE = 0.05

VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "v(rfp_source)", "v(rfn_source)")
MODES = ("lp", "ln")


def reading(path, vectors, start, stop, expected_dbm):
    """(available dBm, gain dB, common-mode drift V, pin over EMF dB) of one window."""
    time = vectors["time"]
    emf = window_amplitude(time, vectors["emf"], start, stop, RF_FREQUENCY)
    pin = window_amplitude(time, vectors["source"], start, stop, RF_FREQUENCY)
    output = window_amplitude(time, vectors["output"], start, stop, IF_FREQUENCY)
    if not pin > 0 or not output > 0:
        raise PostError(f"{path}: zero amplitude from {start * 1e9:.0f} ns, so no gain")

    # level against the staircase
    level = available_dbm(emf)
    if abs(level - expected_dbm) > LEVEL_TOLERANCE:
        raise PostError(f"{path}: the source reads {level:.2f} dBm from {start * 1e9:.0f} ns, "
                        f"not {expected_dbm:.2f} dBm")
    moved = window_drift(time, vectors["common"], start, stop, 1.0 / IF_FREQUENCY)
    return level, 20.0 * math.log10(output / pin), moved, 20.0 * math.log10(pin / emf)


def measure(path):
    """Small-signal gain, compression point, gain at the top and recovery of one mode."""
    vectors = read_wrdata(path, VECTORS)
    check_sampling(path, vectors["time"], RECORD, LONGEST_STEP, RECORD_TOLERANCE)
    vectors["common"] = 0.5 * (vectors["v(outp)"] + vectors["v(outn)"])
    vectors["output"] = vectors["v(outp)"] - vectors["v(outn)"]
    vectors["source"] = vectors["v(rfp)"] - vectors["v(rfn)"]
    vectors["emf"] = vectors["v(rfp_source)"] - vectors["v(rfn_source)"]
    small_dbm = available_dbm(SMALL_EMF)

    # small signal, as in the conversion bench
    start, stop = SMALL_WINDOW
    _, small_gain, moved, _ = reading(path, vectors, start, stop, small_dbm)
    check_settled(path, moved, start)
    print(f"{os.path.basename(path)}: small-signal gain {small_gain:.3f} dB at {small_dbm:.2f} dBm")

    # each level of the staircase
    # Check the settling up to the first level 1 dB down, on which the compression point rests.
    levels, gains, ratios = [], [], []
    for number, expected in enumerate(LEVELS_DBM):
        start = FIRST_LEVEL + number * LEVEL_SPAN + LEVEL_SETTLE
        stop = FIRST_LEVEL + (number + 1) * LEVEL_SPAN
        level, gain, moved, ratio = reading(path, vectors, start, stop, expected)
        compressed = any(small_gain - earlier >= DROP for earlier in gains)
        if not compressed:
            check_settled(path, moved, start)
        levels.append(level)
        gains.append(gain)
        ratios.append(ratio)
        print(f"  {level:6.2f} dBm: gain {gain:.3f} dB, {small_gain - gain:.3f} dB down, "
              f"common mode moved {moved * 1e3:+.2f} mV")
    point = compression_point(levels, gains, small_gain, DROP)

    # common mode averaged over one LO period, and over the settling span
    smooth_time, smooth = moving_mean(vectors["time"], vectors["common"], 1.0 / LO_FREQUENCY)
    settle_times, settling = moving_mean(vectors["time"], vectors["common"], SETTLE_SPAN)
    small_common = mean(vectors["time"], vectors["common"], *SMALL_WINDOW)
    after_small = smooth[smooth_time >= SMALL_WINDOW[0]]
    peak = farthest([min(after_small), max(after_small)], CENTRE)

    # small signal again after the largest level, once the common mode has settled
    try:
        settle = settle_time(settle_times, settling, FALL, settle_times[-1], small_common, SETTLE_TOLERANCE)
    except MeasurementError as error:
        raise PostError(f"{path}: after the fall to {small_dbm:.2f} dBm, {error}") from None
    start = FALL + settle
    if start + WINDOW > vectors["time"][-1]:
        raise PostError(f"{path}: the common mode settles at {start * 1e9:.0f} ns, too late for a "
                        f"{WINDOW * 1e9:.0f} ns window")
    _, recovered, moved, _ = reading(path, vectors, start, start + WINDOW, small_dbm)
    check_settled(path, moved, start)
    print(f"  1 dB compression at {point:.2f} dBm; common mode {min(after_small):.4f} to {max(after_small):.4f} V; "
          f"{settle * 1e9:.1f} ns after the fall to {small_dbm:.2f} dBm the gain is {recovered:.3f} dB, "
          f"{recovered - small_gain:+.4f} dB")
    return {"gain": small_gain, "p1db": point, "top": small_gain - gains[-1], "peak": peak, "settle": settle,
            "recovery": recovered - small_gain, "spread": max(ratios) - min(ratios)}


def measure_mode(directory, mode):
    """Figures of one mode, from its file in the run's folder."""
    return measure_file(measure, directory, f"compression_{mode}.txt")


def report(results):
    """Print the figures of each mode, then the worst over the modes."""
    # figures of each mode
    for mode in MODES:
        figures = results[mode]
        print(f"gain_{mode}_db = {figures['gain']:.4f}")
        print(f"p1db_{mode}_dbm = {figures['p1db']:.3f}")
        print(f"loss_top_{mode}_db = {figures['top']:.3f}")
        print(f"vcm_peak_{mode}_v = {figures['peak']:.4f}")
        print(f"settle_{mode}_ns = {figures['settle'] * 1e9:.2f}")
        print(f"recovery_{mode}_db = {figures['recovery']:.4f}")
        print(f"pin_spread_{mode}_db = {figures['spread']:.4f}")

    # worst over the modes
    print(f"p1db_dbm = {min(results[mode]['p1db'] for mode in MODES):.3f}")
    print(f"recovery_db = {largest_change([results[mode]['recovery'] for mode in MODES]):.4f}")


def main():
    return run(read_directory, measure_mode, MODES, report)


if __name__ == "__main__":
    sys.exit(main())
