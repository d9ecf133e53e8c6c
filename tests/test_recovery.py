# Recovery measurements, and the LO-stopped, IREF-absent and compression post scripts

import math

import numpy as np
import pytest

from jujam.recovery import (compression_point, cut, farthest, first_crossing, gated_spans, largest_change,
                            moving_mean, settle_time, window_amplitude, window_drift, window_gain)
from jujam.spectrum import MeasurementError
from jujam.two_tone import available_dbm
from tests.post_runner import run_post_script

LO = 900e6
RF = 910e6
IF = 10e6
STEP = 50e-12


def uneven_time(start, stop, seed=1, shortest=5e-12, longest=50e-12):
    """Time points with steps drawn between shortest and longest, ending exactly at stop."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest, longest, int(2.5 * (stop - start) / (shortest + longest)))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - shortest]
    return np.append(time, stop)


def even_time(record):
    return np.arange(round(record / STEP) + 1) * STEP


def decay(time, start, size, constant):
    """size exp(-(t - start)/constant) from start on, and 0 before."""
    return np.where(time >= start, size * np.exp(-np.clip(time - start, 0, None) / constant), 0.0)


def settled(constant, size, tolerance=2e-3):
    """Time in ns for size exp(-t/constant) to fall to tolerance, read through the posts' 20-period mean."""
    half = 10 / LO / constant
    return constant * math.log(abs(size) * math.sinh(half) / half / tolerance) * 1e9


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.9e", header=" ".join(names),
               comments=" ")


# Shared helpers

def test_cut_interpolates_both_ends():
    print("cutting a ramp between two points of an uneven scale")
    time = uneven_time(0, 100e-9)
    span, values = cut(time, 2.0 * time / 1e-9, 10.0123e-9, 60.0456e-9)
    assert span[0] == 10.0123e-9 and span[-1] == 60.0456e-9
    assert values[0] == pytest.approx(20.0246) and values[-1] == pytest.approx(120.0912)
    with pytest.raises(MeasurementError, match="outside"):
        cut(time, time, 50e-9, 120e-9)


def test_moving_mean_removes_the_lo_ripple():
    print("averaging a ramp with 10 mV of LO ripple over one LO period")
    time = uneven_time(0, 100e-9, seed=2)
    values = 0.6 + 1e6 * time + 0.01 * np.sin(2 * math.pi * LO * time + 0.4)
    centre, smooth = moving_mean(time, values, 1 / LO)
    assert centre[0] >= 0.5 / LO and centre[-1] <= 100e-9 - 0.5 / LO
    assert np.max(np.abs(smooth - (0.6 + 1e6 * centre))) < 2e-5


@pytest.mark.parametrize("size", [0.05, -0.05])
def test_settle_time_of_an_exponential(size):
    # 50 mV decaying with 40 ns reaches 2 mV after 40 ln 25 = 128.76 ns
    print(f"settling of {size * 1e3:+.0f} mV with 40 ns")
    time = uneven_time(0, 1e-6, seed=3)
    values = 0.66 + decay(time, 200e-9, size, 40e-9)
    assert settle_time(time, values, 200e-9, 1e-6, 0.66, 2e-3) == pytest.approx(40e-9 * math.log(25), abs=0.1e-9)


def test_settle_time_counts_a_late_excursion():
    time = uneven_time(0, 1e-6, seed=4)
    values = 0.66 + decay(time, 200e-9, 0.05, 40e-9) - decay(time, 600e-9, 0.01, 10e-9)
    assert settle_time(time, values, 200e-9, 1e-6, 0.66, 2e-3) == pytest.approx(400e-9 + 10e-9 * math.log(5),
                                                                                  abs=0.1e-9)


def test_settle_time_holds_the_range_too():
    print("settling into 0.5 to 0.8 V as well as 2 mV")
    time = uneven_time(0, 1e-6, seed=5)
    # within 2 mV of 0.81 V but above 0.8 V: never settled
    values = 0.81 + decay(time, 100e-9, 0.3, 100e-9)
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(time, values, 100e-9, 1e-6, 0.81, 2e-3, 0.5, 0.8)
    # the range alone, from above and from below: 0.3 e^(-x/100 ns) = 0.1 at 100 ln 3 ns
    values = 0.7 + decay(time, 100e-9, 0.3, 100e-9)
    assert settle_time(time, values, 100e-9, 1e-6, 0.7, 1.0, 0.5, 0.8) == pytest.approx(100e-9 * math.log(3),
                                                                                        abs=0.1e-9)
    values = 0.6 - decay(time, 100e-9, 0.3, 100e-9)
    assert settle_time(time, values, 100e-9, 1e-6, 0.6, 1.0, 0.5, 0.8) == pytest.approx(100e-9 * math.log(3),
                                                                                        abs=0.1e-9)


def test_settle_time_of_values_that_never_leave():
    time = uneven_time(0, 1e-6, seed=6)
    assert settle_time(time, 0.66 + 1e-3 * np.sin(1e7 * time), 100e-9, 1e-6, 0.66, 2e-3) == 0.0


def test_settle_time_fails_when_still_outside():
    time = uneven_time(0, 1e-6, seed=7)
    values = 0.66 + decay(time, 200e-9, 0.05, 400e-9)
    with pytest.raises(MeasurementError, match="still outside"):
        settle_time(time, values, 200e-9, 1e-6, 0.66, 2e-3)


def test_gated_spans_and_their_instants():
    print("finding two LO stops in the gate")
    time = uneven_time(0, 7e-6, seed=8, shortest=20e-12)
    gate = np.ones_like(time)
    for stop, restart in ((600.2e-9, 2600.2e-9), (3800.8e-9, 5800.8e-9)):
        gate = np.where((time > stop) & (time < restart), 0.0, gate)
    spans = gated_spans(time, gate)
    assert len(spans) == 2
    for (stop, restart), (expected_stop, expected_restart) in zip(spans, ((600.2e-9, 2600.2e-9),
                                                                          (3800.8e-9, 5800.8e-9))):
        assert abs(stop - expected_stop) < 50e-12 and abs(restart - expected_restart) < 50e-12
    with pytest.raises(MeasurementError, match="start and end"):
        gated_spans(time, 1 - gate)


def test_first_crossing_of_a_ramp():
    time = uneven_time(0, 2e-6, seed=9)
    current = np.clip((time - 1.5e-6) / 100e-9, 0, 1) * 10e-6
    assert first_crossing(time, current, 0.1e-6) == pytest.approx(1.501e-6, abs=1e-12)
    with pytest.raises(MeasurementError, match="already"):
        first_crossing(time, current + 1e-6, 0.1e-6)
    with pytest.raises(MeasurementError, match="never"):
        first_crossing(time, current, 20e-6)


@pytest.mark.parametrize("values, centre, expected", [
    ([0.60, 0.74], 0.65, 0.74),
    ([0.74, 0.60], 0.65, 0.74),
    ([0.55, 0.74], 0.65, 0.55),
    ([0.74, 0.55], 0.65, 0.55),
])
def test_farthest_in_both_orders(values, centre, expected):
    assert farthest(values, centre) == expected


@pytest.mark.parametrize("changes, expected", [([-0.5, 0.2], -0.5), ([0.2, -0.5], -0.5), ([0.3, -0.1], 0.3),
                                               ([-0.1, 0.3], 0.3)])
def test_largest_change_keeps_its_sign(changes, expected):
    assert largest_change(changes) == expected


def test_compression_point_interpolates():
    print("interpolating the 1 dB point between 1 dB steps")
    levels = [-22, -20, -18, -17, -16, -15, -14, -12]
    # 0.25 dB a dB above -19.4 dBm: 1 dB down at -15.4 dBm
    gains = [10.0 - max(0.0, 0.25 * (level + 19.4)) for level in levels]
    assert compression_point(levels, gains, 10.0) == pytest.approx(-15.4, abs=1e-9)
    # gain expansion first
    gains[1] = 10.3
    assert compression_point(levels, gains, 10.0) == pytest.approx(-15.4, abs=1e-9)


def test_compression_point_fails_outside_the_sweep():
    with pytest.raises(MeasurementError, match="falls only"):
        compression_point([-20, -10, 0], [10.0, 9.8, 9.2], 10.0)
    with pytest.raises(MeasurementError, match="already"):
        compression_point([-20, -10, 0], [8.5, 8.0, 7.0], 10.0)
    with pytest.raises(MeasurementError, match="rise"):
        compression_point([-10, -20, 0], [10.0, 9.0, 8.0], 10.0)


def test_window_gain_amplitude_and_drift():
    print("reading a 300 ns window of a longer record")
    time = uneven_time(0, 1e-6, seed=10)
    source = 0.01 * np.sin(2 * math.pi * RF * time)
    output = np.where(time < 500e-9, 0.01, 0.03) * np.sin(2 * math.pi * IF * time + 1.0)
    assert window_gain(time, output, source, 600e-9, 900e-9, IF, RF) == pytest.approx(9.5424, abs=2e-3)
    assert window_amplitude(time, output, 100e-9, 400e-9, IF) == pytest.approx(0.01, rel=1e-3)
    ramp = 0.66 + 3e-3 * time / 300e-9
    assert window_drift(time, ramp, 600e-9, 900e-9, 100e-9) == pytest.approx(2e-3, rel=1e-4)
    assert window_drift(time, ramp, 600e-9, 800e-9, 100e-9) == pytest.approx(1e-3, rel=1e-4)
    with pytest.raises(MeasurementError, match="two periods"):
        window_drift(time, ramp, 600e-9, 750e-9, 100e-9)


# LO-stopped post script

LO_STOPS = ((540.25 / LO, 2340.25 / LO), (3420.75 / LO, 5220.75 / LO))


def write_lo_stopped(path, shifts=(-0.06, 0.08), constants=(20e-9, 40e-9), changes=(-0.5, 0.2),
                     states=("high", "low"), record=7e-6, vdd=1.35):
    """LO stopped twice; the common mode moves by each shift while stopped and decays back with each constant."""
    time = even_time(record)
    running = np.mod(time * LO, 1.0) < 0.5
    lop = np.where(running, vdd, 0.0)
    gate = np.ones_like(time)
    common = np.full_like(time, 0.66)
    amplitude = np.full_like(time, 0.03)
    for (stop, restart), shift, constant, change, state in zip(LO_STOPS, shifts, constants, changes, states):
        stopped = (time > stop) & (time < restart)
        gate[stopped] = 0.0
        lop[stopped] = vdd if state == "high" else 0.0
        amplitude[stopped] = 0.0
        amplitude[time >= restart] = 0.03 * 10 ** (change / 20)
        # move while stopped, then decay back from where the stop left it
        moved = shift * (1 - np.exp(-(time - stop) / 30e-9))
        common = np.where(stopped, 0.66 + moved, common)
        common = np.where(time >= restart, 0.66 + decay(time, restart, shift * (1 - math.exp(-(restart - stop) / 30e-9)),
                                                          constant), common)
    output = amplitude * np.sin(2 * math.pi * IF * time + 1.0)
    source = 0.01 * np.sin(2 * math.pi * RF * time)
    write(path, {"time": time, "v(outp)": common + output / 2, "v(outn)": common - output / 2,
                 "v(rfp)": 0.6 + source / 2, "v(rfn)": 0.6 - source / 2, "v(lop)": lop, "v(lon)": vdd - lop,
                 "v(lo_run)": gate})


@pytest.fixture(scope="module")
def lo_stopped_runs(tmp_path_factory):
    print("writing the LO-stopped records")
    directory = tmp_path_factory.mktemp("lo_stopped")
    write_lo_stopped(directory / "lo_stopped_lp.txt")
    write_lo_stopped(directory / "lo_stopped_ln.txt", shifts=(0.085, -0.11), constants=(60e-9, 10e-9),
                     changes=(0.1, -0.05))
    return directory


def test_post_lo_stopped_figures(lo_stopped_runs):
    print("running the LO-stopped post script")
    code, figures, error = run_post_script("jujam.post_lo_stopped", lo_stopped_runs, SIGNOFF_VDD="1.35")
    assert code == 0, error
    assert figures["gain_lp_db"] == pytest.approx(9.5424, abs=3e-3)
    assert figures["vcm_running_lp_v"] == pytest.approx(0.66, abs=1e-5)

    # extremes while stopped
    assert figures["vcm_min_lp_lop_high_v"] == pytest.approx(0.60, abs=1e-3)
    assert figures["vcm_max_lp_lop_high_v"] == pytest.approx(0.66, abs=1e-3)
    assert figures["vcm_min_lp_lop_low_v"] == pytest.approx(0.66, abs=1e-3)
    assert figures["vcm_max_lp_lop_low_v"] == pytest.approx(0.74, abs=1e-3)
    assert figures["vcm_max_ln_lop_high_v"] == pytest.approx(0.745, abs=1e-3)
    assert figures["vcm_min_ln_lop_low_v"] == pytest.approx(0.55, abs=1e-3)

    # highest after each restart, from where the stop left it
    assert figures["vcm_restart_lp_lop_high_v"] == pytest.approx(0.66, abs=1e-3)
    assert figures["vcm_restart_lp_lop_low_v"] == pytest.approx(0.74, abs=2e-3)

    # settling from the restart
    assert figures["settle_lp_lop_high_ns"] == pytest.approx(settled(20e-9, 0.06), abs=0.3)
    assert figures["settle_lp_lop_low_ns"] == pytest.approx(settled(40e-9, 0.08), abs=0.3)
    assert figures["settle_ln_lop_high_ns"] == pytest.approx(settled(60e-9, 0.085), abs=0.3)
    assert figures["settle_ln_lop_low_ns"] == pytest.approx(settled(10e-9, 0.11), abs=0.3)

    # gain after each restart
    assert figures["gain_change_lp_lop_high_db"] == pytest.approx(-0.5, abs=3e-3)
    assert figures["gain_change_lp_lop_low_db"] == pytest.approx(0.2, abs=3e-3)
    assert figures["gain_change_ln_lop_high_db"] == pytest.approx(0.1, abs=3e-3)

    # worst over modes and stops
    assert figures["vcm_stopped_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(settled(60e-9, 0.085), abs=0.3)
    assert figures["gain_change_db"] == pytest.approx(-0.5, abs=3e-3)


def test_post_lo_stopped_worst_in_the_other_order(lo_stopped_runs, tmp_path):
    print("swapping the modes' records, so that each worst value comes from the other mode")
    (tmp_path / "lo_stopped_lp.txt").write_bytes((lo_stopped_runs / "lo_stopped_ln.txt").read_bytes())
    (tmp_path / "lo_stopped_ln.txt").write_bytes((lo_stopped_runs / "lo_stopped_lp.txt").read_bytes())
    code, figures, error = run_post_script("jujam.post_lo_stopped", tmp_path, SIGNOFF_VDD="1.35")
    assert code == 0, error
    assert figures["vcm_min_lp_lop_low_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["vcm_stopped_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(settled(60e-9, 0.085), abs=0.3)
    assert figures["gain_change_db"] == pytest.approx(-0.5, abs=3e-3)


@pytest.mark.parametrize("change, message", [
    ({"states": ("low", "high")}, "stop 1 holds lop_low, expected lop_high"),
    ({"states": ("high", "high")}, "stop 2 holds lop_high, expected lop_low"),
    ({"constants": (20e-9, 600e-9)}, "still outside"),
    ({"record": 6.5e-6}, "window is 6500"),
])
def test_post_lo_stopped_rejects(lo_stopped_runs, tmp_path, change, message):
    print(f"expecting the LO-stopped post script to fail on {change}")
    (tmp_path / "lo_stopped_lp.txt").write_bytes((lo_stopped_runs / "lo_stopped_lp.txt").read_bytes())
    write_lo_stopped(tmp_path / "lo_stopped_ln.txt", **change)
    code, figures, error = run_post_script("jujam.post_lo_stopped", tmp_path, SIGNOFF_VDD="1.35")
    assert code != 0 and not figures
    assert message in error


def test_post_lo_stopped_rejects_bad_files(lo_stopped_runs, tmp_path):
    print("expecting failures on a missing file, a garbled file and no supply voltage")
    (tmp_path / "lo_stopped_lp.txt").write_bytes((lo_stopped_runs / "lo_stopped_lp.txt").read_bytes())
    code, figures, error = run_post_script("jujam.post_lo_stopped", tmp_path, SIGNOFF_VDD="1.35")
    assert code != 0 and not figures and "missing" in error

    text = (lo_stopped_runs / "lo_stopped_ln.txt").read_text().splitlines()
    text[700] = text[700].replace("e-0", "x-0", 1)
    (tmp_path / "lo_stopped_ln.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run_post_script("jujam.post_lo_stopped", tmp_path, SIGNOFF_VDD="1.35")
    assert code != 0 and not figures and "not a number" in error

    (tmp_path / "lo_stopped_ln.txt").write_bytes((lo_stopped_runs / "lo_stopped_ln.txt").read_bytes())
    code, figures, error = run_post_script("jujam.post_lo_stopped", tmp_path, SIGNOFF_VDD="")
    assert code != 0 and not figures


# IREF-absent post script

RETURN = 1.5e-6 + 1e-9


def write_iref_absent(path, absent_common=1.34, final=0.66, constant=200e-9, change=-0.3, supply=470e-6,
                      iref=10e-6, record=6.5e-6):
    """IREF returns over 100 ns from 1.5 us; the common mode decays to final with the constant."""
    time = even_time(record)
    current = np.clip((time - 1.5e-6) / 100e-9, 0, 1) * iref
    back = time >= RETURN
    common = np.where(back, final + decay(time, RETURN, absent_common - final, constant), absent_common)
    amplitude = np.where(back, 0.03 * np.where(time < 5e-6, 10 ** (change / 20), 1.0), 0.0)
    output = amplitude * np.sin(2 * math.pi * IF * time + 1.0)
    source = 0.01 * np.sin(2 * math.pi * RF * time)
    drawn = np.where(back, 700e-6, supply)
    write(path, {"time": time, "v(outp)": common + output / 2, "v(outn)": common - output / 2,
                 "v(rfp)": 0.6 + source / 2, "v(rfn)": 0.6 - source / 2, "i(vdd)": -drawn, "i(vmeter)": current})


def write_iref_present(path, common=0.66, output=0.03):
    time = 300e-9 + even_time(300e-9)
    signal = output * np.sin(2 * math.pi * IF * time + 1.0)
    source = 0.01 * np.sin(2 * math.pi * RF * time)
    write(path, {"time": time, "v(outp)": common + signal / 2, "v(outn)": common - signal / 2,
                 "v(rfp)": 0.6 + source / 2, "v(rfn)": 0.6 - source / 2, "i(vdd)": np.full_like(time, -700e-6),
                 "i(vmeter)": np.full_like(time, 10e-6)})


@pytest.fixture(scope="module")
def iref_runs(tmp_path_factory):
    print("writing the IREF records")
    directory = tmp_path_factory.mktemp("iref_absent")
    write_iref_absent(directory / "iref_absent_lp.txt")
    write_iref_absent(directory / "iref_absent_ln.txt", absent_common=1.30, final=0.67, constant=300e-9,
                      change=-0.1, supply=1270e-6)
    write_iref_present(directory / "iref_present_lp.txt")
    write_iref_present(directory / "iref_present_ln.txt", common=0.67, output=0.03 * 10 ** (0.5 / 20))
    return directory


def copy_runs(source, target, names):
    for name in names:
        (target / name).write_bytes((source / name).read_bytes())


IREF_FILES = ("iref_absent_lp.txt", "iref_absent_ln.txt", "iref_present_lp.txt", "iref_present_ln.txt")


def test_post_iref_absent_figures(iref_runs):
    print("running the IREF post script")
    code, figures, error = run_post_script("jujam.post_iref_absent", iref_runs)
    assert code == 0, error

    # state with IREF absent
    assert figures["outp_absent_lp_v"] == pytest.approx(1.34, abs=1e-5)
    assert figures["vcm_absent_ln_v"] == pytest.approx(1.30, abs=1e-5)
    assert figures["supply_absent_lp_ua"] == pytest.approx(470, abs=0.01)
    assert figures["supply_absent_ln_ua"] == pytest.approx(1270, abs=0.01)

    # settling from the return at 1.501 us
    assert figures["settle_lp_us"] == pytest.approx(settled(200e-9, 0.68) / 1e3, abs=3e-4)
    assert figures["settle_ln_us"] == pytest.approx(settled(300e-9, 0.63) / 1e3, abs=3e-4)
    assert figures["vcm_final_ln_v"] == pytest.approx(0.67, abs=1e-5)
    assert figures["vcm_lowest_lp_v"] == pytest.approx(0.66, abs=1e-4)

    # gain after settling against the reference run
    assert figures["gain_lp_db"] == pytest.approx(9.5424, abs=3e-3)
    assert figures["gain_ln_db"] == pytest.approx(10.0424, abs=3e-3)
    assert figures["gain_change_lp_db"] == pytest.approx(-0.3, abs=3e-3)
    assert figures["gain_change_ln_db"] == pytest.approx(-0.6, abs=3e-3)
    assert figures["gain_after_ln_db"] == pytest.approx(9.4424, abs=3e-3)

    # worst over the modes
    assert figures["settle_us"] == pytest.approx(figures["settle_ln_us"], abs=1e-9)
    assert figures["gain_after_db"] == pytest.approx(9.2424, abs=3e-3)
    assert figures["gain_change_db"] == pytest.approx(-0.6, abs=3e-3)


def test_post_iref_absent_worst_in_the_other_order(iref_runs, tmp_path):
    print("giving LP the slower common mode and LN the lower gain after it")
    write_iref_absent(tmp_path / "iref_absent_lp.txt", constant=350e-9, change=-0.1)
    write_iref_absent(tmp_path / "iref_absent_ln.txt", final=0.67, constant=100e-9, change=-0.8)
    copy_runs(iref_runs, tmp_path, ("iref_present_lp.txt", "iref_present_ln.txt"))
    code, figures, error = run_post_script("jujam.post_iref_absent", tmp_path)
    assert code == 0, error
    assert figures["settle_us"] == pytest.approx(settled(350e-9, 0.68) / 1e3, abs=3e-4)
    assert figures["gain_change_db"] == pytest.approx(-1.3, abs=3e-3)
    assert figures["gain_after_db"] == pytest.approx(8.7424, abs=3e-3)


@pytest.mark.parametrize("change, message", [
    ({"final": 0.45}, "still outside"),
    ({"constant": 1.5e-6}, "still outside"),
    ({"iref": -10e-6}, "not into the pin"),
    ({"supply": -470e-6}, "wrong sign"),
    ({"record": 6e-6}, "window is 6000"),
])
def test_post_iref_absent_rejects(iref_runs, tmp_path, change, message):
    print(f"expecting the IREF post script to fail on {change}")
    copy_runs(iref_runs, tmp_path, ("iref_absent_ln.txt", "iref_present_lp.txt", "iref_present_ln.txt"))
    write_iref_absent(tmp_path / "iref_absent_lp.txt", **change)
    if "final" in change:
        write_iref_present(tmp_path / "iref_present_lp.txt", common=0.45)
    code, figures, error = run_post_script("jujam.post_iref_absent", tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_post_iref_absent_rejects_iref_never_absent(iref_runs, tmp_path):
    copy_runs(iref_runs, tmp_path, IREF_FILES)
    text = (tmp_path / "iref_absent_lp.txt").read_text().splitlines()
    rows = [text[0]] + [" ".join(line.split()[:-1] + ["1.000000000e-05"]) for line in text[1:]]
    (tmp_path / "iref_absent_lp.txt").write_text("\n".join(rows) + "\n")
    code, figures, error = run_post_script("jujam.post_iref_absent", tmp_path)
    assert code != 0 and not figures and "already" in error


def test_post_iref_absent_rejects_bad_files(iref_runs, tmp_path):
    print("expecting failures on a missing and a garbled file")
    copy_runs(iref_runs, tmp_path, IREF_FILES[:3])
    code, figures, error = run_post_script("jujam.post_iref_absent", tmp_path)
    assert code != 0 and not figures and "missing" in error

    text = (iref_runs / "iref_present_ln.txt").read_text().splitlines()
    text[300] = text[300].replace("e-0", "x-0", 1)
    (tmp_path / "iref_present_ln.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run_post_script("jujam.post_iref_absent", tmp_path)
    assert code != 0 and not figures and "not a number" in error


# Compression post script

LEVELS = tuple(range(-40, -19, 2)) + tuple(range(-19, -12)) + tuple(range(-12, 1, 2))
FALL = 600e-9 + len(LEVELS) * 250e-9


def write_compression(path, gain=11.0, knee=-19.4, slope=0.25, recovery=0.03, bump=0.1, constant=50e-9,
                      level_error=0.0, droop=0.0):
    """Staircase whose gain falls slope dB a dB above the knee, so 1 dB down at knee + 1/slope.

    The pins lose droop dB against the EMF from -40 to 0 dBm.
    """
    time = even_time(FALL + 1e-6)
    emf = np.full_like(time, 10e-3)
    loss = np.zeros_like(time)
    pin_loss = np.zeros_like(time)
    for number, level in enumerate(LEVELS):
        inside = (time >= 600e-9 + number * 250e-9) & (time < 600e-9 + (number + 1) * 250e-9)
        emf[inside] = math.sqrt(1.6 * 10 ** ((level + level_error) / 10))
        loss[inside] = max(0.0, slope * (level - knee))
        pin_loss[inside] = droop * (level + 40) / 40
    loss[time >= FALL] = -recovery
    source = emf * np.sin(2 * math.pi * RF * time)
    pin = 0.99 * 10 ** (-pin_loss / 20) * source
    output = emf * 0.99 * 10 ** ((gain - loss - pin_loss) / 20) * np.sin(2 * math.pi * IF * time + 1.0)
    common = 0.66 + decay(time, FALL, bump, constant)
    write(path, {"time": time, "v(outp)": common + output / 2, "v(outn)": common - output / 2,
                 "v(rfp)": 0.6 + pin / 2, "v(rfn)": 0.6 - pin / 2, "v(rfp_source)": 0.6 + source / 2,
                 "v(rfn_source)": 0.6 - source / 2})


@pytest.fixture(scope="module")
def compression_runs(tmp_path_factory):
    print("writing the compression records")
    directory = tmp_path_factory.mktemp("compression")
    write_compression(directory / "compression_lp.txt")
    write_compression(directory / "compression_ln.txt", gain=12.0, knee=-18.0, slope=0.4, recovery=-0.05,
                      bump=-0.12, constant=80e-9)
    return directory


def test_post_compression_figures(compression_runs):
    print("running the compression post script")
    code, figures, error = run_post_script("jujam.post_compression", compression_runs)
    assert code == 0, error
    assert figures["gain_lp_db"] == pytest.approx(11.0, abs=3e-3)
    assert figures["gain_ln_db"] == pytest.approx(12.0, abs=3e-3)
    assert figures["p1db_lp_dbm"] == pytest.approx(-15.4, abs=0.02)
    assert figures["p1db_ln_dbm"] == pytest.approx(-15.5, abs=0.02)
    assert figures["loss_top_lp_db"] == pytest.approx(0.25 * 19.4, abs=5e-3)
    assert figures["vcm_peak_lp_v"] == pytest.approx(0.76, abs=2e-3)
    assert figures["vcm_peak_ln_v"] == pytest.approx(0.54, abs=2e-3)
    assert figures["settle_lp_ns"] == pytest.approx(settled(50e-9, 0.1), abs=0.3)
    assert figures["settle_ln_ns"] == pytest.approx(settled(80e-9, 0.12), abs=0.3)
    assert figures["recovery_lp_db"] == pytest.approx(0.03, abs=3e-3)
    assert figures["recovery_ln_db"] == pytest.approx(-0.05, abs=3e-3)
    assert figures["pin_spread_lp_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["p1db_dbm"] == pytest.approx(-15.5, abs=0.02)
    assert figures["recovery_db"] == pytest.approx(-0.05, abs=3e-3)


def test_post_compression_worst_in_the_other_order(compression_runs, tmp_path):
    print("giving LP the lower compression point and the larger recovery error")
    write_compression(tmp_path / "compression_lp.txt", knee=-21.0, slope=0.5, recovery=0.08, droop=0.3)
    (tmp_path / "compression_ln.txt").write_bytes((compression_runs / "compression_ln.txt").read_bytes())
    code, figures, error = run_post_script("jujam.post_compression", tmp_path)
    assert code == 0, error
    assert figures["p1db_dbm"] == pytest.approx(-19.0, abs=0.02)
    assert figures["recovery_db"] == pytest.approx(0.08, abs=3e-3)
    assert figures["pin_spread_lp_db"] == pytest.approx(0.3, abs=2e-3)
    assert figures["pin_spread_ln_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"slope": 0.02}, "falls only"),
    ({"level_error": 0.2}, "not -40.00 dBm"),
    ({"constant": 500e-9}, "still outside"),
])
def test_post_compression_rejects(compression_runs, tmp_path, change, message):
    print(f"expecting the compression post script to fail on {change}")
    (tmp_path / "compression_lp.txt").write_bytes((compression_runs / "compression_lp.txt").read_bytes())
    write_compression(tmp_path / "compression_ln.txt", **change)
    code, figures, error = run_post_script("jujam.post_compression", tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_post_compression_rejects_bad_files(compression_runs, tmp_path):
    print("expecting failures on a missing and a garbled file")
    (tmp_path / "compression_ln.txt").write_bytes((compression_runs / "compression_ln.txt").read_bytes())
    code, figures, error = run_post_script("jujam.post_compression", tmp_path)
    assert code != 0 and not figures and "missing" in error

    text = (compression_runs / "compression_lp.txt").read_text().splitlines()
    text[900] = text[900].replace("e-0", "x-0", 1)
    (tmp_path / "compression_lp.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run_post_script("jujam.post_compression", tmp_path)
    assert code != 0 and not figures and "not a number" in error


def test_available_power_of_the_staircase():
    # 10 mV peak from 200 ohm is -42.04 dBm; 1.265 V is 0 dBm
    assert available_dbm(10e-3) == pytest.approx(-42.04, abs=0.01)
    assert available_dbm(math.sqrt(1.6)) == pytest.approx(0.0, abs=1e-9)
