# Noise figure estimate

import math
from pathlib import Path

import numpy as np
import pytest

from jujam.noise import (BOLTZMANN, NoiseError, conversion_factor, device_densities, device_path,
                         edge_times, group_densities, noise_figure, noise_folding, noise_gain,
                         referred_to_source, source_temperature, switching_time)
from jujam.waveform import read_plot
from tests.post_runner import run_post_script

CASES = Path(__file__).parent / "cases"
NOISE_PLOT = "Noise Spectral Density Curves"
PERIOD = 1 / 900e6


def test_alpha_and_c():
    print("checking alpha and c at 50 ps and 900 MHz")
    assert noise_folding(50e-12, 900e6) == pytest.approx(0.94)
    assert conversion_factor(50e-12, 900e6) == pytest.approx(2 / math.pi * 0.9966723, rel=1e-6)
    assert conversion_factor(0.0, 900e6) == pytest.approx(2 / math.pi)
    with pytest.raises(NoiseError):
        noise_folding(1e-9, 900e6)


def square_wave(rise, fall, low=0.02, high=1.35, cycles=12, seed=4):
    """Trapezoidal wave on uneven steps. A linear ramp's 10-90 % time is 0.8 of the ramp."""
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(0.5e-12, 6e-12, int(cycles * PERIOD / 3e-12)))
    time = time[time < cycles * PERIOD]
    phase = (time % PERIOD) / PERIOD
    ramp_up, ramp_down = rise / 0.8 / PERIOD, fall / 0.8 / PERIOD
    shape = np.clip(phase / ramp_up, 0, 1)
    shape = np.where(phase >= 0.5, 1 - np.clip((phase - 0.5) / ramp_down, 0, 1), shape)
    return time, low + (high - low) * shape


@pytest.mark.parametrize("rise, fall", [(40e-12, 60e-12), (60e-12, 40e-12)])
def test_edge_times(rise, fall):
    print(f"reading a {rise * 1e12:.0f} ps rise and a {fall * 1e12:.0f} ps fall")
    time, values = square_wave(rise, fall)
    rises, falls = edge_times(time, values, PERIOD, 0.6)
    assert len(rises) >= 10 and len(falls) >= 10
    assert rises.mean() == pytest.approx(rise, abs=0.3e-12)
    assert falls.mean() == pytest.approx(fall, abs=0.3e-12)


def test_switching_time_is_the_mean_of_the_nodes():
    time, slow = square_wave(50e-12, 70e-12)
    fast = np.interp(time, time + 0.3 * PERIOD, square_wave(30e-12, 30e-12)[1])
    tau, per_node = switching_time(time, {"sa": slow, "sb": fast}, PERIOD, 0.6)
    assert per_node["sa"] == pytest.approx((50e-12, 70e-12), abs=0.3e-12)
    assert tau == pytest.approx((60e-12 + 30e-12) / 2, abs=0.3e-12)


def test_edge_times_rejects():
    print("rejecting a node that does not switch, and a garbled one")
    time, values = square_wave(40e-12, 40e-12)
    with pytest.raises(NoiseError, match="does not switch"):
        edge_times(time, 0.02 + 0.1 * (values - 0.02), PERIOD, 0.6)
    with pytest.raises(NoiseError, match="garbled"):
        edge_times(time, np.where(time > 3e-9, np.nan, values), PERIOD, 0.6)
    with pytest.raises(NoiseError, match="sb"):
        switching_time(time, {"sa": values, "sb": np.full_like(values, 1.35)}, PERIOD, 0.6)


def test_device_densities_from_a_noise_plot():
    print("splitting a noise plot by device")
    vectors = read_plot(CASES / "noise_detail.raw.txt", NOISE_PLOT)
    densities = device_densities(vectors)
    assert densities == pytest.approx({
        "m.xdut.xopen.xcore.xa1.msky130_fd_pr__nfet_01v8_lvt": 9e-16,
        "r.xdut.xopen.xinput.xrb_p.x0.rbody": 1e-16,
        "rlop": 1.44e-16,
        "rsp": 4e-16,
    })
    assert noise_gain(vectors) == pytest.approx(5.0)
    assert device_path("m.xdut.xopen.xcore.xa1.msky130_fd_pr__nfet_01v8_lvt") == (
        "xdut", "xopen", "xcore", "xa1", "msky130_fd_pr__nfet_01v8_lvt")
    assert device_path("rsp") == ("rsp",)

    groups = {"core": lambda path: path[:3] == ("xdut", "xopen", "xcore"),
              "source": lambda path: path == ("rsp",)}
    sums, counts = group_densities(densities, groups)
    assert sums == pytest.approx({"core": 9e-16, "source": 4e-16, "other": 2.44e-16})
    assert counts == {"core": 1, "source": 1, "other": 2}
    with pytest.raises(NoiseError, match="falls in"):
        group_densities(densities, dict(groups, everything=lambda path: True))


def test_device_densities_must_add_up():
    vectors = read_plot(CASES / "noise_detail_incomplete.raw.txt", NOISE_PLOT)
    with pytest.raises(NoiseError, match="add to"):
        device_densities(vectors)
    with pytest.raises(NoiseError, match="points-per-summary"):
        device_densities({"onoise_spectrum": np.array([1e-8]), "inoise_spectrum": np.array([1e-9])})


def test_source_at_343_kelvin():
    print("referring the input network to a 290 K source while the source sits at 343 K")
    gain = 0.9
    source = 4 * BOLTZMANN * 343.15 * 200 * gain ** 2
    network = 0.25 * 4 * BOLTZMANN * 290 * 200 * gain ** 2
    assert source_temperature(source, gain) == pytest.approx(343.15)
    assert referred_to_source(network, gain) == pytest.approx(0.25)
    # The simulated ratio reads 343.15/290 low.
    assert network / source == pytest.approx(0.25 * 290 / 343.15)


def test_noise_figure_by_hand():
    print("checking NF_est against a hand calculation")
    alpha, c, a0 = 0.9, 0.6, 4.0
    unit = c ** 2 * a0 ** 2 * 4 * BOLTZMANN * 290 * 200
    figure = noise_figure(alpha, c, 0.25, s_gm=5 * unit / alpha, s_other=2 * unit, a0=a0)
    assert figure.source == pytest.approx(2.5)
    assert figure.input_network == pytest.approx(0.625)
    assert figure.transconductors == pytest.approx(5.0)
    assert figure.others == pytest.approx(2.0)
    assert figure.db == pytest.approx(10 * math.log10(10.125))
    assert sum(figure.shares().values()) == pytest.approx(1.0)


def test_noise_figure_when_the_source_share_doubles():
    print("doubling the source's share of the output noise: NF falls by 3.01 dB")
    alpha, c, a0 = 0.94, 0.63, 3.5
    unit = c ** 2 * a0 ** 2 * 4 * BOLTZMANN * 290 * 200
    source = alpha / c ** 2
    quarter = noise_figure(alpha, c, 0.0, s_gm=2 * source * unit / alpha, s_other=source * unit, a0=a0)
    half = noise_figure(alpha, c, 0.0, s_gm=0.5 * source * unit / alpha, s_other=0.5 * source * unit, a0=a0)
    assert quarter.shares()["source"] == pytest.approx(0.25)
    assert half.shares()["source"] == pytest.approx(0.5)
    assert half.db - quarter.db == pytest.approx(-10 * math.log10(2), abs=1e-9)

    # doubling 1 + N_in adds the source term once more
    base = noise_figure(alpha, c, 0.2, s_gm=3 * unit, s_other=unit, a0=a0)
    doubled = noise_figure(alpha, c, 1.4, s_gm=3 * unit, s_other=unit, a0=a0)
    expected = 10 * math.log10((base.factor + 1.2 * source) / base.factor)
    assert doubled.db - base.db == pytest.approx(expected, abs=1e-9)


def test_noise_figure_rejects_nonsense():
    with pytest.raises(NoiseError):
        noise_figure(0.9, 0.6, -0.1, 1e-15, 1e-15, 4.0)
    with pytest.raises(NoiseError):
        noise_figure(0.9, 0.6, 0.1, 1e-15, 1e-15, 0.0)


# Noise post script

CORE = "xdut.xopen.xcore."
CORNER_KELVIN = 343.15


def write_noise_plot(path, contributions, gain):
    """A noise1 plot in ngspice's form: each device's total (V/sqrt(Hz)) and one source under it."""
    names, values = ["frequency", "inoise_spectrum"], [1e7, 0.0]
    for device, density in contributions.items():
        tail = "_thermal" if device.startswith("onoise_r") else ".id"
        names += [device, device + tail]
        values += [math.sqrt(density)] * 2
    total = math.sqrt(sum(contributions.values()))
    names.append("onoise_spectrum")
    values += [total]
    values[1] = total / gain
    lines = ["Title: * noise bench case", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n\n")


def write_bench(directory, mode, edges, n_in, s_gm, s_other, gate_gain=0.95, load_gain=8.0,
                output_gain=7.0, kelvin=CORNER_KELVIN, bias=None, extra=None):
    """The files that the noise deck writes for one mode, with known answers."""
    thermal = 4 * BOLTZMANN * 100

    # edges
    time = square_wave(40e-12, 40e-12)[0]
    columns = [time] + [square_wave(rise, fall)[1] for rise, fall in edges.values()]
    header = "time " + " ".join(f"v({CORE}{node})" for node in edges)
    np.savetxt(directory / f"noise_edges_{mode}.txt", np.column_stack(columns), fmt="%.9e", header=header, comments=" ")

    # operating point
    levels = bias or {"sa": 0.02, "sb": 1.35, "sas": 0.02 if mode == "ln" else 1.35, "sbs": 1.35}
    lines = ["Title: * noise bench case", "Date: today", "Plotname: Operating Point", "Flags: real",
             "No. Variables: 4", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({CORE}{node})\tvoltage" for index, node in enumerate(levels)]
    lines += ["Values:", f" 0\t{levels['sa']:.6e}"] + [f"\t{levels[node]:.6e}" for node in ("sb", "sas", "sbs")]
    (directory / f"noise_bias_{mode}.raw").write_text("\n".join(lines) + "\n\n")

    # gates to output at 10 MHz
    gates = 0.3 - 0.4j
    out = load_gain * gates * (0.6 + 0.8j)
    row = [1e7, out.real / 2, out.imag / 2, -out.real / 2, -out.imag / 2,
           gates.real / 2, gates.imag / 2, -gates.real / 2, -gates.imag / 2]
    (directory / f"noise_load_{mode}.txt").write_text(
        " frequency v(outp) v(outp) v(outn) v(outn) v(xdut.xopen.gp) v(xdut.xopen.gp) v(xdut.xopen.gn) v(xdut.xopen.gn)\n "
        + " ".join(f"{value:.12e}" for value in row) + "\n")

    # gate noise at 910 MHz: Rb at the ratio n_in to a 290 K source
    rb = 0.5 * n_in * 4 * BOLTZMANN * 290 * 200 * gate_gain ** 2
    gate = {"onoise_rsp": thermal * kelvin * gate_gain ** 2, "onoise_rsn": thermal * kelvin * gate_gain ** 2,
            "onoise_r.xdut.xopen.xinput.xrb_p.x0.rbody": rb, "onoise_r.xdut.xopen.xinput.xrb_n.x0.rbody": rb,
            "onoise.m.xdut.xopen.xcore.xa1.msky130_fd_pr__nfet_01v8_lvt": 3 * rb}
    write_noise_plot(directory / f"noise_gate_{mode}.raw", gate, gate_gain)

    # output noise at 10 MHz
    output = {"onoise_rsp": thermal * kelvin * output_gain ** 2, "onoise_rsn": thermal * kelvin * output_gain ** 2,
              "onoise_r.xdut.xopen.xinput.xrb_p.x0.rbody": 5e-15, "onoise.m.xdut.xopen.xbias.xrep.msky130_fd_pr__nfet_01v8_lvt": 1e-16,
              "onoise.m.xdut.xopen.xcore.xa1.msky130_fd_pr__nfet_01v8_lvt": 0.5 * s_gm,
              "onoise.m.xdut.xopen.xcore.xa2.msky130_fd_pr__nfet_01v8_lvt": 0.5 * s_gm,
              "onoise.m.xdut.xopen.xload.xpp.msky130_fd_pr__pfet_01v8_lvt": 0.75 * s_other,
              "onoise_rlop": 0.25 * s_other, **(extra or {})}
    write_noise_plot(directory / f"noise_output_{mode}.raw", output, output_gain)


def expected_db(tau, n_in, s_gm, s_other, a0):
    alpha = 1 - 4 / 3 * tau * 900e6
    c = 2 / math.pi * math.sin(math.pi * 900e6 * tau) / (math.pi * 900e6 * tau)
    return 10 * math.log10(alpha / c ** 2 * (1 + n_in)
                           + (alpha * s_gm + s_other) / (c ** 2 * a0 ** 2 * 4 * BOLTZMANN * 290 * 200))


LP = dict(edges={"sa": (40e-12, 60e-12), "sb": (40e-12, 60e-12)}, n_in=0.02, s_gm=4e-15, s_other=1.5e-15)
LN = dict(edges={"sa": (40e-12, 60e-12), "sb": (40e-12, 60e-12), "sas": (60e-12, 80e-12), "sbs": (60e-12, 80e-12)},
          n_in=0.05, s_gm=2.5e-15, s_other=0.5e-15, load_gain=7.5)


def run_noise_post(directory, temperature="70"):
    return run_post_script("jujam.post_noise", directory, SIGNOFF_VDD="1.35", SIGNOFF_TEMP=temperature)


def test_post_noise_figures_at_343_kelvin(tmp_path):
    print("running the noise post script on known files at 70 C")
    write_bench(tmp_path, "lp", **LP)
    write_bench(tmp_path, "ln", **LN)
    code, figures, error = run_noise_post(tmp_path)
    assert code == 0, error
    assert figures["tau_sw_lp_ps"] == pytest.approx(50.0, abs=0.3)
    assert figures["tau_sw_ln_ps"] == pytest.approx(60.0, abs=0.3)
    assert figures["alpha_lp"] == pytest.approx(1 - 4 / 3 * 50e-12 * 900e6, abs=1e-3)
    assert figures["n_in_lp"] == pytest.approx(0.02, abs=1e-4)
    assert figures["n_in_ln"] == pytest.approx(0.05, abs=1e-4)
    assert figures["nf_lp_db"] == pytest.approx(expected_db(50e-12, 0.02, 4e-15, 1.5e-15, 0.95 * 8.0), abs=0.01)
    assert figures["nf_ln_db"] == pytest.approx(expected_db(60e-12, 0.05, 2.5e-15, 0.5e-15, 0.95 * 7.5), abs=0.01)


def test_post_noise_rejects_a_source_at_another_temperature(tmp_path):
    write_bench(tmp_path, "lp", **LP)
    write_bench(tmp_path, "ln", **LN)
    code, figures, error = run_noise_post(tmp_path, temperature="27")
    assert code != 0 and not figures
    assert "reads 343.2 K, the circuit is at 300.1 K" in error


@pytest.mark.parametrize("mode, change, message", [
    ("lp", {"bias": {"sa": 1.35, "sb": 0.02, "sas": 1.35, "sbs": 1.35}}, "sa sits at 1.350 V, not low"),
    ("lp", {"bias": {"sa": 0.02, "sb": 1.35, "sas": 0.02, "sbs": 1.35}}, "sas sits at 0.020 V, not high"),
    ("ln", {"bias": {"sa": 0.02, "sb": 1.35, "sas": 1.35, "sbs": 1.35}}, "sas sits at 1.350 V, not low"),
    ("ln", {"extra": {"onoise_r.xdut.xopen.xspare.x0.rbody": 1e-16}}, "no known group"),
])
def test_post_noise_rejects(tmp_path, mode, change, message):
    print(f"expecting the noise post script to fail: {message}")
    write_bench(tmp_path, "lp", **(dict(LP, **change) if mode == "lp" else LP))
    write_bench(tmp_path, "ln", **(dict(LN, **change) if mode == "ln" else LN))
    code, figures, error = run_noise_post(tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_post_noise_rejects_missing_and_garbled_files(tmp_path):
    print("expecting failures on a missing and a garbled noise file")
    write_bench(tmp_path, "lp", **LP)
    write_bench(tmp_path, "ln", **LN)
    (tmp_path / "noise_gate_ln.raw").unlink()
    code, figures, error = run_noise_post(tmp_path)
    assert code != 0 and not figures and "missing" in error

    write_bench(tmp_path, "ln", **LN)
    text = (tmp_path / "noise_output_lp.raw").read_text()
    (tmp_path / "noise_output_lp.raw").write_text(text[:len(text) // 2])
    code, figures, error = run_noise_post(tmp_path)
    assert code != 0 and not figures and "noise_output_lp.raw" in error
