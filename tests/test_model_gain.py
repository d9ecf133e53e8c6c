# Model gain bench tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jujam import model
from jujam.model_bench import CORE, LO_FREQUENCY, SWEEP_VECTORS, BenchError
from jujam.model_gain import EDGE_RUN, gains, main, mixer_deck, sweep_deck
from jujam.noise import NoiseError
from jujam.waveform import WaveformError

ROOT = Path(__file__).parent.parent
VDD = 1.25
BIAS = 0.7
OFFSETS = np.linspace(-0.15, 0.15, 151)
FAILURES = (BenchError, WaveformError, NoiseError, model.ModelError)

# Known parameters: g1 of the base and the segment, switch sources, ramps, gates, pins and load
BASE_G1 = 1.0e-3
SEGMENT_G1 = 2.5e-3
BASE_SOURCE = 0.02
SEGMENT_SOURCE = 0.015
RAMPS = {0: {"sa": 100e-12, "sb": 150e-12}, 1: {"sa": 100e-12, "sb": 150e-12, "sas": 80e-12, "sbs": 120e-12}}
GATES = (0.45 + 0.05j, -0.45 - 0.05j)
PINS = (0.60 - 0.06j, -0.36 + 0.05j)
LOAD = (4500.0 - 1200.0j, -4500.0 + 1200.0j)


# Synthetic runs

def write_columns(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames; complex columns twice."""
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    lines = ["".join(f" {name:<17}" for name in names)]
    for row in zip(*values):
        lines.append("".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def section_currents(g1, offsets):
    """GP and GN currents of one pair with a known g1 and some curvature."""
    return 120e-6 + g1 * offsets + 2e-3 * offsets ** 2, 120e-6 - g1 * offsets + 2e-3 * offsets ** 2


def write_sweep(directory, segment_on, base_g1=BASE_G1, segment_g1=SEGMENT_G1):
    """One mode's DC sweep; the pin sources read negative as the core sinks current."""
    gp, gn = section_currents(base_g1, OFFSETS)
    segment_source = VDD
    if segment_on:
        segment_gp, segment_gn = section_currents(segment_g1, OFFSETS)
        gp, gn, segment_source = gp + segment_gp, gn + segment_gn, SEGMENT_SOURCE
    columns = {"v-sweep": OFFSETS, "v(gp)": BIAS + OFFSETS, "v(vb)": BIAS + 0 * OFFSETS,
               "v(xcore.sa)": BASE_SOURCE + 0 * OFFSETS, "v(xcore.sas)": segment_source + 0 * OFFSETS,
               "i(vout_p)": -gn, "i(vout_n)": -gp}
    assert tuple(columns)[1:] == SWEEP_VECTORS
    write_columns(directory / f"model_sweep_{'ln' if segment_on else 'lp'}.txt", columns)


def square(time, ramp, delay):
    """A 0 to VDD square wave at f_LO with linear edges of the given 0-100 % time."""
    period = 1.0 / LO_FREQUENCY
    corners = np.array([0.0, ramp, 0.5 * period, 0.5 * period + ramp, period])
    levels = np.array([0.0, VDD, VDD, 0.0, 0.0])
    return np.interp((time - delay) % period, corners, levels)


def write_runs(directory, load_scale=1.0, gate_scale=1.0, base_g1=BASE_G1, segment_g1=SEGMENT_G1):
    """Both sweeps, and each mode's edges, gates and load."""
    write_sweep(directory, False, base_g1, segment_g1)
    write_sweep(directory, True, base_g1, segment_g1)
    time = np.arange(2e-9, 5e-9 + 0.5e-12, 1e-12)
    for number, ramps in RAMPS.items():
        edges = {"time": time}
        for index, (node, ramp) in enumerate(ramps.items()):
            edges[f"v({CORE}{node})"] = square(time, ramp, 0.5 / LO_FREQUENCY * (index % 2))
        write_columns(directory / f"model_edges_{number}.txt", edges)
        frequency = np.array([910e6])
        write_columns(directory / f"model_gates_{number}.txt", {
            "frequency": frequency, "v(xdut.xopen.gp)": gate_scale * np.array([GATES[0]]),
            "v(xdut.xopen.gn)": gate_scale * np.array([GATES[1]]),
            "v(rfp)": np.array([PINS[0]]), "v(rfn)": np.array([PINS[1]])})
        write_columns(directory / f"model_load_{number}.txt", {
            "frequency": np.array([10e6]), "v(outp)": load_scale * np.array([LOAD[0]]),
            "v(outn)": load_scale * np.array([LOAD[1]])})


def expected_tau(number):
    """tau_sw of linear edges: 0.8 of each ramp, averaged over the nodes."""
    return 0.8 * float(np.mean(list(RAMPS[number].values())))


# Gain

def test_gain_from_known_runs(tmp_path):
    print("reading g1 of 1 and 2.5 mS, a 9.3 kohm load, gates over pins of 0.94, ramps of 80 to 150 ps")
    write_runs(tmp_path)
    results = gains(tmp_path, VDD)
    divider = abs(GATES[0] - GATES[1]) / abs(PINS[0] - PINS[1])
    load = abs(LOAD[0] - LOAD[1])
    for mode, number, gm0 in (("lp", 0, BASE_G1), ("ln", 1, BASE_G1 + SEGMENT_G1)):
        result = results[mode]
        assert result["gm0"] == pytest.approx(gm0, rel=1e-6)
        assert result["load"] == pytest.approx(load, rel=1e-9)
        assert result["pin_divider"] == pytest.approx(divider, rel=1e-9)
        assert result["tau"] == pytest.approx(expected_tau(number), abs=0.05e-12)
        assert result["gain_db"] == pytest.approx(
            model.gain_db(gm0, load, LO_FREQUENCY, expected_tau(number), divider), abs=1e-3)
    assert results["lp"]["g1"] == pytest.approx([BASE_G1], rel=1e-6)
    assert results["ln"]["g1"] == pytest.approx([BASE_G1, SEGMENT_G1], rel=1e-6)


@pytest.mark.parametrize("scaled", ["base g1", "segment g1", "load", "gates"])
def test_gain_follows_each_factor(tmp_path, scaled):
    print(f"doubling the {scaled} and expecting the gain to follow")
    changes = {"base g1": {"base_g1": 2 * BASE_G1}, "segment g1": {"segment_g1": 2 * SEGMENT_G1},
               "load": {"load_scale": 2.0}, "gates": {"gate_scale": 2.0}}[scaled]
    for name in ("nominal", "doubled"):
        (tmp_path / name).mkdir()
    write_runs(tmp_path / "nominal")
    write_runs(tmp_path / "doubled", **changes)
    nominal, doubled = gains(tmp_path / "nominal", VDD), gains(tmp_path / "doubled", VDD)

    # Scale gm0 by its share of the doubled section
    for mode in ("lp", "ln"):
        gm0 = nominal[mode]["gm0"]
        if scaled == "base g1":
            factor = (gm0 + BASE_G1) / gm0
        elif scaled == "segment g1":
            factor = (gm0 + SEGMENT_G1) / gm0 if mode == "ln" else 1.0
        else:
            factor = 2.0
        step = doubled[mode]["gain_db"] - nominal[mode]["gain_db"]
        assert step == pytest.approx(20 * math.log10(factor), abs=1e-3)


# Faults

@pytest.mark.parametrize("kind", ["model_sweep_ln", "model_edges_0", "model_gates_1", "model_load_0"])
@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_gain_rejects_a_spoiled_file(tmp_path, kind, fault):
    print(f"rejecting runs whose {kind}.txt is {fault}")
    write_runs(tmp_path)
    path = tmp_path / f"{kind}.txt"
    if fault == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[-1] = lines[-1].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FAILURES):
        gains(tmp_path, VDD)


def test_gain_rejects_a_node_that_does_not_switch(tmp_path):
    print("rejecting an SB that stays at VDD")
    write_runs(tmp_path)
    path = tmp_path / "model_edges_0.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text(lines[0] + "\n" + "\n".join(f" {a} {b} {VDD: .10e}" for a, b, _ in rows) + "\n")
    with pytest.raises(NoiseError, match="does not switch"):
        gains(tmp_path, VDD)


def test_gain_rejects_a_dead_load(tmp_path):
    print("rejecting a load that reads 0 ohm")
    write_runs(tmp_path, load_scale=0.0)
    with pytest.raises(BenchError, match="not usable"):
        gains(tmp_path, VDD)


# Decks

ENV = {"header": "/corners/ss_hot/header.spice", "netlist": "/corners/ss_hot/jujam.spice"}


def test_sweep_deck_keeps_only_the_gate_sweeps():
    print("building the sweep deck without the drain sweeps")
    lines = sweep_deck(ENV).splitlines()
    assert lines.count("dc vgp -0.15 0.15 0.002") == 2
    assert [line for line in lines if line.startswith("wrdata")] == [
        f"wrdata model_sweep_{mode}.txt {' '.join(SWEEP_VECTORS)}" for mode in ("lp", "ln")]
    assert not any("vout_n" in line and line.startswith("dc") for line in lines)
    assert ".include /corners/ss_hot/header.spice" in lines and ".include /corners/ss_hot/jujam.spice" in lines


def test_mixer_deck_runs_no_noise():
    print("building the mixer deck with edges, gates and load in each mode")
    text = mixer_deck(ENV, str(ROOT))
    lines = text.splitlines()
    assert lines.count(EDGE_RUN) == 2
    assert lines.count("ac lin 1 910meg 910meg") == 2 and lines.count("ac lin 1 10meg 10meg") == 2
    assert not any(line.startswith(("noise", "write")) for line in lines)
    assert [line for line in lines if line.startswith("alterparam")] == ["alterparam mode=0", "alterparam mode=1"]
    assert f".include {ROOT}/spice/jujam_mixer.spice" in lines
    assert (ROOT / "spice" / "jujam_mixer.spice").is_file()


# Command line

def test_main_rejects_unknown_arguments():
    print("expecting exit code 2 on --check")
    result = subprocess.run([sys.executable, "-m", "jujam.model_gain", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown arguments" in result.stderr


def test_main_without_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["model_gain"])
    code = main()

    # Print only after reading what main printed
    error = capsys.readouterr().err
    print("expecting exit code 1 with no SIGNOFF_ variables")
    assert code == 1
    assert "SIGNOFF_DIR" in error


def test_main_fails_when_ngspice_fails(tmp_path):
    print("expecting exit code 1 when the corner's header is missing")
    corner = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "missing.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "missing_netlist.spice"), "SIGNOFF_VDD": "1.25",
              "SIGNOFF_TEMP": "70"}
    result = subprocess.run([sys.executable, "-m", "jujam.model_gain"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, **corner), timeout=120)
    assert result.returncode == 1
    assert "gain_lp_db" not in result.stdout
