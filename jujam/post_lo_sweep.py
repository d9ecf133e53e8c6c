# Conversion gain against LO frequency

import os
import sys

from jujam.post_common import MEASUREMENT_ERRORS, PostError, measure_file, read_directory, read_settings
from jujam.post_conversion import IF_FREQUENCY, settled_gain
from jujam.waveform import read_wrdata

LO_FREQUENCIES_MHZ = (300, 500, 700, 900, 1100, 1400, 1700, 2000)
POINTS_PER_PERIOD = 100
VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)")
MODES = ("lp", "ln")


def file_name(mode, lo_mhz):
    return f"lo_sweep_{mode}_{lo_mhz}.txt"


def measure(path, rf_frequency):
    """Gain in dB of one window, with the RF tone at rf_frequency."""
    vectors = read_wrdata(path, VECTORS)
    time = vectors["time"]

    # Check the points in each RF period first, so that a miss names the period.
    longest_step = 1.0 / (POINTS_PER_PERIOD * rf_frequency)
    steps = time[1:] - time[:-1]
    if len(steps) and steps.max() > longest_step:
        raise PostError(f"{path}: a step of {steps.max() * 1e12:.2f} ps leaves fewer than {POINTS_PER_PERIOD} points "
                        f"in each {rf_frequency / 1e6:.0f} MHz period")

    # window, settling and gain
    source = vectors["v(rfp)"] - vectors["v(rfn)"]
    moved, gain = settled_gain(path, time, vectors["v(outp)"], vectors["v(outn)"], source, rf_frequency,
                               longest_step)
    print(f"{os.path.basename(path)}: RF {rf_frequency / 1e6:.0f} MHz, common mode moved {moved * 1e3:.3f} mV, "
          f"gain {gain:.3f} dB")
    return gain


def main():
    directory = read_settings(read_directory)
    if directory is None:
        return 2

    # measure every point, going on past a failed one
    gains = {}
    failures = []
    for mode in MODES:
        for lo_mhz in LO_FREQUENCIES_MHZ:
            name = file_name(mode, lo_mhz)
            try:
                gains[mode, lo_mhz] = measure_file(measure, directory, name, lo_mhz * 1e6 + IF_FREQUENCY)
            except MEASUREMENT_ERRORS as error:
                print(f"{name}: no figure")
                failures.append(str(error))

    # each point measured
    for mode in MODES:
        for lo_mhz in LO_FREQUENCIES_MHZ:
            if (mode, lo_mhz) in gains:
                print(f"gain_{mode}_{lo_mhz}_db = {gains[mode, lo_mhz]:.4f}")

    # Print no lowest gain unless every point was measured: a failed point may be the lowest.
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1
    for mode in MODES:
        worst = min(LO_FREQUENCIES_MHZ, key=lambda lo_mhz: gains[mode, lo_mhz])
        print(f"lowest {mode.upper()} gain at LO {worst} MHz")
        print(f"gain_{mode}_worst_db = {gains[mode, worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
