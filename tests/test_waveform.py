# Waveform file readers

from pathlib import Path

import numpy as np
import pytest

from jujam.waveform import WaveformError, check_sampling, read_plot, read_raw, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_wrdata_transient():
    print("reading a three-point wrdata transient")
    vectors = read_wrdata(CASES / "wrdata_transient.txt", ["time", "v(outp)", "i(vdd)"])
    assert list(vectors) == ["time", "v(outp)", "v(outn)", "i(vdd)"]
    assert vectors["time"][1] == pytest.approx(300.005e-9)
    assert vectors["v(outn)"][2] == pytest.approx(0.638)
    assert vectors["i(vdd)"][2] == pytest.approx(-0.9e-3)


def test_wrdata_complex_columns():
    print("reading an AC wrdata file, real and imaginary columns")
    vectors = read_wrdata(CASES / "wrdata_ac.txt")
    assert vectors["v(outp)"][0] == pytest.approx(2.5 - 1.25j)
    assert abs(vectors["v(outp)"][0] / vectors["v(gp)"][0]) == pytest.approx(5.5901699)


@pytest.mark.parametrize("case, message", [
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_no_names.txt", "wr_vecnames"),
    ("wrdata_many_scales.txt", "wr_singlescale"),
    ("absent.txt", "missing"),
])
def test_wrdata_rejects(case, message):
    print(f"rejecting {case}")
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / case)


def test_wrdata_names_a_missing_vector():
    with pytest.raises(WaveformError, match="v\\(rfp\\)"):
        read_wrdata(CASES / "wrdata_transient.txt", ["time", "v(rfp)"])


def test_raw_two_plots():
    print("reading an ASCII raw file with an AC and a transient plot")
    plots = read_raw(CASES / "raw_ac_and_transient.raw.txt")
    assert [name for name, _ in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0][1]["v(g)"][0] == pytest.approx(0.6 - 0.8j)
    transient = read_plot(CASES / "raw_ac_and_transient.raw.txt", "Transient Analysis", ["i(vdd)"])
    assert np.allclose(transient["time"], [1e-9, 1.5e-9, 2.5e-9])
    assert np.allclose(transient["i(vdd)"], [-2e-4, -2.5e-4, -3e-4])


def test_raw_rejects(tmp_path):
    print("rejecting a raw file cut short, a missing plot, a binary file and a missing file")
    with pytest.raises(WaveformError, match="cut short"):
        read_raw(CASES / "raw_cut_short.raw.txt")
    with pytest.raises(WaveformError, match="0 plots"):
        read_plot(CASES / "raw_ac_and_transient.raw.txt", "Noise Spectral Density Curves")
    binary = tmp_path / "binary.raw"
    binary.write_bytes(b"Title: x\nPlotname: Transient Analysis\nBinary:\n\x00\x01")
    with pytest.raises(WaveformError, match="binary"):
        read_raw(binary)
    with pytest.raises(WaveformError, match="missing"):
        read_raw(tmp_path / "absent.raw")


def test_sampling_passes_a_full_window():
    print("checking a 300 ns window in 10 ps steps")
    time = np.linspace(300e-9, 600e-9, 30001)
    check_sampling("case", time, 300e-9, 50e-12)


@pytest.mark.parametrize("stop, message", [
    (450e-9, "window is 150.00 ns, not 300 ns"),
    (900e-9, "window is 600.00 ns, not 300 ns"),
])
def test_sampling_rejects_a_wrong_window(stop, message):
    print(f"expecting a window ending at {stop * 1e9:.0f} ns to fail")
    time = np.linspace(300e-9, stop, 30001)
    with pytest.raises(WaveformError, match=message):
        check_sampling("case", time, 300e-9, 50e-12)


@pytest.mark.parametrize("where", [1, 29999])
def test_sampling_rejects_one_long_step(where):
    print(f"expecting one 100 ps step after point {where} to fail")
    time = np.linspace(300e-9, 600e-9, 30001)
    time[where + 1:] += 90e-12
    with pytest.raises(WaveformError, match="time step of 100 ps is too coarse, longer than 50 ps"):
        check_sampling("case", time, 300e-9, 50e-12)
