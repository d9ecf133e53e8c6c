# Environment, progress and exit codes of the post scripts

from pathlib import Path

import pytest

from jujam.loop import LoopError
from jujam.post_common import PostError, measure_file, read_directory, read_environment, read_settings, run
from jujam.spectrum import MeasurementError
from jujam.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_read_directory(monkeypatch):
    print("reading a folder, then rejecting a missing and an empty one")
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert read_directory() == "/runs/tt"

    # reject an empty and an unset folder
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(PostError, match="^SIGNOFF_DIR must be set$"):
        read_directory()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(PostError, match="^SIGNOFF_DIR must be set$"):
        read_directory()


def test_read_environment(monkeypatch):
    print("reading a folder and a supply, then rejecting a missing and a garbled supply")
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.35")
    assert read_environment() == ("/runs/tt", 1.35)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(PostError, match="must be set"):
        read_environment()
    for garbled in ("1.3x5", "nan", "inf", "-1.35", "0"):
        monkeypatch.setenv("SIGNOFF_VDD", garbled)
        with pytest.raises(PostError, match="not a supply voltage"):
            read_environment()


def test_read_settings(monkeypatch, capsys):
    print("passing the settings on, then printing a missing folder's error in their place")
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert read_settings(read_directory) == "/runs/tt"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert read_settings(read_directory) is None
    assert capsys.readouterr() == ("", "error: SIGNOFF_DIR must be set\n")


def test_measure_file(capsys):
    print("measuring a case file by name, then failing on a missing and a garbled one")
    capsys.readouterr()
    vectors = measure_file(read_wrdata, CASES, "wrdata_transient.txt", ["time", "i(vdd)"])
    assert vectors["i(vdd)"][2] == pytest.approx(-0.9e-3)
    assert capsys.readouterr().out == "reading wrdata_transient.txt\n"

    # fail on a missing and a garbled file
    with pytest.raises(WaveformError, match="absent.txt: missing"):
        measure_file(read_wrdata, CASES, "absent.txt")
    with pytest.raises(WaveformError, match="not a number"):
        measure_file(read_wrdata, CASES, "wrdata_garbled.txt")


def known_gain(settings, mode):
    """Known figures by mode, or the failure that a mode stands for."""
    failures = {"bad": MeasurementError("zero amplitude, so no gain"), "loop": LoopError("no loop")}
    if mode in failures:
        raise failures[mode]
    print(f"{settings}: {mode}")
    return {"lp": 9.5, "ln": 10.5}[mode]


def report(results):
    for mode, gain in results.items():
        print(f"gain_{mode}_db = {gain:.4f}")


def test_run_prints_every_mode_after_measuring(monkeypatch, capsys):
    print("running two modes with a note: progress first, then the figures, and exit 0")
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert run(read_directory, known_gain, ("lp", "ln"), report, note="figures are known") == 0
    assert capsys.readouterr() == ("figures are known\n/runs/tt: lp\n/runs/tt: ln\n"
                                   "gain_lp_db = 9.5000\ngain_ln_db = 10.5000\n", "")


def test_run_exits_2_on_a_bad_environment(monkeypatch, capsys):
    print("running with a garbled supply: an error line, no note, no measurement, and exit 2")
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.3x5")
    assert run(read_environment, known_gain, ("lp", "ln"), report, note="figures are known") == 2
    assert capsys.readouterr() == ("", "error: SIGNOFF_VDD is '1.3x5', not a supply voltage\n")


def test_run_exits_1_on_a_failed_mode(monkeypatch, capsys):
    print("running with a failing second mode: the first mode's progress, no figure, and exit 1")
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert run(read_directory, known_gain, ("lp", "bad", "ln"), report) == 1
    assert capsys.readouterr() == ("/runs/tt: lp\n", "error: zero amplitude, so no gain\n")


def test_run_catches_only_the_errors_given(monkeypatch):
    print("catching a loop error only when asked to")
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert run(read_directory, known_gain, ("loop",), report, (LoopError,)) == 1
    with pytest.raises(LoopError):
        run(read_directory, known_gain, ("loop",), report)
