# Common mode, supply current and gain with IREF absent and restored

import os
import sys

from jujam.post_common import PostError, read_directory, run
from jujam.post_conversion import span_gain
from jujam.recovery import first_crossing, largest_change, moving_mean, settle_time
from jujam.spectrum import MeasurementError, mean
from jujam.waveform import check_sampling, read_wrdata

LO_FREQUENCY = 900e6
RECORD = 6.5e-6
RECORD_TOLERANCE = 0.01
# Allow 51 ps: ngspice lands a hair past its 50 ps maximum step.
LONGEST_STEP = 51e-12
WINDOW = 300e-9
ABSENT_SPAN = 1e-6
RETURN_FRACTION = 0.01
SETTLE_TOLERANCE = 2e-3
# Average over 20 LO periods to read the settling: with 50 ps steps, the mean over one period still wanders
# by 2 mV at ss_hot in low-noise mode. One period is enough for the extremes.
SETTLE_SPAN = 20 / LO_FREQUENCY
COMMON_MODE_RANGE = (0.5, 0.8)
VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "i(vdd)", "i(vmeter)")
MODES = ("lp", "ln")


def read(path, record):
    """Vectors of one run, with the common mode, the IF and the RF."""
    vectors = read_wrdata(path, VECTORS)
    check_sampling(path, vectors["time"], record, LONGEST_STEP, RECORD_TOLERANCE)
    vectors["common"] = 0.5 * (vectors["v(outp)"] + vectors["v(outn)"])
    vectors["output"] = vectors["v(outp)"] - vectors["v(outn)"]
    vectors["source"] = vectors["v(rfp)"] - vectors["v(rfn)"]
    return vectors


def reference(path):
    """Common mode and gain with IREF present throughout."""
    vectors = read(path, WINDOW)
    time = vectors["time"]
    common = mean(time, vectors["common"])
    gain = span_gain(path, time, vectors["output"], vectors["source"], vectors["common"], time[0], time[-1])
    print(f"{os.path.basename(path)}: common mode {common:.4f} V, gain {gain:.3f} dB")
    return common, gain


def restored(path, final_common, final_gain):
    """Figures of the run in which IREF is absent and then returns."""
    vectors = read(path, RECORD)
    time = vectors["time"]
    iref = vectors["i(vmeter)"]

    # return of IREF, at 1 % of its final value
    final_iref = mean(time, iref, time[-1] - WINDOW, time[-1])
    if not final_iref > 0:
        raise PostError(f"{path}: IREF ends at {final_iref * 1e6:.3f} uA, not into the pin")
    back = first_crossing(time, iref, RETURN_FRACTION * final_iref)
    if back - ABSENT_SPAN < time[0]:
        raise PostError(f"{path}: IREF returns at {back * 1e9:.0f} ns, less than "
                        f"{ABSENT_SPAN * 1e9:.0f} ns after the start")

    # state in the last microsecond without IREF
    start = back - ABSENT_SPAN
    absent = {name: mean(time, vectors[name], start, back) for name in ("v(outp)", "v(outn)", "common")}
    supply = -mean(time, vectors["i(vdd)"], start, back)
    if not supply > 0:
        raise PostError(f"{path}: supply delivers {supply * 1e6:.3g} uA with IREF absent, so its current has "
                        f"the wrong sign")
    print(f"{os.path.basename(path)}: IREF returns at {back * 1e9:.1f} ns; before it, OUTP {absent['v(outp)']:.4f} V, "
          f"OUTN {absent['v(outn)']:.4f} V, supply {supply * 1e6:.1f} uA")

    # common mode averaged over one LO period, and over the settling span
    smooth_time, smooth = moving_mean(time, vectors["common"], 1.0 / LO_FREQUENCY)
    lowest = float(min(smooth[smooth_time >= back]))
    settle_times, settling = moving_mean(time, vectors["common"], SETTLE_SPAN)
    low, high = COMMON_MODE_RANGE
    try:
        settle = settle_time(settle_times, settling, back, settle_times[-1], final_common, SETTLE_TOLERANCE, low,
                             high)
    except MeasurementError as error:
        raise PostError(f"{path}: after IREF returns, {error}") from None
    start = back + settle
    if start + WINDOW > time[-1]:
        raise PostError(f"{path}: the common mode settles at {start * 1e9:.0f} ns, too late for a "
                        f"{WINDOW * 1e9:.0f} ns window")
    gain = span_gain(path, time, vectors["output"], vectors["source"], vectors["common"], start, start + WINDOW)
    print(f"  common mode down to {lowest:.4f} V, then within {SETTLE_TOLERANCE * 1e3:.0f} mV of {final_common:.4f} V "
          f"in {settle * 1e9:.1f} ns; "
          f"gain then {gain:.3f} dB, {gain - final_gain:+.3f} dB")
    return {
        "outp_absent": absent["v(outp)"],
        "outn_absent": absent["v(outn)"],
        "vcm_absent": absent["common"],
        "supply_absent": supply,
        "lowest": lowest,
        "settle": settle,
        "gain_after": gain,
        "gain_change": gain - final_gain,
    }


def measure_mode(directory, mode):
    """Figures of one mode, from its runs with IREF present and absent."""
    print(f"reading iref_present_{mode}.txt and iref_absent_{mode}.txt")
    final_common, final_gain = reference(os.path.join(directory, f"iref_present_{mode}.txt"))
    figures = restored(os.path.join(directory, f"iref_absent_{mode}.txt"), final_common, final_gain)
    figures.update(vcm_final=final_common, gain=final_gain)
    return figures


def report(results):
    """Print the figures of each mode, then the worst over the modes."""
    # figures of each mode
    for mode in MODES:
        figures = results[mode]
        print(f"outp_absent_{mode}_v = {figures['outp_absent']:.5f}")
        print(f"outn_absent_{mode}_v = {figures['outn_absent']:.5f}")
        print(f"vcm_absent_{mode}_v = {figures['vcm_absent']:.5f}")
        print(f"supply_absent_{mode}_ua = {figures['supply_absent'] * 1e6:.2f}")
        print(f"vcm_final_{mode}_v = {figures['vcm_final']:.5f}")
        print(f"gain_{mode}_db = {figures['gain']:.4f}")
        print(f"vcm_lowest_{mode}_v = {figures['lowest']:.5f}")
        print(f"settle_{mode}_us = {figures['settle'] * 1e6:.4f}")
        print(f"gain_after_{mode}_db = {figures['gain_after']:.4f}")
        print(f"gain_change_{mode}_db = {figures['gain_change']:.4f}")

    # worst over the modes
    print(f"settle_us = {max(results[mode]['settle'] for mode in MODES) * 1e6:.4f}")
    print(f"gain_after_db = {min(results[mode]['gain_after'] for mode in MODES):.4f}")
    print(f"gain_change_db = {largest_change([results[mode]['gain_change'] for mode in MODES]):.4f}")


def main():
    return run(read_directory, measure_mode, MODES, report)


if __name__ == "__main__":
    sys.exit(main())
