# Environment, progress and exit codes of the post scripts

import math
import os
import sys

from jujam.spectrum import MeasurementError
from jujam.waveform import WaveformError


class PostError(Exception):
    pass


MEASUREMENT_ERRORS = (PostError, WaveformError, MeasurementError)


def read_directory():
    """SIGNOFF_DIR; PostError if it is unset."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise PostError("SIGNOFF_DIR must be set")
    return directory


def read_environment():
    """(SIGNOFF_DIR, SIGNOFF_VDD as a number); PostError if either is unset or the supply is no voltage."""
    directory = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not directory or not vdd_text:
        raise PostError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vdd = float(vdd_text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise PostError(f"SIGNOFF_VDD is '{vdd_text}', not a supply voltage")
    return directory, vdd


def read_settings(read):
    """read()'s settings, or None once its PostError is printed."""
    try:
        return read()
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        return None


def measure_file(measure, directory, name, *arguments):
    """measure(path, *arguments) of one file in directory, after a line naming the file."""
    print(f"reading {name}")
    return measure(os.path.join(directory, name), *arguments)


def run(read, measure, modes, report, errors=MEASUREMENT_ERRORS, note=None):
    """Exit code of a post script that measures every mode before it prints any figure.

    read() gives the settings, measure(settings, mode) one mode's result and
    report(results) prints the figures from the results by mode. A bad
    environment exits 2 and a failed measurement 1, each after an error
    line on standard error; note is printed once the settings are read.
    """
    # read the settings
    settings = read_settings(read)
    if settings is None:
        return 2
    if note:
        print(note)

    # measure every mode
    results = {}
    try:
        for mode in modes:
            results[mode] = measure(settings, mode)
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print the figures
    report(results)
    return 0
