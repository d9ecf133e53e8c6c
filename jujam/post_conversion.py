# Conversion gain and power from the conversion transients

import math
import os
import sys

from jujam.spectrum import MeasurementError, drift, gain_db, supply_power
from jujam.waveform import WaveformError, check_sampling, read_wrdata

RF_FREQUENCY = 910e6
IF_FREQUENCY = 10e6
WINDOW = 300e-9
WINDOW_TOLERANCE = 0.01
DRIFT_LIMIT = 2e-3
LONGEST_STEP = 50e-12
VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "i(vdd)")
MODES = (("lp", "conversion_lp.txt"), ("ln", "conversion_ln.txt"))


class PostError(Exception):
    pass


def measure(path, vdd):
    """Gain in dB and power in mW of one mode's window."""
    vectors = read_wrdata(path, VECTORS)
    time = vectors["time"]

    # window and step
    check_sampling(path, time, WINDOW, LONGEST_STEP, WINDOW_TOLERANCE)

    # settling of the output common mode
    common_mode = 0.5 * (vectors["v(outp)"] + vectors["v(outn)"])
    moved = drift(time, common_mode, 1.0 / IF_FREQUENCY)
    if abs(moved) >= DRIFT_LIMIT:
        raise PostError(f"{path}: output common mode moves {moved * 1e3:.2f} mV across the window, "
                        f"so the circuit has not settled")

    # gain and power
    output = vectors["v(outp)"] - vectors["v(outn)"]
    source = vectors["v(rfp)"] - vectors["v(rfn)"]
    gain = gain_db(time, output, IF_FREQUENCY, source, RF_FREQUENCY)
    power = supply_power(time, vectors["i(vdd)"], vdd) * 1e3
    print(f"{os.path.basename(path)}: common mode moved {moved * 1e3:.3f} mV, gain {gain:.3f} dB, "
          f"power {power:.4f} mW")
    return gain, power


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not directory or not vdd_text:
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
        if not math.isfinite(vdd) or vdd <= 0:
            raise ValueError
    except ValueError:
        print(f"error: SIGNOFF_VDD is '{vdd_text}', not a supply voltage", file=sys.stderr)
        return 2

    # measure both modes before printing any figure
    figures = {}
    try:
        for mode, name in MODES:
            print(f"reading {name}")
            figures[mode] = measure(os.path.join(directory, name), vdd)
    except (PostError, WaveformError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    gain_lp, power_lp = figures["lp"]
    gain_ln, power_ln = figures["ln"]
    print(f"gain_lp_db = {gain_lp:.4f}")
    print(f"gain_ln_db = {gain_ln:.4f}")
    print(f"gain_step_db = {abs(gain_ln - gain_lp):.4f}")
    print(f"power_lp_mw = {power_lp:.5f}")
    print(f"power_ln_mw = {power_ln:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
