# Common-mode settling and gain across a MODE change

import os
import sys

import numpy as np

from jujam.post_common import MEASUREMENT_ERRORS, PostError, measure_file, read_environment, read_settings
from jujam.post_conversion import WINDOW, settled_gain
from jujam.spectrum import span_points
from jujam.waveform import read_wrdata

EDGE_TOLERANCE = 1e-12
SETTLE_BAND = 2e-3
COMMON_RANGE = (0.5, 0.8)
LONGEST_BIN = 2e-9
COMMON_FILE = "mode_change_common.txt"
COMMON_VECTORS = ("time", "common_area", "mode_level")
WINDOW_VECTORS = ("time", "outp", "outn", "rfp", "rfn")


def read_common(path, vdd):
    """LO-period grid, the common mode's mean over each period, and the two MODE steps."""
    vectors = read_wrdata(path, COMMON_VECTORS)
    time = vectors["time"]
    area = vectors["common_area"]

    # grid
    if len(time) < 3:
        raise PostError(f"{path}: fewer than three grid points")
    bins = time[1:] - time[:-1]
    if np.any(bins <= 0):
        raise PostError(f"{path}: grid does not rise")
    if bins.max() > LONGEST_BIN:
        raise PostError(f"{path}: grid step of {bins.max() * 1e9:.2f} ns is longer than {LONGEST_BIN * 1e9:.0f} ns")

    # mean over each bin, from the running integral
    means = (area[1:] - area[:-1]) / bins

    # steps: one rise, then one fall
    high = vectors["mode_level"] > 0.5 * vdd
    changes = np.flatnonzero(high[1:] != high[:-1])
    if high[0] or len(changes) != 2 or not high[changes[0] + 1] or high[changes[1] + 1]:
        raise PostError(f"{path}: MODE must start low, rise once and fall once; it starts "
                        f"{'high' if high[0] else 'low'} and changes {len(changes)} times")
    steps = time[changes]
    return time, area, means, steps


def span_mean(time, area, start, stop):
    """Mean of the common mode over [start, stop], from its running integral."""
    if not time[0] - EDGE_TOLERANCE <= start < stop <= time[-1] + EDGE_TOLERANCE:
        raise PostError(f"span {start * 1e6:.4f} to {stop * 1e6:.4f} us lies outside the grid")
    return (np.interp(stop, time, area) - np.interp(start, time, area)) / (stop - start)


def settling(time, area, means, step, stop):
    """Settling time, signed peak excursion, lowest and highest mean, and final value after one step."""
    final = span_mean(time, area, stop - WINDOW, stop)
    starts, ends = time[:-1], time[1:]
    after = (starts >= step - EDGE_TOLERANCE) & (ends <= stop + EDGE_TOLERANCE)
    if not np.any(after):
        raise PostError(f"no grid after the step at {step * 1e6:.4f} us")
    values = means[after]

    # last period outside the range or the band
    outside = (values < COMMON_RANGE[0]) | (values > COMMON_RANGE[1]) | (np.abs(values - final) > SETTLE_BAND)
    settled = step
    if np.any(outside):
        settled = ends[after][np.flatnonzero(outside)[-1]]
    if settled > stop - WINDOW + EDGE_TOLERANCE:
        raise PostError(f"common mode after the step at {step * 1e6:.4f} us has not settled before the gain window "
                        f"at {(stop - WINDOW) * 1e6:.4f} us; it ends at {final:.4f} V, and the range is "
                        f"{COMMON_RANGE[0]} to {COMMON_RANGE[1]} V")

    # largest departure from the final value, with its sign
    departures = values - final
    peak = departures[np.argmax(np.abs(departures))]
    return settled - step, peak, values.min(), values.max(), final


def cut_window(path, vectors, start, stop):
    """The vectors interpolated onto exactly [start, stop]."""
    time = vectors["time"]
    if time[0] > start + EDGE_TOLERANCE or time[-1] < stop - EDGE_TOLERANCE:
        raise PostError(f"{path}: covers {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us, "
                        f"not the window {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    cut_time = span_points(time, start, stop)
    return {name: cut_time if name == "time" else np.interp(cut_time, time, values)
            for name, values in vectors.items()}


def window_gain(path, start, stop):
    """Gain in dB over one 300 ns window, as the conversion bench reads it."""
    vectors = cut_window(path, read_wrdata(path, WINDOW_VECTORS), start, stop)
    source = vectors["rfp"] - vectors["rfn"]
    moved, gain = settled_gain(path, vectors["time"], vectors["outp"], vectors["outn"], source)
    print(f"{os.path.basename(path)}: {start * 1e6:.2f} to {stop * 1e6:.2f} us, "
          f"common mode moved {moved * 1e3:.3f} mV, gain {gain:.3f} dB")
    return gain


def main():
    settings = read_settings(read_environment)
    if settings is None:
        return 2
    directory, vdd = settings

    # steps, which every figure needs
    try:
        time, area, means, (to_ln, to_lp) = measure_file(read_common, directory, COMMON_FILE, vdd)
    except MEASUREMENT_ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    end = time[-1]
    print(f"MODE rises at {to_ln * 1e6:.4f} us and falls at {to_lp * 1e6:.4f} us; run ends at {end * 1e6:.4f} us")

    # settling after each step, going on past a failed one
    failures = []
    after = {}
    for mode, step, stop in (("ln", to_ln, to_lp), ("lp", to_lp, end)):
        try:
            after[mode] = settling(time, area, means, step, stop)
        except PostError as error:
            print(f"into {mode.upper()}: no figure")
            failures.append(str(error))
            continue
        settle, peak, lowest, highest, final = after[mode]
        print(f"into {mode.upper()}: settled in {settle * 1e9:.1f} ns to {final:.4f} V, "
              f"peak excursion {peak * 1e3:+.2f} mV, range {lowest:.4f} to {highest:.4f} V")

    # gain before each step and at the end
    gains = {}
    for name, stop in (("lp_before", to_ln), ("ln_before", to_lp), ("lp_end", end)):
        file_name = f"mode_change_{name}.txt"
        try:
            gains[name] = measure_file(window_gain, directory, file_name, stop - WINDOW, stop)
        except MEASUREMENT_ERRORS as error:
            print(f"{file_name}: no figure")
            failures.append(str(error))

    # each figure whose parts were measured
    for mode in after:
        print(f"settle_{mode}_us = {after[mode][0] * 1e6:.5f}")
    for mode in after:
        print(f"excursion_{mode}_mv = {after[mode][1] * 1e3:.4f}")
    for mode in after:
        print(f"vcm_final_{mode}_v = {after[mode][4]:.5f}")
    if len(after) == 2:
        print(f"mode_settle_us = {max(after['ln'][0], after['lp'][0]) * 1e6:.5f}")
        print(f"vcm_low_after_mode_v = {min(after['ln'][2], after['lp'][2]):.5f}")
        print(f"vcm_high_after_mode_v = {max(after['ln'][3], after['lp'][3]):.5f}")
    for name in gains:
        print(f"gain_{name}_db = {gains[name]:.4f}")
    if "lp_before" in gains and "lp_end" in gains:
        print(f"gain_lp_return_db = {gains['lp_end'] - gains['lp_before']:.4f}")

    # fail the run if anything was not measured
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
