# Two-tone intermodulation tests

import math

import numpy as np
import pytest

from jujam.spectrum import MeasurementError
from jujam.two_tone import PRODUCT_AGREEMENT_DB, available_dbm, check_products, iip3_dbm, im3_dbc, im3_slope, tones
from tests.post_runner import run_post_script

RF = (905e6, 906e6)
IF = (5e6, 6e6)
TIME = np.linspace(0.0, 1e-6, 200001)
RUNS = [(mode, level) for mode in ("0", "1") for level in ("25m", "50m")]


def signals(source_peak, fundamental, lower_im3, upper_im3):
    """Source of two equal tones, and an output with known IF tones and IM3 products."""
    source = sum(source_peak * np.sin(2 * math.pi * frequency * TIME) for frequency in RF)
    output = (fundamental * np.sin(2 * math.pi * IF[0] * TIME)
              + fundamental * np.cos(2 * math.pi * IF[1] * TIME)
              + lower_im3 * np.sin(2 * math.pi * 4e6 * TIME)
              + upper_im3 * np.sin(2 * math.pi * 7e6 * TIME + 1.0))
    return source, output


def test_available_power_of_one_volt():
    # 1 V peak from 200 ohm: 1/(8 x 200) W = 0.625 mW
    assert available_dbm(1.0) == pytest.approx(10 * math.log10(0.625), abs=1e-9)
    assert available_dbm(0.025) == pytest.approx(-34.08, abs=0.01)


def test_tone_amplitudes():
    source, output = signals(0.025, 0.1, 1e-4, 2e-4)
    amplitudes = tones(TIME, source, output, RF, IF)
    assert amplitudes["source"] == pytest.approx((0.025, 0.025), rel=1e-3)
    assert amplitudes["fundamental"] == pytest.approx((0.1, 0.1), rel=1e-3)
    assert amplitudes["im3"] == pytest.approx((1e-4, 2e-4), rel=1e-2)


@pytest.mark.parametrize("lower, upper", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_iip3_takes_the_worse_product(lower, upper):
    # IIP3 = P_in + (P_fund - P_im3)/2, with the 2e-4 product
    source, output = signals(0.025, 0.1, lower, upper)
    expected = available_dbm(0.025) + 10 * math.log10(0.1 / 2e-4)
    assert iip3_dbm(tones(TIME, source, output, RF, IF)) == pytest.approx(expected, abs=0.02)


def test_products_in_dbc():
    # 1e-4 and 2e-4 against IF tones of 0.1: -60 and -53.98 dBc
    source, output = signals(0.025, 0.1, 1e-4, 2e-4)
    lower, upper = im3_dbc(tones(TIME, source, output, RF, IF))
    assert lower == pytest.approx(-60.0, abs=0.05)
    assert upper == pytest.approx(-60.0 + 20 * math.log10(2), abs=0.05)


def test_agreeing_products_pass():
    # 0.5 dB apart, inside the 1 dB limit
    source, output = signals(0.025, 0.1, 1e-4, 1e-4 * 10 ** (0.5 / 20))
    assert PRODUCT_AGREEMENT_DB == 1.0
    lower, upper = check_products(tones(TIME, source, output, RF, IF))
    assert lower == pytest.approx(-60.0, abs=0.05)
    assert upper == pytest.approx(-59.5, abs=0.05)


@pytest.mark.parametrize("lower, upper", [(1e-4, 1e-4 * 10 ** (1.5 / 20)), (1e-4 * 10 ** (1.5 / 20), 1e-4)])
def test_products_apart_fail(lower, upper):
    # 1.5 dB apart, either product the larger
    source, output = signals(0.025, 0.1, lower, upper)
    with pytest.raises(MeasurementError, match="differ by 1.50 dB"):
        check_products(tones(TIME, source, output, RF, IF))


def test_missing_product_fails():
    source, output = signals(0.025, 0.1, 0.0, 1e-4)
    with pytest.raises(MeasurementError):
        check_products(tones(TIME, source, output, RF, IF))


def test_slope_of_a_cubic():
    low = tones(TIME, *signals(0.025, 0.1, 1e-4, 1e-4), RF, IF)
    high = tones(TIME, *signals(0.05, 0.2, 8e-4, 8e-4), RF, IF)
    assert im3_slope(low, high) == pytest.approx(3.0, abs=0.02)
    assert im3_slope(high, low) == pytest.approx(3.0, abs=0.02)


def test_equal_levels_fail():
    run = tones(TIME, *signals(0.025, 0.1, 1e-4, 1e-4), RF, IF)
    with pytest.raises(MeasurementError):
        im3_slope(run, run)


def test_silent_output_fails():
    source, output = signals(0.025, 0.0, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        iip3_dbm(tones(TIME, source, output, RF, IF))


def test_missing_runs_fail(tmp_path):
    code, figures, error = run_post_script("jujam.post_two_tone", tmp_path)
    assert code != 0
    assert figures == {}
    assert "missing" in error


def write_runs(directory, apart):
    """Write the four runs of a known cubic, IM3 rising 8 times for twice the level.

    apart gives, for each (mode, level), how many dB the lower product sits above the upper.
    """
    header = "time v(outp) v(outn) v(rfp_source) v(rfn_source)\n"
    step = TIME[::4]
    for mode, loss in (("0", 1.0), ("1", 2.0)):
        for level, scale in (("25m", 1.0), ("50m", 2.0)):
            upper = loss * 5e-5 * scale ** 3
            lower = upper * 10 ** (apart[mode, level] / 20)
            source = sum(0.0125 * scale * np.sin(2 * math.pi * frequency * step) for frequency in RF)
            output = sum(0.05 * scale * np.sin(2 * math.pi * frequency * step) for frequency in IF)
            output = (output + lower * np.sin(2 * math.pi * 4e6 * step)
                      + upper * np.sin(2 * math.pi * 7e6 * step + 1.0))
            rows = np.column_stack((step, output, -output, source, -source))
            with open(directory / f"two_tone_{mode}_{level}.txt", "w") as handle:
                handle.write(header)
                np.savetxt(handle, rows)


def test_known_runs_give_their_intercept(tmp_path):
    # lower product 0.8 dB above the upper, so the IIP3 comes from the lower
    write_runs(tmp_path, dict.fromkeys(RUNS, 0.8))
    code, figures, error = run_post_script("jujam.post_two_tone", tmp_path)
    assert code == 0, error
    expected_lp = available_dbm(0.025) + 10 * math.log10(0.1 / 1e-4) - 0.4
    assert figures["iip3_lp_dbm"] == pytest.approx(expected_lp, abs=0.05)
    assert figures["iip3_ln_dbm"] == pytest.approx(expected_lp - 10 * math.log10(2), abs=0.05)
    assert figures["im3_slope_lp"] == pytest.approx(3.0, abs=0.02)

    # products 1e-4 of 0.1 at -34 dBm, 8e-4 of 0.2 at -28 dBm, twice as large in LN
    for name, expected in (("lp", -60.0), ("lp_high", -48.0), ("ln", -53.98), ("ln_high", -41.98)):
        assert figures[f"im3_lower_{name}_dbc"] == pytest.approx(expected + 0.8, abs=0.05)
        assert figures[f"im3_upper_{name}_dbc"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("apart_db, apart_run", [(1.5, ("0", "25m")), (-1.5, ("1", "50m"))])
def test_runs_with_products_apart_fail(tmp_path, apart_db, apart_run):
    # one run's lower product 1.5 dB above or below its upper one
    apart = dict.fromkeys(RUNS, 0.0)
    apart[apart_run] = apart_db
    write_runs(tmp_path, apart)
    code, figures, error = run_post_script("jujam.post_two_tone", tmp_path)
    assert code == 1
    assert figures == {}
    assert f"two_tone_{apart_run[0]}_{apart_run[1]}.txt" in error
    assert "differ by 1.50 dB" in error
