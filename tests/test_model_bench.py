# Model bench tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jujam import model
from jujam.model_bench import (CYCLE_OFFSETS, CYCLE_POINTS, DRAIN_GATES, DRAIN_OUTPUTS, DRAIN_VECTORS, LO_FREQUENCY,
                               SWEEP_VECTORS, BenchError, conversion_deck, cycle_deck, cycle_sections,
                               drain_sections, environment, figures, load_deck, main, output_sections, sections,
                               swing_coefficients)
from jujam.waveform import WaveformError

ROOT = Path(__file__).parent.parent
BIAS = 0.7
VDD = 1.35
OFFSETS = np.linspace(-0.15, 0.15, 151)
NAMES = ("v-sweep",) + SWEEP_VECTORS

# Sections as (g1, g2, g3, R_sw,on, drain current at the bias). The segment has twice the
# base's g1 and half its switch resistance, but not a scaled copy of it, so that reading SA
# for SAS also shows.
BASE = (2e-3, 4e-3, -5e-3, 100.0, 240e-6)
SEGMENT = (4e-3, 8e-3, -14e-3, 50.0, 400e-6)

CORNER = {"SIGNOFF_DIR": "/corners/tt", "SIGNOFF_HEADER": "/corners/tt/header.spice",
          "SIGNOFF_NETLIST": "/corners/tt/jujam.spice", "SIGNOFF_VDD": "1.35", "SIGNOFF_TEMP": "27"}


# Synthetic sweeps

def drain_current(section, overdrive):
    """Drain current of one device at a Vgs offset from its bias."""
    g1, g2, g3, _, current = section
    return current + g1 * overdrive + g2 * overdrive ** 2 + g3 * overdrive ** 3


def drain_slope(section, overdrive):
    g1, g2, g3, _, _ = section
    return g1 + 2 * g2 * overdrive + 3 * g3 * overdrive ** 2


def pair(section, offset):
    """GP current, GN current and source voltage of one pair on its switch, GN held at the bias.

    The source moves by R_sw,on times the change in the pair's current, so the GP device's
    Vgs offset u solves offset - u = R (I(u) + I(u - offset) - 2 I0).
    """
    resistance, current = section[3], section[4]
    overdrive = 0.5 * offset

    # Solve by Newton's method
    for _ in range(50):
        residual = offset - overdrive - resistance * (drain_current(section, overdrive)
                                                      + drain_current(section, overdrive - offset)
                                                      - 2 * current)
        slope = -1 - resistance * (drain_slope(section, overdrive) + drain_slope(section, overdrive - offset))
        overdrive = overdrive - residual / slope
    gp, gn = drain_current(section, overdrive), drain_current(section, overdrive - offset)
    return gp, gn, resistance * (gp + gn)


def sweep(segment_on, offsets=OFFSETS, bias=BIAS):
    """Columns of one mode's DC sweep; the pin sources read negative as the core sinks current."""
    base_gp, base_gn, base_source = pair(BASE, offsets)
    if segment_on:
        segment_gp, segment_gn, segment_source = pair(SEGMENT, offsets)
    else:
        segment_gp, segment_gn, segment_source = 0 * offsets, 0 * offsets, VDD + 0 * offsets

    # Put GP devices on OUTN
    return {"v-sweep": offsets, "v(gp)": bias + offsets, "v(vb)": bias + 0 * offsets,
            "v(xcore.sa)": base_source, "v(xcore.sas)": segment_source,
            "i(vout_p)": -(base_gn + segment_gn), "i(vout_n)": -(base_gp + segment_gp)}


def write_wrdata(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in NAMES)]
    for row in zip(*(columns[name] for name in NAMES)):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_sweeps(directory, low_power=None, low_noise=None):
    write_wrdata(directory / "model_sweep_lp.txt", low_power or sweep(False))
    write_wrdata(directory / "model_sweep_ln.txt", low_noise or sweep(True))


# Sections

def test_sections_recover_known_sections(tmp_path):
    print("fitting a base of 2 mS on 100 ohm and a segment of 4 mS on 50 ohm")
    write_sweeps(tmp_path)
    found = sections(tmp_path)
    assert sorted(found) == ["ln", "lp"]
    assert len(found["lp"]) == 1 and len(found["ln"]) == 2

    # Compare each section
    for section, expected in ((found["lp"][0], BASE), (found["ln"][0], BASE), (found["ln"][1], SEGMENT)):
        g1, g2, g3, resistance = section
        assert g1 == pytest.approx(expected[0], rel=1e-6)
        assert g2 == pytest.approx(expected[1], rel=1e-5)
        assert g3 == pytest.approx(expected[2], rel=1e-4)
        assert resistance == pytest.approx(expected[3], rel=1e-6)


def test_sections_reject_a_sweep_off_the_bias(tmp_path):
    print("rejecting sweeps whose middle point is 2 mV above v(vb)")
    offsets = np.linspace(-0.148, 0.152, 151)
    write_sweeps(tmp_path, sweep(False, offsets), sweep(True, offsets))
    with pytest.raises(BenchError, match="middle point"):
        sections(tmp_path)


@pytest.mark.parametrize("fault", ["missing", "garbled", "short of a column"])
def test_sections_reject_unreadable_sweeps(tmp_path, fault):
    print(f"rejecting a low-noise sweep that is {fault}")
    write_sweeps(tmp_path)
    path = tmp_path / "model_sweep_ln.txt"
    lines = path.read_text().splitlines()

    # Spoil the low-noise file
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines[40] = lines[40].replace("e-0", "x-0", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises((BenchError, WaveformError)):
        sections(tmp_path)


@pytest.mark.parametrize("fault", ["shifted", "short"])
def test_sections_reject_unequal_gates(tmp_path, fault):
    print(f"rejecting a low-noise sweep whose gates are {fault}")
    if fault == "shifted":
        low_noise = sweep(True, bias=BIAS + 1e-3)
    else:
        low_noise = {name: values[:-1] for name, values in sweep(True).items()}
    write_sweeps(tmp_path, low_noise=low_noise)
    with pytest.raises(BenchError, match="gate voltages"):
        sections(tmp_path)


def test_sections_reject_sourced_current(tmp_path):
    print("rejecting pin currents of the wrong sign")
    flipped = []
    for columns in (sweep(False), sweep(True)):
        flipped.append(dict(columns, **{name: -columns[name] for name in ("i(vout_p)", "i(vout_n)")}))
    write_sweeps(tmp_path, *flipped)
    with pytest.raises(BenchError, match="switch resistances"):
        sections(tmp_path)


# Drain sweeps

# Drain terms (k21, k12, k03) of each section, about Vgs0 and Vds0 against its own source
BASE_DRAIN = (3e-4, -1.5e-4, 4e-6)
SEGMENT_DRAIN = (7e-4, -2e-4, 9e-6)
BASE_SOURCE = 0.02
SEGMENT_SOURCE = 0.015


def swung_current(terms, x, y):
    """A device current with known drain terms, and others that the fit must leave out."""
    k21, k12, k03 = terms
    return 1e-4 + 2e-3 * x + 4e-3 * x ** 2 - 5e-3 * x ** 3 + 2e-5 * y + 1e-4 * x * y + k21 * x ** 2 * y \
        + k12 * x * y ** 2 - 1e-5 * y ** 2 + k03 * y ** 3


def drain_sweep(segment_on, shift=0.0):
    """Columns of one mode's drain sweep, gate outer and OUTN inner as ngspice nests them."""
    gates = np.arange(DRAIN_GATES[0], DRAIN_GATES[1] + 1e-9, DRAIN_GATES[2])
    outputs = 0.5 * VDD + np.arange(DRAIN_OUTPUTS[0], DRAIN_OUTPUTS[1] + 1e-9, DRAIN_OUTPUTS[2])
    x, outn = (values.ravel() for values in np.meshgrid(gates, outputs, indexing="ij"))
    current = swung_current(BASE_DRAIN, x, outn - 0.5 * VDD)
    if segment_on:
        current = current + swung_current(SEGMENT_DRAIN, x, outn - 0.5 * VDD)
    return {"v-sweep": x, "v(gp)": BIAS + x + shift, "v(vb)": BIAS + 0 * x, "v(outn)": outn,
            "v(xcore.sa)": BASE_SOURCE + 0 * x,
            "v(xcore.sas)": (SEGMENT_SOURCE if segment_on else VDD) + 0 * x, "i(vout_n)": -current}


def write_drains(directory, low_power=None, low_noise=None):
    names = ("v-sweep",) + DRAIN_VECTORS
    for mode, columns in (("lp", low_power or drain_sweep(False)), ("ln", low_noise or drain_sweep(True))):
        lines = ["".join(f" {name:<15}" for name in names)]
        for row in zip(*(columns[name] for name in names)):
            lines.append("".join(f"{value: .10e} " for value in row))
        (directory / f"model_drain_{mode}.txt").write_text("\n".join(lines) + "\n")


def test_drain_sections_recover_known_terms(tmp_path):
    print("fitting drain terms of 0.3 and -0.15 mA/V3 in the base and 0.7 and -0.2 in the segment")
    write_drains(tmp_path)
    found = drain_sections(tmp_path, VDD)
    assert len(found["lp"]) == 1 and len(found["ln"]) == 2
    for (k21, k12), expected in ((found["lp"][0], BASE_DRAIN), (found["ln"][0], BASE_DRAIN),
                                 (found["ln"][1], SEGMENT_DRAIN)):
        assert k21 == pytest.approx(expected[0], rel=1e-4)
        assert k12 == pytest.approx(expected[1], rel=1e-4)


def test_output_sections_recover_known_terms(tmp_path):
    print("fitting k03 of 4 uA/V3 in the base and 9 uA/V3 in the segment")
    write_drains(tmp_path)
    found = output_sections(tmp_path, VDD)
    assert found["lp"] == pytest.approx([4e-6], rel=1e-4)
    assert found["ln"] == pytest.approx([4e-6, 9e-6], rel=1e-4)


def test_output_sections_reject_a_missing_sweep(tmp_path):
    print("rejecting a missing low-noise drain sweep and one off the bias")
    write_drains(tmp_path)
    (tmp_path / "model_drain_ln.txt").unlink()
    with pytest.raises(WaveformError):
        output_sections(tmp_path, VDD)
    write_drains(tmp_path, drain_sweep(False, 2e-3), drain_sweep(True, 2e-3))
    with pytest.raises(BenchError, match="no point at the bias"):
        output_sections(tmp_path, VDD)


def test_drain_sections_reject_a_sweep_off_the_bias(tmp_path):
    print("rejecting drain sweeps whose gates sit 2 mV above v(vb)")
    write_drains(tmp_path, drain_sweep(False, 2e-3), drain_sweep(True, 2e-3))
    with pytest.raises(BenchError, match="no point at the bias"):
        drain_sections(tmp_path, VDD)


@pytest.mark.parametrize("fault", ["missing", "garbled", "unequal outputs"])
def test_drain_sections_reject(tmp_path, fault):
    print(f"rejecting a low-noise drain sweep that is {fault}")
    write_drains(tmp_path)
    path = tmp_path / "model_drain_ln.txt"
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        lines = path.read_text().splitlines()
        lines[30] = lines[30].replace("e-0", "x-0", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        shifted = drain_sweep(True)
        shifted["v(outn)"] = shifted["v(outn)"] + 1e-3
        write_drains(tmp_path, low_noise=shifted)
    with pytest.raises((BenchError, WaveformError)):
        drain_sections(tmp_path, VDD)


# Figures

# A cycle whose g1(t) and a3(t) switch as a static pair's do, so that it converts a3 unchanged
CYCLE_PHASE = 2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
CYCLE_SQUARE = np.where(np.sin(CYCLE_PHASE) >= 0, 1.0, -1.0)


def static_cycle(g1, a3):
    return {"g1": g1 * CYCLE_SQUARE, "a3": a3 * CYCLE_SQUARE, "sink": 1e-4}


def test_figures_against_the_model():
    print("checking gain, IIP3 and gamma of one 10 mS section into 2 kohm")
    section = (10e-3, 20e-3, -30e-3, 60.0)
    a3 = model.cubic_coefficient(*section)

    # Take 2kT at 300 K as 8.283894e-21 J and g1 Z^2 as 4e4, so that gamma = 1.5 gives S = 4.9703364e-16
    parameters = (40e-12, 0.35, 0.7, 2e3, 4.9703364e-16, [section], [(0.0, 0.0)], [0.0], static_cycle(10e-3, a3), 0.0)
    result = figures(parameters, 300.0)
    assert result["gm0"] == pytest.approx(10e-3, rel=1e-12)
    assert result["gamma"] == pytest.approx(1.5, rel=1e-6)

    # Refer the gain to the pins, and IIP3 and NF to the EMF
    assert result["gain_db"] == pytest.approx(model.gain_db(10e-3, 2e3, LO_FREQUENCY, 40e-12, 0.7), abs=1e-9)
    assert result["gain_db"] != pytest.approx(model.gain_db(10e-3, 2e3, LO_FREQUENCY, 40e-12, 0.35), abs=1.0)
    assert result["iip3_dbm"] == pytest.approx(model.iip3_dbm([section], 0.35), abs=1e-9)
    assert result["iip3_dbm"] != pytest.approx(model.iip3_dbm([section], 0.7), abs=1.0)
    for name in ("iip3_eq14_dbm", "iip3_static_dbm", "iip3_cycle_dbm"):
        assert result[name] == pytest.approx(result["iip3_dbm"], abs=1e-9)
    assert result["nf_db"] == pytest.approx(
        model.noise_figure_db(10e-3, 2e3, LO_FREQUENCY, 40e-12, 1.5, 0.35), abs=1e-9)


def test_figures_sum_the_sections():
    print("checking that two sections add their g1 to gm0, and their drain and output terms")
    base = (10e-3, 20e-3, -30e-3, 60.0)
    segment = (20e-3, 30e-3, -70e-3, 30.0)
    drains = [(2e-4, -1e-4), (5e-4, -3e-4)]
    a3 = model.cubic_coefficient(*base) + model.cubic_coefficient(*segment)
    parameters = (40e-12, 0.35, 0.7, 2e3, 4.9703364e-16, [base, segment], drains, [0.0, 0.0],
                  static_cycle(30e-3, a3), 0.0)
    result = figures(parameters, 300.0)
    assert result["gm0"] == pytest.approx(30e-3, rel=1e-12)
    assert result["gamma"] == pytest.approx(0.5, rel=1e-6)
    assert result["gain_db"] == pytest.approx(model.gain_db(30e-3, 2e3, LO_FREQUENCY, 40e-12, 0.7), abs=1e-9)
    assert result["iip3_eq14_dbm"] == pytest.approx(model.iip3_dbm([base, segment], 0.35), abs=1e-9)

    # Sum the drain terms, at the gain from the gates
    gate_gain = model.conversion_gain(30e-3, 2e3, LO_FREQUENCY, 40e-12)
    assert result["drain"] == pytest.approx((7e-4, -4e-4, gate_gain), rel=1e-12)
    assert result["iip3_static_dbm"] == pytest.approx(
        model.iip3_dbm([base, segment], 0.35, (7e-4, -4e-4, gate_gain)), abs=1e-9)
    assert result["iip3_static_dbm"] < result["iip3_eq14_dbm"] - 1.0
    assert result["iip3_dbm"] == pytest.approx(result["iip3_static_dbm"], abs=1e-9)


def test_figures_add_the_cycle_and_the_output_node():
    print("doubling a3 through the cycle (-3.01 dB), then adding half that from the load, in step and in quadrature")
    section = (10e-3, 20e-3, -30e-3, 60.0)
    a3 = model.cubic_coefficient(*section)
    gate_gain = model.conversion_gain(10e-3, 2e3, LO_FREQUENCY, 40e-12)

    # Split the output node's b3 between the load and two units' k03/8
    b3 = -a3 / (2e3 * 10e-3 * gate_gain ** 2)
    parameters = (40e-12, 0.35, 0.7, 2e3, 4.9703364e-16, [section], [(0.0, 0.0)], [2.0 * b3],
                  static_cycle(10e-3, 2 * a3), 0.75 * b3)
    result = figures(parameters, 300.0)
    assert result["output_b3"] == pytest.approx(b3, rel=1e-12)
    assert result["cycle_a3"] == pytest.approx(2 * a3, rel=1e-9)
    assert result["output_a3"] == pytest.approx(a3, rel=1e-9)
    assert result["iip3_cycle_dbm"] == pytest.approx(result["iip3_static_dbm"] - 3.0103, abs=1e-3)
    assert result["iip3_load_dbm"] == pytest.approx(result["iip3_cycle_dbm"] - 10 * np.log10(2.75 / 2), abs=1e-3)
    assert result["iip3_dbm"] == pytest.approx(result["iip3_cycle_dbm"] - 1.7609, abs=1e-3)

    # Turn the cycle's a3 a quarter period: |2j + 1| = sqrt(5) against 2
    turned = {"g1": 10e-3 * np.sin(CYCLE_PHASE), "a3": 2 * a3 * np.sin(CYCLE_PHASE + np.pi / 2), "sink": 1e-4}
    result = figures(parameters[:8] + (turned, 0.75 * b3), 300.0)
    assert result["cycle_a3"] == pytest.approx(2j * a3, rel=1e-9)
    assert result["iip3_dbm"] == pytest.approx(
        model.intercept_dbm(10e-3, [2j * a3, a3], 0.35), abs=1e-9)
    assert result["iip3_dbm"] == pytest.approx(result["iip3_cycle_dbm"] - 0.4846, abs=1e-3)


# Cycle runs

def cycle_currents(number, offset):
    """OUTP and OUTN pin currents of one cycle run: g1(t) and a3(t) switch with the LO, 1.5 times
    larger in low-noise mode; the core sinks 100 uA (300 uA) at each output."""
    scale = 1.5 if number else 1.0
    g1 = 1e-3 * scale * np.sin(CYCLE_PHASE)
    a3 = -1e-3 * scale * np.sin(CYCLE_PHASE) * (1 + 0.5 * np.cos(CYCLE_PHASE))
    sink = 3e-4 if number else 1e-4
    differential = g1 * offset + a3 * offset ** 3
    common = 2 * sink + 2e-3 * offset ** 2
    return -(common - differential) / 2, -(common + differential) / 2


def write_cycles(directory, spoil=None):
    """Two LO periods of each run, the second on the grid the bench resamples to."""
    period = 1 / LO_FREQUENCY
    for number in (0, 1):
        for index, offset in enumerate(CYCLE_OFFSETS):
            outp, outn = cycle_currents(number, offset)
            time = period + period * np.arange(CYCLE_POINTS + 1) / CYCLE_POINTS
            outp, outn = np.append(outp, outp[0]), np.append(outn, outn[0])
            if spoil == "short" and number == 1:
                time, outp, outn = time[:100], outp[:100], outn[:100]
            lines = [" time            i(vout_p)       i(vout_n)"]
            lines += [f"{t: .12e} {p: .12e} {n: .12e}" for t, p, n in zip(time, outp, outn)]
            (directory / f"model_cycle_{number}_{index}.txt").write_text("\n".join(lines) + "\n")


def test_cycle_sections_recover_known_terms(tmp_path):
    print("reading g1(t), a3(t) and the sink current of both modes from eight cycle runs")
    write_cycles(tmp_path)
    found = cycle_sections(tmp_path)
    for mode, number in (("lp", 0), ("ln", 1)):
        scale = 1.5 if number else 1.0
        assert np.allclose(found[mode]["g1"], 1e-3 * scale * np.sin(CYCLE_PHASE), rtol=0, atol=1e-12)
        assert np.allclose(found[mode]["a3"], -1e-3 * scale * np.sin(CYCLE_PHASE) * (1 + 0.5 * np.cos(CYCLE_PHASE)),
                           rtol=0, atol=1e-9)
        assert found[mode]["sink"] == pytest.approx(3e-4 if number else 1e-4, rel=1e-9)


@pytest.mark.parametrize("spoil", ["missing", "garbled", "short", "sourced"])
def test_cycle_sections_reject(tmp_path, spoil):
    print(f"rejecting cycle runs with a {spoil} file")
    write_cycles(tmp_path, spoil)
    path = tmp_path / "model_cycle_1_2.txt"
    if spoil == "missing":
        path.unlink()
    elif spoil == "garbled":
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e-0", "x-0", 1)
        path.write_text("\n".join(lines) + "\n")
    elif spoil == "sourced":
        for file in tmp_path.glob("model_cycle_0_*.txt"):
            lines = file.read_text().splitlines()
            rows = [" ".join([fields[0]] + [f"{-float(value): .12e}" for value in fields[1:]])
                    for fields in (line.split() for line in lines[1:])]
            file.write_text("\n".join(lines[:1] + rows) + "\n")
    with pytest.raises((BenchError, WaveformError)):
        cycle_sections(tmp_path)


def test_cycle_deck_runs():
    print("checking the cycle deck's eight runs, their offsets and mode voltages")
    text = cycle_deck({"header": "/h.spice", "netlist": "/n.spice", "vdd": 1.25})
    lines = text.splitlines()
    assert lines.count("tran 5p 2.22222e-09 1.11111e-09 5p") == 8
    assert lines.count("alter vmode dc = 0") == 4 and lines.count("alter vmode dc = 1.25") == 4
    assert "alter vgp dc = -0.03" in lines and "alter vgn dc = 0.03" in lines
    assert "alter vgp dc = 0.015" in lines and "alter vgn dc = -0.015" in lines
    assert "wrdata model_cycle_1_3.txt i(vout_p) i(vout_n)" in lines
    assert ".include /n.spice" in lines


def test_load_deck_sinks():
    print("checking that each mode's load sweep sinks its own current")
    text = load_deck({"header": "/h.spice", "netlist": "/n.spice", "vdd": 1.35}, {"lp": 1e-4, "ln": 3.2e-4})
    lines = text.splitlines()
    low_power = lines.index("alter vmode dc = 0")
    low_noise = lines.index("alter vmode dc = 1.35")
    assert lines[low_power + 1] == "alter isink_p dc = 0.0001"
    assert lines[low_noise + 1] == "alter isink_p dc = 0.00032"
    assert lines[low_noise + 2] == "alter isink_n dc = 0.00032"
    assert "wrdata model_swing_1.txt v(outp) v(outn) i(vdiff)" in lines


# Load sweeps

def write_swings(directory, common=0.65, b3=(2e-6, 8e-6)):
    """Both modes' load sweeps: 13 kohm and 4.5 kohm with a known b3, the source drawing the current."""
    voltage = np.arange(-0.3, 0.3 + 1e-9, 0.005)
    for number, resistance in ((0, 13e3), (1, 4.5e3)):
        current = voltage / resistance + 1e-7 * voltage ** 2 + b3[number] * voltage ** 3
        lines = [" v-sweep         v(outp)         v(outn)         i(vdiff)"]
        lines += [f"{v: .12e} {common + v / 2: .12e} {common - v / 2: .12e} {-i: .12e}"
                  for v, i in zip(voltage, current)]
        (directory / f"model_swing_{number}.txt").write_text("\n".join(lines) + "\n")


def test_swing_coefficients_recover_known_loads(tmp_path):
    print("reading 13 kohm with b3 = 2 uA/V3 in low power and 4.5 kohm with 8 uA/V3 in low noise")
    write_swings(tmp_path)
    found = swing_coefficients(tmp_path, VDD)
    assert found["lp"] == pytest.approx((1 / 13e3, 2e-6), rel=1e-6)
    assert found["ln"] == pytest.approx((1 / 4.5e3, 8e-6), rel=1e-6)

    # Swap the modes' b3
    write_swings(tmp_path, b3=(8e-6, 2e-6))
    found = swing_coefficients(tmp_path, VDD)
    assert found["lp"][1] == pytest.approx(8e-6, rel=1e-6)
    assert found["ln"][1] == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("spoil", ["missing", "railed", "garbled"])
def test_swing_coefficients_reject(tmp_path, spoil):
    print(f"rejecting a load sweep that is {spoil}")
    write_swings(tmp_path, common=0.1 if spoil == "railed" else 0.65)
    path = tmp_path / "model_swing_1.txt"
    if spoil == "missing":
        path.unlink()
    elif spoil == "garbled":
        lines = path.read_text().splitlines()
        lines[20] = lines[20].replace("e-0", "x-0", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises((BenchError, WaveformError)):
        swing_coefficients(tmp_path, VDD)


# Conversion deck

def test_conversion_deck_from_the_bench():
    print("building the check deck from benches/conversion.sp")
    env = {"header": "/corners/tt/header.spice", "netlist": "/corners/tt/jujam.spice"}
    text = conversion_deck(env, str(ROOT))
    lines = text.splitlines()
    assert ".include /corners/tt/header.spice" in lines
    assert ".include /corners/tt/jujam.spice" in lines
    assert f".include {ROOT}/spice/jujam_mixer.spice" in lines
    assert (ROOT / "spice" / "jujam_mixer.spice").is_file()
    assert "../spice/jujam_mixer.spice" not in text

    # Count the transients
    assert lines.count("tran 20p 600n 300n 20p") == 2


@pytest.mark.parametrize("fault", ["no include", "one transient"])
def test_conversion_deck_rejects_a_changed_bench(tmp_path, fault):
    print(f"rejecting a conversion bench with {fault}")
    text = (ROOT / "benches" / "conversion.sp").read_text()
    if fault == "no include":
        text = text.replace(".include ../spice/jujam_mixer.spice", ".include jujam_mixer.spice")
    else:
        text = text.replace("tran 20p 600n 300n 20p", "tran 10p 600n 300n 10p", 1)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "conversion.sp").write_text(text)
    with pytest.raises(BenchError):
        conversion_deck({"header": "/h.spice", "netlist": "/n.spice"}, str(tmp_path))


# Environment

def set_corner(monkeypatch, **changes):
    for name, value in dict(CORNER, **changes).items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_environment_reads_the_corner(monkeypatch):
    print("reading a 1.35 V, 27 C corner")
    set_corner(monkeypatch)
    values = environment()
    assert values["vdd"] == 1.35 and values["temp"] == 27.0
    assert values["dir"] == "/corners/tt" and values["netlist"] == "/corners/tt/jujam.spice"


@pytest.mark.parametrize("vdd", [None, "1.35V", "", "0", "-1.35", "nan"])
def test_environment_rejects_the_supply(monkeypatch, vdd):
    print(f"rejecting SIGNOFF_VDD of {vdd!r}")
    set_corner(monkeypatch, SIGNOFF_VDD=vdd)
    with pytest.raises(BenchError):
        environment()


@pytest.mark.parametrize("vdd, temperature", [("inf", "27"), ("1.35", "-300")])
def test_environment_rejects_an_unphysical_corner(monkeypatch, vdd, temperature):
    print(f"rejecting {vdd} V at {temperature} C")
    set_corner(monkeypatch, SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temperature)
    with pytest.raises(BenchError):
        environment()


# Command line

@pytest.mark.parametrize("arguments", [["--bogus"], ["--check", "--bogus"], ["check"]])
def test_main_rejects_unknown_arguments(arguments):
    print(f"expecting exit code 2 on {arguments}")
    result = subprocess.run([sys.executable, "-m", "jujam.model_bench", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown arguments" in result.stderr


def test_main_without_a_corner(monkeypatch, capsys):
    for name in CORNER:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["model_bench"])
    code = main()

    # Print only after reading what main printed
    error = capsys.readouterr().err
    print("expecting exit code 1 with no SIGNOFF_ variables, before any deck runs")
    assert code == 1
    assert "SIGNOFF_DIR" in error
