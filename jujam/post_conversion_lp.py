# Conversion gain and power, low-power mode only

import math
import os
import sys

from jujam.post_conversion import PostError, measure
from jujam.spectrum import MeasurementError
from jujam.waveform import WaveformError

NAME = "conversion_lp.txt"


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

    # measure the one window
    print(f"reading {NAME}")
    try:
        gain, power = measure(os.path.join(directory, NAME), vdd)
    except (PostError, WaveformError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gain_lp_db = {gain:.4f}")
    print(f"power_lp_mw = {power:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
