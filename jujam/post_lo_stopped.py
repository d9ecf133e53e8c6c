# Common mode and gain through LO stops

import os
import sys

import numpy as np

from jujam.post_common import PostError, measure_file, read_environment, run
from jujam.post_conversion import span_gain
from jujam.recovery import farthest, gated_spans, largest_change, moving_mean, settle_time
from jujam.spectrum import MeasurementError, mean
from jujam.waveform import check_sampling, read_wrdata

LO_FREQUENCY = 900e6
RECORD = 7e-6
RECORD_TOLERANCE = 0.01
# Allow 51 ps: ngspice lands a hair past its 50 ps maximum step.
LONGEST_STEP = 51e-12
WINDOW = 300e-9
SETTLE_TOLERANCE = 2e-3
# Average over 20 LO periods to read the settling: with 50 ps steps, the mean over one period still wanders
# by 2 mV at ss_hot in low-noise mode. One period is enough for the extremes.
SETTLE_SPAN = 20 / LO_FREQUENCY
CENTRE = 0.65
STATES = ("lop_high", "lop_low")
VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "v(lop)", "v(lon)", "v(lo_run)")
MODES = {"lp": "lo_stopped_lp.txt", "ln": "lo_stopped_ln.txt"}


def held_state(path, time, vectors, stop, restart, vdd):
    """Which LO input a stop holds high, read halfway through it."""
    middle = 0.5 * (stop + restart)
    lop = np.interp(middle, time, vectors["v(lop)"])
    lon = np.interp(middle, time, vectors["v(lon)"])
    if lop > 0.5 * vdd > lon:
        return "lop_high"
    if lon > 0.5 * vdd > lop:
        return "lop_low"
    raise PostError(f"{path}: LOP {lop:.3f} V and LON {lon:.3f} V at {middle * 1e9:.0f} ns are not complementary")


def measure(path, vdd):
    """Figures of one mode: the running state, then each stop and restart."""
    vectors = read_wrdata(path, VECTORS)
    time = vectors["time"]
    check_sampling(path, time, RECORD, LONGEST_STEP, RECORD_TOLERANCE)
    common_mode = 0.5 * (vectors["v(outp)"] + vectors["v(outn)"])
    output = vectors["v(outp)"] - vectors["v(outn)"]
    source = vectors["v(rfp)"] - vectors["v(rfn)"]

    # stops, the first with LOP high and the second with LOP low
    spans = gated_spans(time, vectors["v(lo_run)"])
    if len(spans) != len(STATES):
        raise PostError(f"{path}: {len(spans)} LO stops, expected {len(STATES)}")
    for number, ((stop, restart), state) in enumerate(zip(spans, STATES), 1):
        held = held_state(path, time, vectors, stop, restart, vdd)
        if held != state:
            raise PostError(f"{path}: stop {number} holds {held}, expected {state}")

    # running state before the first stop
    first_stop = spans[0][0]
    if first_stop - WINDOW < WINDOW:
        raise PostError(f"{path}: the first stop at {first_stop * 1e9:.0f} ns leaves no {WINDOW * 1e9:.0f} ns "
                        f"of settling before the window")
    start = first_stop - WINDOW
    running = mean(time, common_mode, start, first_stop)
    gain = span_gain(path, time, output, source, common_mode, start, start + WINDOW)
    figures = {"running": running, "gain": gain}
    print(f"{os.path.basename(path)}: running common mode {running:.4f} V, gain {gain:.3f} dB")

    # common mode averaged over one LO period, and over the settling span
    smooth_time, smooth = moving_mean(time, common_mode, 1.0 / LO_FREQUENCY)
    settle_times, settling = moving_mean(time, common_mode, SETTLE_SPAN)

    # each stop and the restart after it
    ends = [span[0] - SETTLE_SPAN / 2 for span in spans[1:]] + [settle_times[-1]]
    for (stop, restart), end, state in zip(spans, ends, STATES):
        stopped = (smooth_time >= stop) & (smooth_time <= restart)
        lowest, highest = float(np.min(smooth[stopped])), float(np.max(smooth[stopped]))
        after = float(np.max(smooth[(smooth_time >= restart) & (smooth_time <= end)]))
        try:
            settle = settle_time(settle_times, settling, restart, end, running, SETTLE_TOLERANCE)
        except MeasurementError as error:
            raise PostError(f"{path}: after the {state} stop, {error}") from None
        start = restart + settle
        if start + WINDOW > end:
            raise PostError(f"{path}: after the {state} stop, the common mode settles at {start * 1e9:.0f} ns, "
                            f"too late for a {WINDOW * 1e9:.0f} ns window before {end * 1e9:.0f} ns")
        change = span_gain(path, time, output, source, common_mode, start, start + WINDOW) - gain
        figures[state] = (lowest, highest, after, settle, change)
        print(f"  {state} stop {stop * 1e9:.1f} to {restart * 1e9:.1f} ns: common mode {lowest:.4f} to "
              f"{highest:.4f} V; after the restart up to {after:.4f} V and back within "
              f"{SETTLE_TOLERANCE * 1e3:.0f} mV in {settle * 1e9:.1f} ns; gain then {change:+.4f} dB")
    return figures


def measure_mode(settings, mode):
    """Figures of one mode, from its file in the run's folder."""
    directory, vdd = settings
    return measure_file(measure, directory, MODES[mode], vdd)


def report(results):
    """Print the figures of each mode and stop, then the worst over them."""
    # figures of each mode and stop
    extremes, settles, changes = [], [], []
    for mode in MODES:
        figures = results[mode]
        print(f"gain_{mode}_db = {figures['gain']:.4f}")
        print(f"vcm_running_{mode}_v = {figures['running']:.5f}")
        for state in STATES:
            lowest, highest, after, settle, change = figures[state]
            print(f"vcm_min_{mode}_{state}_v = {lowest:.5f}")
            print(f"vcm_max_{mode}_{state}_v = {highest:.5f}")
            print(f"vcm_restart_{mode}_{state}_v = {after:.5f}")
            print(f"settle_{mode}_{state}_ns = {settle * 1e9:.2f}")
            print(f"gain_change_{mode}_{state}_db = {change:.4f}")
            extremes += [lowest, highest]
            settles.append(settle)
            changes.append(change)

    # worst over modes and stops
    print(f"vcm_stopped_v = {farthest(extremes, CENTRE):.5f}")
    print(f"settle_ns = {max(settles) * 1e9:.2f}")
    print(f"gain_change_db = {largest_change(changes):.4f}")


def main():
    return run(read_environment, measure_mode, MODES, report)


if __name__ == "__main__":
    sys.exit(main())
