# Conversion gain and power from the conversion transients

import os
import sys

from jujam.post_common import PostError, measure_file, read_environment, run
from jujam.recovery import window_drift, window_gain
from jujam.spectrum import drift, gain_db, supply_power
from jujam.waveform import check_sampling, read_wrdata

RF_FREQUENCY = 910e6
IF_FREQUENCY = 10e6
WINDOW = 300e-9
WINDOW_TOLERANCE = 0.01
DRIFT_LIMIT = 2e-3
LONGEST_STEP = 50e-12
VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "i(vdd)")
MODES = {"lp": "conversion_lp.txt", "ln": "conversion_ln.txt"}


def check_settled(path, moved, start=None):
    """Fail on a common-mode drift at the limit; start names a window inside a longer record."""
    if abs(moved) >= DRIFT_LIMIT:
        where = "" if start is None else f" from {start * 1e9:.0f} ns"
        raise PostError(f"{path}: output common mode moves {moved * 1e3:.2f} mV across the window{where}, "
                        f"so the circuit has not settled")


def settled_gain(path, time, outp, outn, source, rf_frequency=RF_FREQUENCY, longest_step=LONGEST_STEP):
    """Common-mode drift in V and gain in dB of one window, after its sampling and settling checks."""
    # window and step
    check_sampling(path, time, WINDOW, longest_step, WINDOW_TOLERANCE)

    # settling of the output common mode
    moved = drift(time, 0.5 * (outp + outn), 1.0 / IF_FREQUENCY)
    check_settled(path, moved)

    # gain
    return moved, gain_db(time, outp - outn, IF_FREQUENCY, source, rf_frequency)


def span_gain(path, time, output, source, common_mode, start, stop):
    """Gain in dB from start to stop inside a longer record, after the same settling check."""
    check_settled(path, window_drift(time, common_mode, start, stop, 1.0 / IF_FREQUENCY), start)
    return window_gain(time, output, source, start, stop, IF_FREQUENCY, RF_FREQUENCY)


def measure(path, vdd):
    """Gain in dB and power in mW of one mode's window."""
    vectors = read_wrdata(path, VECTORS)
    time = vectors["time"]

    # window, settling and gain
    source = vectors["v(rfp)"] - vectors["v(rfn)"]
    moved, gain = settled_gain(path, time, vectors["v(outp)"], vectors["v(outn)"], source)

    # power
    power = supply_power(time, vectors["i(vdd)"], vdd) * 1e3
    print(f"{os.path.basename(path)}: common mode moved {moved * 1e3:.3f} mV, gain {gain:.3f} dB, "
          f"power {power:.4f} mW")
    return gain, power


def measure_mode(settings, mode):
    """Gain in dB and power in mW of one mode, from its file in the run's folder."""
    directory, vdd = settings
    return measure_file(measure, directory, MODES[mode], vdd)


def report(results):
    """Print the gain and power of both modes, and the gain step between them."""
    gain_lp, power_lp = results["lp"]
    gain_ln, power_ln = results["ln"]
    print(f"gain_lp_db = {gain_lp:.4f}")
    print(f"gain_ln_db = {gain_ln:.4f}")
    print(f"gain_step_db = {abs(gain_ln - gain_lp):.4f}")
    print(f"power_lp_mw = {power_lp:.5f}")
    print(f"power_ln_mw = {power_ln:.5f}")


def main():
    return run(read_environment, measure_mode, MODES, report)


if __name__ == "__main__":
    sys.exit(main())
