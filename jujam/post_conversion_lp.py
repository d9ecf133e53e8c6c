# Conversion gain and power, low-power mode only

import os
import sys

from jujam.post_conversion import PostError, measure, read_environment
from jujam.spectrum import MeasurementError
from jujam.waveform import WaveformError

NAME = "conversion_lp.txt"


def main():
    try:
        directory, vdd = read_environment()
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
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
