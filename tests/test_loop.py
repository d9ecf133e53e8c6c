# Loop gain, phase and gain margins and the cmfb post

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from jujam.loop import (LoopError, NoCrossing, gain_margin, loop_phase_deg, middlebrook, phase_crossings, phase_margin,
                        unity_crossings)
from jujam.waveform import read_wrdata
from tests.post_runner import run_post_script

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, gain=1000.0, first=1e5, second=40e6):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(gain=1000.0, first=1e5, second=40e6):
    """Unity-gain frequency and margin of two_pole, solved by hand."""
    # |T|^2 = 1 is a quadratic in x = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    x = (-b + math.sqrt(b * b + 4 * a * (gain * gain - 1))) / (2 * a)
    ugf = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))
    return ugf, margin


def three_pole(frequency, gain=2.0, pole=10e6):
    """Three equal poles: the phase is -180 degrees at sqrt(3) times the pole, where |T| is gain/8."""
    s = 2j * np.pi * np.asarray(frequency)
    return gain / (1 + s / (2 * np.pi * pole)) ** 3


def injections(t, ratio):
    """Tv and Ti of a loop T broken where Zs/Zl = ratio (driver over load)."""
    forward = t * (1 + ratio)
    return forward + ratio, (forward + 1) / ratio


def test_two_pole_answer_is_right():
    print("checking the hand solution of the two-pole loop")
    ugf, margin = two_pole_answer()
    assert abs(two_pole(ugf)) == pytest.approx(1, rel=1e-9)
    assert margin == pytest.approx(180 + math.degrees(np.angle(two_pole(ugf))), abs=1e-9)


def test_middlebrook_recovers_the_loop():
    print("combining synthetic injections with a driver-to-load ratio that changes with frequency")
    frequency = np.logspace(3, 10, 141)
    t = two_pole(frequency)
    ratio = 3.0 * (1 + 2j * frequency / 1e7)
    tv, ti = injections(t, ratio)
    assert np.allclose(middlebrook(tv, ti), t, rtol=1e-9)
    # each injection alone is far off, so the combination matters
    assert abs(tv[0] / t[0]) > 3
    assert abs(ti[-1] / t[-1]) > 3


def test_phase_margin_of_two_pole_loop():
    print("reading UGF and margin of a known two-pole loop")
    frequency = np.logspace(3, 10, 141)
    ugf, margin = phase_margin(frequency, two_pole(frequency))
    expected_ugf, expected_margin = two_pole_answer()
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_phase_margin_tracks_a_gain_of_two():
    print("doubling the loop gain moves the unity crossing and the margin")
    frequency = np.logspace(3, 10, 141)
    ugf, margin = phase_margin(frequency, two_pole(frequency, gain=2000.0))
    expected_ugf, expected_margin = two_pole_answer(gain=2000.0)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert margin < two_pole_answer()[1] - 5


def test_positive_feedback_reads_negative_margin():
    print("a loop with negative gain at DC has no margin")
    frequency = np.logspace(3, 10, 141)
    _, margin = phase_margin(frequency, -two_pole(frequency))
    assert margin == pytest.approx(two_pole_answer()[1] - 180, abs=0.3)
    # a tiny imaginary part of either sign at DC must not wrap it to +180
    phase = loop_phase_deg(np.array([-1000 + 1e-9j, -1000 - 1e-9j]))
    assert phase == pytest.approx([-180, -180], abs=1e-6)


@pytest.mark.parametrize("phases, worst, first", [
    ([0, -100, -60, -160], 70.0, 130.0),       # worst crossing last
    ([-100, -140, -40, -20], 60.0, 60.0),      # worst crossing first
])
def test_margin_is_the_worst_crossing(phases, worst, first):
    print(f"three crossings, phases {phases}")
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    t = np.array([10, 0.1, 10, 0.1]) * np.exp(1j * np.radians(phases))
    crossings = unity_crossings(frequency, t)
    assert [f for f, _ in crossings] == pytest.approx([10 ** 6.5, 10 ** 7.5, 10 ** 8.5])
    assert 180 + crossings[0][1] == pytest.approx(first)
    ugf, margin = phase_margin(frequency, t)
    assert ugf == pytest.approx(10 ** 6.5)
    assert margin == pytest.approx(worst)


def test_known_circuit_from_ngspice(tmp_path):
    """The deck in cases/loop_known.sp: a driver gm of 1 mS from node a into
    100 kohm || 1 pF at x, a load of 20 kohm || 2 pF at y, and a stage of
    1 mS from y into 10 kohm || 0.5 pF at a. Broken between x and y with
    the same sources and signs as benches/cmfb.sp."""
    print("running ngspice on the known circuit")
    deck = tmp_path / "loop_known.sp"
    deck.write_text((CASES / "loop_known.sp").read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    print("recovering the loop gain of the known circuit from ngspice's injections")
    voltage = read_wrdata(tmp_path / "loop_known_v.dat", ["frequency", "vx", "vy"])
    current = read_wrdata(tmp_path / "loop_known_i.dat", ["frequency", "ix", "iy"])
    frequency = voltage["frequency"]
    t = middlebrook(-voltage["vx"] / voltage["vy"], -current["ix"] / current["iy"])

    # loop gain by hand: T = g1 g2 Za Zx Zy/(Zx + Zy)
    def loop(f):
        s = 2j * np.pi * f
        za = 1 / (1 / 10e3 + s * 0.5e-12)
        zx = 1 / (1 / 100e3 + s * 1e-12)
        zy = 1 / (1 / 20e3 + s * 2e-12)
        return 1e-3 * 1e-3 * za * zx * zy / (zx + zy)

    assert np.allclose(t, loop(frequency), rtol=1e-4)
    assert loop(1e3).real == pytest.approx(1000 / 6, rel=1e-3)
    expected_ugf = 10 ** brentq(lambda x: abs(loop(10 ** x)) - 1, 5, 10)
    expected_margin = 180 + math.degrees(np.angle(loop(expected_ugf)))
    ugf, margin = phase_margin(frequency, t)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)

    # two poles never reach -180 degrees, so the gain margin is the attenuation at 10 GHz
    crossing, attenuation = gain_margin(frequency, t)
    assert crossing is None
    assert attenuation == pytest.approx(-20 * math.log10(abs(loop(10e9))), abs=0.01)


def test_gain_margin_of_three_equal_poles():
    print("reading the gain margin of three equal poles, 12.04 dB by hand")
    frequency = np.logspace(4, 10, 121)
    crossing, margin = gain_margin(frequency, three_pole(frequency))
    assert crossing == pytest.approx(math.sqrt(3) * 10e6, rel=0.01)
    assert margin == pytest.approx(20 * math.log10(4), abs=0.05)


def test_gain_margin_tracks_a_gain_of_two():
    print("doubling the loop gain takes 6.02 dB off the gain margin")
    frequency = np.logspace(4, 10, 121)
    _, margin = gain_margin(frequency, three_pole(frequency, gain=4.0))
    assert margin == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gain_margin_without_a_phase_crossing():
    print("a two-pole loop never reaches -180 degrees, so its margin is the attenuation at the top")
    frequency = np.logspace(3, 10, 141)
    crossing, margin = gain_margin(frequency, two_pole(frequency))
    assert crossing is None
    # 1000/((1e10/1e5)(1e10/40e6)) is 4e-5, so 87.96 dB
    assert margin == pytest.approx(-20 * math.log10(4e-5), abs=0.01)


def test_gain_margin_of_positive_feedback_is_negative():
    print("a loop with gain 2 and phase -180 degrees at DC has a gain margin of -6.02 dB")
    frequency = np.logspace(4, 10, 121)
    crossing, margin = gain_margin(frequency, -three_pole(frequency))
    assert crossing == frequency[0]
    assert margin == pytest.approx(-20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("magnitudes, worst, at", [
    ([10, -50, -20, -10], 15.0, 10 ** 8.5),     # worst crossing last
    ([10, -30, -40, -50], 10.0, 10 ** 6.5),     # worst crossing first
])
def test_gain_margin_is_the_worst_phase_crossing(magnitudes, worst, at):
    print(f"three phase crossings, |T| {magnitudes} dB")
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    t = 10 ** (np.array(magnitudes) / 20) * np.exp(1j * np.radians([-170, -190, -170, -190]))
    crossings = phase_crossings(frequency, t)
    assert [f for f, _ in crossings] == pytest.approx([10 ** 6.5, 10 ** 7.5, 10 ** 8.5])
    crossing, margin = gain_margin(frequency, t)
    assert crossing == pytest.approx(at)
    assert margin == pytest.approx(worst)


def test_gain_margin_past_a_second_turn():
    print("a phase that passes -180 and -540 degrees counts both crossings")
    frequency = np.array([1e6, 1e7, 1e8, 1e9, 1e10])
    t = 10 ** (np.array([10, -30, -20, -4, -8]) / 20) * np.exp(1j * np.radians([-100, -260, -400, -500, -580]))
    crossings = phase_crossings(frequency, t)
    assert [f for f, _ in crossings] == pytest.approx([10 ** 6.5, 10 ** 9.5])
    assert [m for _, m in crossings] == pytest.approx([-10.0, -6.0])
    assert gain_margin(frequency, t) == pytest.approx((10 ** 9.5, 6.0))


def test_gain_margin_needs_a_unity_crossing():
    print("a loop that never reaches unity gain has no gain margin")
    frequency = np.logspace(4, 10, 121)
    with pytest.raises(NoCrossing):
        gain_margin(frequency, three_pole(frequency, gain=0.5))


@pytest.mark.parametrize("frequency, t, message", [
    ([1e3, 1e4, 1e5], [0.5, 0.2, 0.1], "lowest frequency"),
    ([1e3, 1e4, 1e5], [50, 20, 10], "never falls"),
    ([1e3, 1e5, 1e4], [50, 0.5, 0.1], "rising"),
    ([1e3, 1e4], [50, 0.5, 0.1], "frequencies"),
    ([1e3, 1e4, 1e5], [50, np.nan, 0.1], "not finite"),
])
def test_phase_margin_rejects(frequency, t, message):
    print(f"rejecting a loop gain: {message}")
    with pytest.raises(LoopError, match=message):
        phase_margin(np.array(frequency, dtype=float), np.array(t, dtype=complex))


def test_middlebrook_rejects_unequal_lengths():
    with pytest.raises(LoopError, match="points"):
        middlebrook([1, 2], [1, 2, 3])


# the post, on files written as the cmfb deck writes them

def write_complex(path, frequency, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    rows = [f"frequency {names}"]
    for k, f in enumerate(frequency):
        values = " ".join(f"{v[k].real:.10e} {v[k].imag:.10e}" for v in vectors.values())
        rows.append(f"{f:.10e} {values}")
    Path(path).write_text("\n".join(rows) + "\n")


def write_mode(directory, mode, t, resistance, ratio=2.0):
    frequency = np.logspace(4, 10, 121)
    tv, ti = injections(t(frequency), ratio)
    # the deck writes raw signals; any scaling of each pair cancels
    write_complex(directory / f"cmfb_{mode}_v.dat", frequency, {"vx": -tv * 0.3, "vy": 0.3 * np.ones_like(tv)})
    write_complex(directory / f"cmfb_{mode}_i.dat", frequency, {"ix": -ti * 2e-3, "iy": 2e-3 * np.ones_like(ti)})
    write_complex(directory / f"cmfb_{mode}_r.dat", [1e3], {"rdiff": np.array([resistance + 0.5j])})


def run_post(directory):
    return run_post_script("jujam.post_cmfb", directory)


@pytest.fixture
def bench_run(tmp_path):
    write_mode(tmp_path, "lp", lambda f: two_pole(f, gain=1000.0), 12000.0)
    write_mode(tmp_path, "ln", lambda f: two_pole(f, gain=2000.0), 4000.0)
    return tmp_path


def test_post_prints_both_modes(bench_run):
    print("running the post on two known loops")
    code, figures, _ = run_post(bench_run)
    assert code == 0
    ugf_lp, margin_lp = two_pole_answer(gain=1000.0)
    ugf_ln, margin_ln = two_pole_answer(gain=2000.0)
    assert figures["pm_lp_deg"] == pytest.approx(margin_lp, abs=0.3)
    assert figures["pm_ln_deg"] == pytest.approx(margin_ln, abs=0.3)
    assert figures["ugf_lp_mhz"] == pytest.approx(ugf_lp / 1e6, rel=0.01)
    assert figures["ugf_ln_mhz"] == pytest.approx(ugf_ln / 1e6, rel=0.01)
    assert figures["load_ratio"] == pytest.approx(3.0, rel=1e-6)
    # neither loop reaches -180 degrees, so each prints its attenuation at 10 GHz
    assert figures["gm_lp_db"] == pytest.approx(-20 * math.log10(abs(two_pole(1e10, gain=1000.0))), abs=0.01)
    assert figures["gm_ln_db"] == pytest.approx(-20 * math.log10(abs(two_pole(1e10, gain=2000.0))), abs=0.01)


@pytest.mark.parametrize("gains", [(2.0, 4.0), (4.0, 2.0)])
def test_post_prints_gain_margins(bench_run, gains):
    print(f"running the post on three-pole loops of gain {gains[0]:g} (lp) and {gains[1]:g} (ln)")
    write_mode(bench_run, "lp", lambda f: three_pole(f, gain=gains[0]), 12000.0)
    write_mode(bench_run, "ln", lambda f: three_pole(f, gain=gains[1]), 4000.0)
    code, figures, _ = run_post(bench_run)
    assert code == 0
    assert figures["gm_lp_db"] == pytest.approx(20 * math.log10(8 / gains[0]), abs=0.05)
    assert figures["gm_ln_db"] == pytest.approx(20 * math.log10(8 / gains[1]), abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "garbled", "reactive load", "other grid"])
def test_post_fails_without_figures(bench_run, damage):
    print(f"the post must fail on a {damage} input")
    if damage == "missing":
        (bench_run / "cmfb_ln_i.dat").unlink()
    elif damage == "garbled":
        path = bench_run / "cmfb_lp_v.dat"
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "reactive load":
        write_complex(bench_run / "cmfb_lp_r.dat", [1e3], {"rdiff": np.array([12000.0 + 3000.0j])})
    else:
        path = bench_run / "cmfb_lp_i.dat"
        path.write_text(path.read_text().replace("1.0000000000e+04", "1.1000000000e+04", 1))
    code, figures, error = run_post(bench_run)
    assert code != 0
    assert figures == {}
    assert "error" in error


@pytest.mark.parametrize("dead", ["lp", "ln"])
def test_post_leaves_out_a_latched_loop(bench_run, dead):
    print(f"a {dead} loop that never reaches unity gets no margin, and the other mode keeps its own")
    write_mode(bench_run, dead, lambda f: 0.5 * np.ones_like(f, dtype=complex), 12000.0 if dead == "lp" else 4000.0)
    code, figures, _ = run_post(bench_run)
    live = "ln" if dead == "lp" else "lp"
    assert code == 0
    assert f"pm_{dead}_deg" not in figures and f"ugf_{dead}_mhz" not in figures
    assert f"gm_{dead}_db" not in figures and f"gm_{live}_db" in figures
    ugf, margin = two_pole_answer(gain=1000.0 if live == "lp" else 2000.0)
    assert figures[f"pm_{live}_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["load_ratio"] == pytest.approx(3.0, rel=1e-6)
