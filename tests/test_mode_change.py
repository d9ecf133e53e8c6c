# Mode change post script

import math

import numpy as np
import pytest

from tests.post_runner import run_post_script
from tests.test_spectrum import uneven_time

LO_FREQUENCY = 900e6
TO_LN = 1.5e-6
TO_LP = 3.5e-6
END = 5.5e-6
VDD = 1.35
WINDOW_HEADER = "time outp outn rfp rfn"


def common_area(time, pieces, ripple=0.005):
    """Running integral of a common mode made of pieces (start, level, amplitude, time constant).

    Each piece is level + amplitude exp(-(t - start) / time constant) until the next piece starts.
    The ripple at twice the LO integrates to nothing over each LO period.
    """
    area = np.zeros_like(time)
    starts = [piece[0] for piece in pieces] + [math.inf]
    total = 0.0
    for (start, level, amplitude, constant), stop in zip(pieces, starts[1:]):

        # integral from the piece's start to t
        def partial(t):
            elapsed = t - start
            return level * elapsed + amplitude * constant * (1 - np.exp(-elapsed / constant))

        inside = (time >= start) & (time < stop)
        area[inside] = total + partial(time[inside])
        if math.isfinite(stop):
            total += partial(stop)
    omega = 4 * math.pi * LO_FREQUENCY
    return area + ripple * (1 - np.cos(omega * time)) / omega


def write_common(path, ln=(0.660, 0.030, 100e-9), lp=(0.666, -0.020, 50e-9), mode_starts_high=False):
    """Grid file of LO periods: LP at 0.666 V, then LN and LP again, each (level, amplitude, time constant)."""
    time = np.arange(4951) / LO_FREQUENCY
    pieces = [(0.0, 0.666, 0.25, 60e-9), (TO_LN, *ln), (TO_LP, *lp)]
    area = common_area(time, pieces)

    # MODE after 1 kohm: still low at the step's grid point, high one LO period later
    high = (time > TO_LN + 1e-13) & (time < TO_LP + 1e-13)
    if mode_starts_high:
        high = ~high
    mode = np.where(high, VDD, 0.0)
    table = np.column_stack([time, area, mode])
    np.savetxt(path, table, fmt="%.12e", header="time common_area mode_level", comments=" ")


def write_window(path, start, stop, gain, drift_volts=0.0, seed=11):
    """Gain window file with one point beyond each end, as the deck cuts it."""
    time = uneven_time(start - 20e-12, stop + 20e-12 if stop < END else stop, seed=seed)
    rf = 0.01 * np.sin(2 * math.pi * 910e6 * time)
    out = 0.01 * 10 ** (gain / 20) * np.sin(2 * math.pi * 10e6 * time + 0.4)
    common = 0.65 + 0.005 * np.sin(4 * math.pi * LO_FREQUENCY * time) + drift_volts * (time - start) / (stop - start)
    table = np.column_stack([time, common + out / 2, common - out / 2, 0.6 + rf / 2, 0.6 - rf / 2])
    np.savetxt(path, table, fmt="%.9e", header=WINDOW_HEADER, comments=" ")


def write_windows(directory, gains=(9.54, 10.54, 9.04)):
    spans = (("lp_before", TO_LN), ("ln_before", TO_LP), ("lp_end", END))
    for (name, stop), gain in zip(spans, gains):
        write_window(directory / f"mode_change_{name}.txt", stop - 300e-9, stop, gain)


def run_post(directory, vdd=str(VDD)):
    return run_post_script("jujam.post_mode_change", directory, SIGNOFF_VDD=vdd)


def settle_time(amplitude, constant, band=2e-3):
    """When an exponential from amplitude falls into the band."""
    return constant * math.log(abs(amplitude) / band)


def first_period_mean(amplitude, constant):
    period = 1 / LO_FREQUENCY
    return amplitude * constant / period * (1 - math.exp(-period / constant))


def test_figures(tmp_path):
    print("running the post script on +30 mV over 100 ns into LN and -20 mV over 50 ns into LP")
    write_common(tmp_path / "mode_change_common.txt")
    write_windows(tmp_path)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error

    # settling, to within one LO period
    assert figures["settle_ln_us"] == pytest.approx(settle_time(0.030, 100e-9) * 1e6, abs=1.5e-3)
    assert figures["settle_lp_us"] == pytest.approx(settle_time(-0.020, 50e-9) * 1e6, abs=1.5e-3)
    assert figures["mode_settle_us"] == pytest.approx(0.2708, abs=1.5e-3)

    # excursions with their signs, and the range after the steps only
    assert figures["excursion_ln_mv"] == pytest.approx(first_period_mean(30, 100e-9), abs=0.01)
    assert figures["excursion_lp_mv"] == pytest.approx(first_period_mean(-20, 50e-9), abs=0.01)
    assert figures["vcm_final_ln_v"] == pytest.approx(0.660, abs=1e-5)
    assert figures["vcm_final_lp_v"] == pytest.approx(0.666, abs=1e-5)
    assert figures["vcm_low_after_mode_v"] == pytest.approx(0.666 + first_period_mean(-0.020, 50e-9), abs=1e-5)
    assert figures["vcm_high_after_mode_v"] == pytest.approx(0.660 + first_period_mean(0.030, 100e-9), abs=1e-5)

    # gains of the three windows
    assert figures["gain_lp_before_db"] == pytest.approx(9.54, abs=0.005)
    assert figures["gain_ln_before_db"] == pytest.approx(10.54, abs=0.005)
    assert figures["gain_lp_end_db"] == pytest.approx(9.04, abs=0.005)
    assert figures["gain_lp_return_db"] == pytest.approx(-0.5, abs=0.002)
    assert set(figures) == settling_figures("ln", "lp") | BOTH_STEPS | GAINS


def test_figures_in_the_other_order(tmp_path):
    print("swapping the steps: -20 mV over 50 ns into LN, +30 mV over 100 ns into LP")
    write_common(tmp_path / "mode_change_common.txt", ln=(0.660, -0.020, 50e-9), lp=(0.666, 0.030, 100e-9))
    write_windows(tmp_path, gains=(9.04, 10.54, 9.54))
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["settle_ln_us"] == pytest.approx(0.1151, abs=1.5e-3)
    assert figures["settle_lp_us"] == pytest.approx(0.2708, abs=1.5e-3)
    assert figures["mode_settle_us"] == pytest.approx(0.2708, abs=1.5e-3)
    assert figures["excursion_ln_mv"] == pytest.approx(first_period_mean(-20, 50e-9), abs=0.01)
    assert figures["excursion_lp_mv"] == pytest.approx(first_period_mean(30, 100e-9), abs=0.01)
    assert figures["vcm_low_after_mode_v"] == pytest.approx(0.660 + first_period_mean(-0.020, 50e-9), abs=1e-5)
    assert figures["vcm_high_after_mode_v"] == pytest.approx(0.666 + first_period_mean(0.030, 100e-9), abs=1e-5)
    assert figures["gain_lp_return_db"] == pytest.approx(0.5, abs=0.002)


def test_range_counts_in_the_settling(tmp_path):
    print("settling to 0.7995 V from above 0.8 V: the range, not the band, sets the time")
    write_common(tmp_path / "mode_change_common.txt", ln=(0.7995, 0.040, 100e-9))
    write_windows(tmp_path)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["settle_ln_us"] == pytest.approx(settle_time(0.040, 100e-9, band=0.5e-3) * 1e6, abs=1.5e-3)
    assert figures["vcm_high_after_mode_v"] > 0.8

    print("settling to 0.5005 V from below 0.5 V")
    write_common(tmp_path / "mode_change_common.txt", lp=(0.5005, -0.012, 400e-9))
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["settle_lp_us"] == pytest.approx(settle_time(0.012, 400e-9, band=0.5e-3) * 1e6, abs=1.5e-3)
    assert figures["vcm_low_after_mode_v"] < 0.5


SETTLING_FIGURES = {"settle_{}_us", "excursion_{}_mv", "vcm_final_{}_v"}
BOTH_STEPS = {"mode_settle_us", "vcm_low_after_mode_v", "vcm_high_after_mode_v"}
GAINS = {"gain_lp_before_db", "gain_ln_before_db", "gain_lp_end_db", "gain_lp_return_db"}


def settling_figures(*modes):
    return {name.format(mode) for name in SETTLING_FIGURES for mode in modes}


def test_rejects_an_unsettled_common_mode(tmp_path):
    print("expecting a failure on a common mode still moving 4 mV across the LN gain window")
    write_common(tmp_path / "mode_change_common.txt", ln=(0.650, 0.130, 1e-6))
    write_windows(tmp_path)
    code, figures, error = run_post(tmp_path)
    assert code != 0
    assert "has not settled before the gain window at 3.2000 us" in error
    assert set(figures) == settling_figures("lp") | GAINS

    print("expecting a failure on a common mode that stays below 0.5 V")
    write_common(tmp_path / "mode_change_common.txt", lp=(0.45, 0.0, 50e-9))
    code, figures, error = run_post(tmp_path)
    assert code != 0
    assert "ends at 0.4500 V" in error
    assert set(figures) == settling_figures("ln") | GAINS
    assert figures["settle_ln_us"] == pytest.approx(0.2708, abs=1.5e-3)


def test_rejects_mode_starting_high(tmp_path):
    print("expecting a failure when MODE starts high and steps the other way")
    write_common(tmp_path / "mode_change_common.txt", mode_starts_high=True)
    write_windows(tmp_path)
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures
    assert "MODE must start low" in error


@pytest.mark.parametrize("name, start, stop, change, message, missing", [
    ("ln_before", 3.2e-6, 3.5e-6, {"drift_volts": 3.3e-3}, "moves 2.20 mV", {"gain_ln_before_db"}),
    ("lp_end", 5.2e-6, 5.5e-6, {"drift_volts": -3.3e-3}, "moves -2.20 mV", {"gain_lp_end_db", "gain_lp_return_db"}),
    ("ln_before", 3.1e-6, 3.4e-6, {}, "not the window 3.2000 to 3.5000 us", {"gain_ln_before_db"}),
    ("lp_before", 1.25e-6, 1.5e-6, {}, "not the window 1.2000 to 1.5000 us", {"gain_lp_before_db", "gain_lp_return_db"}),
])
def test_rejects_bad_windows(tmp_path, name, start, stop, change, message, missing):
    print(f"expecting the post script to fail on {name} from {start} to {stop} s with {change}")
    write_common(tmp_path / "mode_change_common.txt")
    write_windows(tmp_path)
    write_window(tmp_path / f"mode_change_{name}.txt", start, stop, 10.0, **change)
    code, figures, error = run_post(tmp_path)
    assert code != 0
    assert message in error
    assert set(figures) == (settling_figures("ln", "lp") | BOTH_STEPS | GAINS) - missing


def test_rejects_missing_and_garbled_files(tmp_path):
    print("expecting failures on missing files, a garbled file and no supply voltage")
    write_windows(tmp_path)
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and "mode_change_common.txt: missing" in error

    write_common(tmp_path / "mode_change_common.txt")
    (tmp_path / "mode_change_lp_end.txt").unlink()
    code, figures, error = run_post(tmp_path)
    assert code != 0 and "mode_change_lp_end.txt: missing" in error
    assert "gain_lp_end_db" not in figures and "gain_lp_return_db" not in figures

    write_windows(tmp_path)
    lines = (tmp_path / "mode_change_common.txt").read_text().splitlines()
    lines[2000] = lines[2000].replace("e-0", "x-0", 1)
    (tmp_path / "mode_change_common.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and "not a number" in error

    write_common(tmp_path / "mode_change_common.txt")
    code, figures, error = run_post(tmp_path, vdd="")
    assert code == 2 and not figures
