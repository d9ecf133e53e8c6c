# IIP3 from the two-tone transients

import sys

from jujam.post_common import measure_file, read_directory, run
from jujam.spectrum import MeasurementError
from jujam.two_tone import check_products, iip3_dbm, im3_slope, tones
from jujam.waveform import check_sampling, read_wrdata

RF = (905e6, 906e6)
LO = 900e6
WINDOW = 1e-6
WINDOW_TOLERANCE = 0.01
LONGEST_STEP = 50e-12
VECTORS = ("time", "v(outp)", "v(outn)", "v(rfp_source)", "v(rfn_source)")
MODES = {"lp": "0", "ln": "1"}
LEVELS = ("25m", "50m")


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


def read_checked(path):
    """Tone amplitudes of one transient and its two IM3 products in dBc, once they agree."""
    amplitudes = read(path)
    try:
        products = check_products(amplitudes)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return amplitudes, products


def measure_mode(directory, mode):
    """IIP3 (dBm) and IM3 products (dBc) at each level, and the IM3 slope (dB per dB), of one mode."""
    (low, products), (high, products_high) = [
        measure_file(read_checked, directory, f"two_tone_{MODES[mode]}_{level}.txt") for level in LEVELS]
    return iip3_dbm(low), iip3_dbm(high), im3_slope(low, high), products, products_high


def report(results):
    """Print the figures of each mode."""
    for mode, (iip3, iip3_high, slope, products, products_high) in results.items():
        print(f"iip3_{mode}_dbm = {iip3:.4f}")
        print(f"iip3_{mode}_high_dbm = {iip3_high:.4f}")
        print(f"im3_slope_{mode} = {slope:.4f}")
        for suffix, (lower, upper) in (("", products), ("_high", products_high)):
            print(f"im3_lower_{mode}{suffix}_dbc = {lower:.4f}")
            print(f"im3_upper_{mode}{suffix}_dbc = {upper:.4f}")


def main():
    return run(read_directory, measure_mode, MODES, report)


if __name__ == "__main__":
    sys.exit(main())
