# Gain against LO frequency post script

import math
import shutil

import numpy as np
import pytest

from tests.post_runner import run_post_script

HEADER = "time v(outp) v(outn) v(rfp) v(rfn)"
LO_FREQUENCIES_MHZ = (300, 500, 700, 900, 1100, 1400, 1700, 2000)
SOURCE = 0.01


def uneven_time(start, stop, longest, seed):
    """Time points with steps drawn between 0.8 and 1.0 of longest, ending exactly at stop."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.8 * longest, longest, int((stop - start) / (0.8 * longest)) + 1)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - 1e-15]
    return np.append(time, stop)


def write_point(path, lo_mhz, gain, drift_volts=0.0, stop=600e-9, step=None, seed=7):
    """One wrdata file of a sweep point: RF 10 MHz above the LO, the IF output at the given gain."""
    start = 300e-9
    rf_frequency = lo_mhz * 1e6 + 10e6

    # time: at least 110 points an RF period, or a fixed step
    if step is None:
        longest = 1 / (110 * rf_frequency)
        time = uneven_time(start, stop, longest, seed + lo_mhz)
    else:
        time = np.append(np.arange(start, stop - step / 2, step), stop)

    # waveforms, with LO ripple on the common mode
    rf = SOURCE * np.sin(2 * math.pi * rf_frequency * time)
    out = SOURCE * 10 ** (gain / 20) * np.sin(2 * math.pi * 10e6 * time + 1.0)
    ripple = 0.005 * np.sin(4 * math.pi * lo_mhz * 1e6 * time)
    common = 0.65 + ripple + drift_volts * (time - start) / (stop - start)
    table = np.column_stack([time, common + out / 2, common - out / 2, 0.6 + rf / 2, 0.6 - rf / 2])
    np.savetxt(path, table, fmt="%.9e", header=HEADER, comments=" ")


def write_sweep(directory, gains):
    """Every point of both modes; gains maps (mode, LO in MHz) to dB."""
    for (mode, lo_mhz), gain in gains.items():
        write_point(directory / f"lo_sweep_{mode}_{lo_mhz}.txt", lo_mhz, gain)


def run_post(directory):
    return run_post_script("jujam.post_lo_sweep", directory, SIGNOFF_VDD="1.35")


def falling_lp_rising_ln():
    """LP falls with frequency to its lowest at 2 GHz; LN rises from its lowest at 300 MHz."""
    gains = {}
    for index, lo_mhz in enumerate(LO_FREQUENCIES_MHZ):
        gains["lp", lo_mhz] = 12.0 - 0.5 * index
        gains["ln", lo_mhz] = 9.0 + 0.4 * index
    return gains


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    print("writing a sweep: LP from 12.0 dB down to 8.5 dB, LN from 9.0 dB up to 11.8 dB")
    directory = tmp_path_factory.mktemp("sweep")
    write_sweep(directory, falling_lp_rising_ln())
    return directory


def test_figures_of_every_point(sweep):
    print("running the post script on the sweep")
    code, figures, error = run_post(sweep)
    assert code == 0, error
    for (mode, lo_mhz), gain in falling_lp_rising_ln().items():
        assert figures[f"gain_{mode}_{lo_mhz}_db"] == pytest.approx(gain, abs=0.005)
    assert figures["gain_lp_worst_db"] == pytest.approx(8.5, abs=0.005)
    assert figures["gain_ln_worst_db"] == pytest.approx(9.0, abs=0.005)
    assert len(figures) == 2 * len(LO_FREQUENCIES_MHZ) + 2


def test_worst_in_the_other_order(tmp_path):
    print("reversing both slopes, so that LP is lowest at 300 MHz and LN at 2 GHz")
    gains = falling_lp_rising_ln()
    reversed_gains = {}
    for (mode, lo_mhz), gain in gains.items():
        mirror = LO_FREQUENCIES_MHZ[len(LO_FREQUENCIES_MHZ) - 1 - LO_FREQUENCIES_MHZ.index(lo_mhz)]
        reversed_gains[mode, mirror] = gain
    write_sweep(tmp_path, reversed_gains)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["gain_lp_300_db"] == pytest.approx(8.5, abs=0.005)
    assert figures["gain_ln_2000_db"] == pytest.approx(9.0, abs=0.005)
    assert figures["gain_lp_worst_db"] == pytest.approx(8.5, abs=0.005)
    assert figures["gain_ln_worst_db"] == pytest.approx(9.0, abs=0.005)


def test_worst_in_the_middle(tmp_path):
    print("dipping one LN point at 1100 MHz to 7.2 dB")
    gains = {key: 11.0 for key in falling_lp_rising_ln()}
    gains["ln", 1100] = 7.2
    gains["lp", 700] = 10.4
    write_sweep(tmp_path, gains)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["gain_ln_worst_db"] == pytest.approx(7.2, abs=0.005)
    assert figures["gain_lp_worst_db"] == pytest.approx(10.4, abs=0.005)


def test_five_picoseconds_pass_at_1700_megahertz(tmp_path, sweep):
    print("checking that a 5 ps step holds 117 points at 1710 MHz")
    shutil.copytree(sweep, tmp_path, dirs_exist_ok=True)
    write_point(tmp_path / "lo_sweep_ln_1700.txt", 1700, 10.6, step=5e-12)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["gain_ln_1700_db"] == pytest.approx(10.6, abs=0.005)


def check_one_failed(code, figures, error, mode, lo_mhz, message):
    """Non-zero exit, no lowest gain, no figure for the failed point and one for each other point."""
    assert code != 0
    assert message in error
    assert "gain_lp_worst_db" not in figures and "gain_ln_worst_db" not in figures
    expected = {f"gain_{each}_{frequency}_db" for each in ("lp", "ln") for frequency in LO_FREQUENCIES_MHZ}
    assert set(figures) == expected - {f"gain_{mode}_{lo_mhz}_db"}


@pytest.mark.parametrize("mode, lo_mhz, change, message", [
    ("lp", 2000, {"step": 5e-12}, "fewer than 100 points in each 2010 MHz period"),
    ("ln", 900, {"drift_volts": 3.3e-3}, "moves 2.20 mV"),
    ("ln", 300, {"drift_volts": -3.3e-3}, "moves -2.20 mV"),
    ("lp", 500, {"stop": 580e-9}, "window is 280"),
])
def test_rejects(tmp_path, sweep, mode, lo_mhz, change, message):
    print(f"expecting the post script to fail on {mode.upper()} at {lo_mhz} MHz with {change}")
    shutil.copytree(sweep, tmp_path, dirs_exist_ok=True)
    write_point(tmp_path / f"lo_sweep_{mode}_{lo_mhz}.txt", lo_mhz, 10.0, **change)
    code, figures, error = run_post(tmp_path)
    check_one_failed(code, figures, error, mode, lo_mhz, message)


def test_rejects_missing_and_garbled_files(tmp_path, sweep):
    print("expecting failures on a missing file and a garbled file")
    shutil.copytree(sweep, tmp_path, dirs_exist_ok=True)
    (tmp_path / "lo_sweep_ln_2000.txt").unlink()
    code, figures, error = run_post(tmp_path)
    check_one_failed(code, figures, error, "ln", 2000, "missing")

    shutil.copy(sweep / "lo_sweep_ln_2000.txt", tmp_path)
    lines = (tmp_path / "lo_sweep_lp_1400.txt").read_text().splitlines()
    lines[800] = lines[800].replace("e-0", "x-0", 1)
    (tmp_path / "lo_sweep_lp_1400.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_post(tmp_path)
    check_one_failed(code, figures, error, "lp", 1400, "not a number")


def test_no_lowest_gain_with_the_lowest_point_failed(tmp_path, sweep):
    print("failing the LP point at 2 GHz, the lowest, so that no lowest gain may stand")
    shutil.copytree(sweep, tmp_path, dirs_exist_ok=True)
    write_point(tmp_path / "lo_sweep_lp_2000.txt", 2000, 8.5, drift_volts=12e-3)
    code, figures, error = run_post(tmp_path)
    check_one_failed(code, figures, error, "lp", 2000, "has not settled")
    assert figures["gain_lp_1700_db"] == pytest.approx(9.0, abs=0.005)


def test_rejects_no_folder(tmp_path):
    print("expecting a failure with SIGNOFF_DIR empty")
    code, figures, error = run_post_script("jujam.post_lo_sweep", "", SIGNOFF_VDD="1.35")
    assert code == 2 and not figures
