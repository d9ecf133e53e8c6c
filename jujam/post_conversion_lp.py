# Conversion gain and power, low-power mode only

import sys

from jujam.post_common import read_environment, run
from jujam.post_conversion import measure_mode


def report(results):
    """Print the low-power mode's gain and power."""
    gain, power = results["lp"]
    print(f"gain_lp_db = {gain:.4f}")
    print(f"power_lp_mw = {power:.5f}")


def main():
    # measure the low-power window only
    return run(read_environment, measure_mode, ("lp",), report)


if __name__ == "__main__":
    sys.exit(main())
