# Gain, power and settling measurements, and the conversion post script

import math

import numpy as np
import pytest

from jujam.spectrum import MeasurementError, drift, gain_db, mean, phasor, span_points, supply_power
from tests.post_runner import run_post_script

HEADER = "time v(outp) v(outn) v(rfp) v(rfn) i(vdd)"


def uneven_time(start, stop, seed=1, shortest=2e-12, longest=40e-12):
    """Time points with steps drawn between shortest and longest, ending exactly at stop."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest, longest, int(2.5 * (stop - start) / (shortest + longest)))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - shortest]
    return np.append(time, stop)


def test_phasor_on_uneven_steps():
    print("reading 10 mV at 910 MHz and 30 mV at 10 MHz from uneven steps")
    time = uneven_time(300e-9, 600e-9)
    signal = 0.01 * np.sin(2 * math.pi * 910e6 * time + 0.3) + 0.03 * np.cos(2 * math.pi * 10e6 * time)
    signal += 0.002 * np.sin(2 * math.pi * 900e6 * time) + 0.05
    assert abs(phasor(time, signal, 910e6)) == pytest.approx(0.01, rel=2e-4)
    assert abs(phasor(time, signal, 10e6)) == pytest.approx(0.03, rel=2e-4)
    assert abs(phasor(time, signal, 900e6)) == pytest.approx(0.002, rel=2e-3)
    assert gain_db(time, signal, 10e6, signal, 910e6) == pytest.approx(9.5424, abs=2e-3)


def test_phasor_of_a_sign_swapped_output():
    time = uneven_time(300e-9, 600e-9, seed=2)
    source = 0.01 * np.sin(2 * math.pi * 910e6 * time)
    output = 0.03 * np.sin(2 * math.pi * 10e6 * time)
    forward = gain_db(time, output, 10e6, source, 910e6)
    swapped = gain_db(time, -output, 10e6, source, 910e6)
    assert forward == pytest.approx(swapped, abs=1e-9) == pytest.approx(9.5424, abs=2e-3)


def test_mean_drift_and_power():
    print("checking the span mean, the drift and the supply power")
    time = uneven_time(0, 300e-9, seed=3)
    ramp = 0.6 + 3e-3 * time / 300e-9
    assert mean(time, ramp, 0, 100e-9) == pytest.approx(0.6005, abs=1e-7)
    assert drift(time, ramp, 100e-9) == pytest.approx(2e-3, rel=1e-4)
    assert drift(time, ramp[::-1], 100e-9) == pytest.approx(-2e-3, rel=1e-4)
    current = -1e-3 * (1 + 0.2 * np.sin(2 * math.pi * 900e6 * time))
    assert supply_power(time, current, 1.35) == pytest.approx(1.35e-3, rel=1e-3)
    with pytest.raises(MeasurementError, match="wrong sign"):
        supply_power(time, -current, 1.35)


def test_span_points_add_both_ends():
    print("taking the points of 1.5 to 3 ns from a 1 ns grid, then rejecting an empty and a garbled span")
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert list(span_points(time, 1.5e-9, 3e-9)) == [1.5e-9, 2e-9, 3e-9]
    assert list(span_points(time, 0.0, 4e-9)) == list(time)

    # reject an empty, a reversed and a garbled span
    for start, stop in ((2e-9, 2e-9), (3e-9, 1e-9), (math.nan, 3e-9)):
        with pytest.raises(MeasurementError, match="has no length"):
            span_points(time, start, stop)


def test_rejects_time_running_backwards():
    time = np.array([0.0, 2e-9, 1e-9, 3e-9])
    with pytest.raises(MeasurementError, match="backwards"):
        phasor(time, np.ones(4), 10e6)


# Conversion post script

def write_conversion(path, output=0.03, source=0.01, start=300e-9, stop=600e-9,
                     drift_volts=0.0, current=-1e-3, seed=5, longest=40e-12):
    time = uneven_time(start, stop, seed=seed, longest=longest)
    rf = source * np.sin(2 * math.pi * 910e6 * time)
    out = output * np.sin(2 * math.pi * 10e6 * time + 1.0)
    common = 0.65 + drift_volts * (time - start) / (stop - start)
    supply = current * (1 + 0.3 * np.sin(2 * math.pi * 900e6 * time))
    table = np.column_stack([time, common + out / 2, common - out / 2, 0.6 + rf / 2, 0.6 - rf / 2, supply])
    np.savetxt(path, table, fmt="%.9e", header=HEADER, comments=" ")


def run_post(directory, vdd="1.35"):
    return run_post_script("jujam.post_conversion", directory, SIGNOFF_VDD=vdd)


def test_post_conversion_figures(tmp_path):
    print("running the post script on 9.54 dB in LP and 10.54 dB in LN")
    write_conversion(tmp_path / "conversion_lp.txt", output=0.03, current=-0.8e-3)
    write_conversion(tmp_path / "conversion_ln.txt", output=0.03 * 10 ** (1 / 20), current=-2.5e-3)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["gain_lp_db"] == pytest.approx(9.542, abs=0.005)
    assert figures["gain_ln_db"] == pytest.approx(10.542, abs=0.005)
    assert figures["gain_step_db"] == pytest.approx(1.0, abs=0.002)
    assert figures["power_lp_mw"] == pytest.approx(1.08, rel=2e-3)
    assert figures["power_ln_mw"] == pytest.approx(3.375, rel=2e-3)


def test_post_conversion_step_in_the_other_order(tmp_path):
    write_conversion(tmp_path / "conversion_lp.txt", output=0.03 * 10 ** (1 / 20))
    write_conversion(tmp_path / "conversion_ln.txt", output=0.03 * 10 ** (-0.5 / 20))
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["gain_lp_db"] - figures["gain_ln_db"] == pytest.approx(1.5, abs=0.002)
    assert figures["gain_step_db"] == pytest.approx(1.5, abs=0.002)


@pytest.mark.parametrize("change, message", [
    ({"stop": 580e-9}, "window is 280"),
    ({"drift_volts": 3.3e-3}, "moves 2.20 mV"),
    ({"drift_volts": -3.3e-3}, "moves -2.20 mV"),
    ({"longest": 120e-12}, "too coarse"),
    ({"current": 1e-3}, "wrong sign"),
])
def test_post_conversion_rejects(tmp_path, change, message):
    print(f"expecting the post script to fail on {change}")
    write_conversion(tmp_path / "conversion_lp.txt")
    write_conversion(tmp_path / "conversion_ln.txt", **change)
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_post_conversion_passes_a_small_drift(tmp_path):
    write_conversion(tmp_path / "conversion_lp.txt", drift_volts=2.9e-3)
    write_conversion(tmp_path / "conversion_ln.txt", drift_volts=-2.9e-3)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error


def test_post_conversion_rejects_bad_files(tmp_path):
    print("expecting failures on a missing file, a garbled file and no supply voltage")
    write_conversion(tmp_path / "conversion_lp.txt")
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and "missing" in error

    text = (tmp_path / "conversion_lp.txt").read_text().splitlines()
    text[500] = text[500].replace("e-0", "x-0", 1)
    (tmp_path / "conversion_ln.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures and "not a number" in error

    write_conversion(tmp_path / "conversion_ln.txt")
    code, figures, error = run_post(tmp_path, vdd="")
    assert code != 0 and not figures
