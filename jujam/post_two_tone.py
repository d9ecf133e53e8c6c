# IIP3 from the two-tone transients

import os
import sys

from jujam.spectrum import MeasurementError
from jujam.two_tone import iip3_dbm, im3_slope, tones
from jujam.waveform import WaveformError, check_sampling, read_wrdata

RF = (905e6, 906e6)
LO = 900e6
WINDOW = 1e-6
WINDOW_TOLERANCE = 0.01
LONGEST_STEP = 50e-12
VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp_source)", "v(rfn_source)")
MODES = (("lp", "0"), ("ln", "1"))
LEVELS = ("25m", "50m")


class PostError(Exception):
    pass


def read(path):
    """Tone amplitudes of one transient."""
    vectors = read_wrdata(path, VECTORS)
    time = vectors["time"]

    # window and step
    check_sampling(path, time, WINDOW, LONGEST_STEP, WINDOW_TOLERANCE)

    # tones
    source = vectors["v(rfp_source)"] - vectors["v(rfn_source)"]
    output = vectors["v(outp)"] - vectors["v(outn)"]
    intermediate = tuple(frequency - LO for frequency in RF)
    return tones(time, source, output, RF, intermediate)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("error: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2

    # read every run before printing any figure
    figures = {}
    try:
        for mode, number in MODES:
            runs = []
            for level in LEVELS:
                name = f"two_tone_{number}_{level}.txt"
                print(f"reading {name}")
                runs.append(read(os.path.join(directory, name)))
            low, high = runs
            figures[f"iip3_{mode}_dbm"] = iip3_dbm(low)
            figures[f"iip3_{mode}_high_dbm"] = iip3_dbm(high)
            figures[f"im3_slope_{mode}"] = im3_slope(low, high)
    except (PostError, WaveformError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
