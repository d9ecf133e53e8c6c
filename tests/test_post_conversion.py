# Shared steps of the post scripts

import math

import numpy as np
import pytest

from jujam.post_common import PostError
from jujam.post_conversion import settled_gain, span_gain
from jujam.waveform import WaveformError
from tests.test_spectrum import uneven_time


def tones(time, rf_frequency, gain, drift_volts=0.0):
    """(OUTP, OUTN, RFP less RFN): 10 mV of RF and the IF at the given gain, on a common mode that ramps."""
    source = 0.01 * np.sin(2 * math.pi * rf_frequency * time)
    output = 0.01 * 10 ** (gain / 20) * np.sin(2 * math.pi * 10e6 * time + 1.0)
    common = 0.65 + drift_volts * (time - time[0]) / (time[-1] - time[0])
    return common + output / 2, common - output / 2, source


def test_settled_gain_at_another_frequency():
    print("reading 6 dB at RF 1410 MHz with 7 ps steps, then rejecting a drift and a coarse step")
    time = uneven_time(300e-9, 600e-9, longest=6e-12)
    outp, outn, source = tones(time, 1410e6, 6.0)
    moved, gain = settled_gain("window", time, outp, outn, source, 1410e6, 7e-12)
    assert gain == pytest.approx(6.0, abs=0.005)
    assert abs(moved) < 1e-5

    # failures
    outp, outn, source = tones(time, 1410e6, 6.0, drift_volts=3.3e-3)
    with pytest.raises(PostError, match="moves 2.20 mV across the window, so"):
        settled_gain("window", time, outp, outn, source, 1410e6, 7e-12)
    with pytest.raises(WaveformError, match="too coarse"):
        settled_gain("window", time, outp, outn, source, 1410e6, 5e-12)


def test_span_gain_inside_a_record():
    print("reading 9.54 dB from 500 to 800 ns of a record, then rejecting a span that starts on a drift")
    time = uneven_time(0, 1e-6, seed=4)
    outp, outn, source = tones(time, 910e6, 20 * math.log10(3))
    common = 0.5 * (outp + outn) + np.where(time < 400e-9, 8e-3 * (400e-9 - time) / 400e-9, 0.0)
    gain = span_gain("record", time, outp - outn, source, common, 500e-9, 800e-9)
    assert gain == pytest.approx(9.542, abs=0.005)
    with pytest.raises(PostError, match="across the window from 200 ns"):
        span_gain("record", time, outp - outn, source, common, 200e-9, 500e-9)
