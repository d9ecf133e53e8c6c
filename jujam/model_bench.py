# Model parameters from block runs

import cmath
import math
import os
import subprocess
import sys

import numpy as np

from jujam import model
from jujam.post_conversion import measure as conversion_measure
from jujam.spectrum import MeasurementError
from jujam.noise import NoiseError, switching_time
from jujam.post_common import PostError
from jujam.post_noise import split
from jujam.waveform import WaveformError, read_wrdata

LO_FREQUENCY = 900e6
RF_FREQUENCY = 910e6
IF_FREQUENCY = 10e6
BOLTZMANN = 1.380649e-23
SWEEP = (-0.15, 0.15, 0.002)
MODES = (("lp", 0), ("ln", 1))
CORE = "xdut.xopen.xcore."
EDGE_NODES = {"lp": ("sa", "sb"), "ln": ("sa", "sb", "sas", "sbs")}
SWEEP_VECTORS = ("v(gp)", "v(vb)", "v(xcore.sa)", "v(xcore.sas)", "i(vout_p)", "i(vout_n)")
DRAIN_GATES = (-0.06, 0.06, 0.005)
DRAIN_OUTPUTS = (-0.16, 0.16, 0.02)
DRAIN_VECTORS = ("v(gp)", "v(vb)", "v(outn)", "v(xcore.sa)", "v(xcore.sas)", "i(vout_n)")
LOAD_VECTORS = ("frequency", "v(outp)", "v(outn)")
GATE_VECTORS = ("frequency", "v(xdut.xopen.gp)", "v(xdut.xopen.gn)", "v(rfp)", "v(rfn)")
CYCLE_OFFSETS = (-0.06, -0.03, 0.03, 0.06)
CYCLE_VECTORS = ("time", "i(vout_p)", "i(vout_n)")
CYCLE_POINTS = 256
SWING = (-0.3, 0.3, 0.005)
SWING_VECTORS = ("v(outp)", "v(outn)", "i(vdiff)")

# The core alone, pair A held on through the LO buffers, outputs held at the CMFB target.
# The drain sweeps then move OUTN as well, over about the IF swing.
SWEEP_DECK = """* JUJAM model sweep
.include {header}
.include {netlist}
.param mode=0
vdd vdd 0 {{vdd}}
iref vdd iref 10u
vmode mode 0 {{mode*vdd}}
xbias iref vb nbias vdd 0 jujam_vb_gen
vlop lop 0 {{vdd}}
vlon lon 0 0
xbuffer_a lop da vdd 0 jujam_lo_buffer
xbuffer_b lon db vdd 0 jujam_lo_buffer
vgp gp vb 0
vgn gn vb 0
vout_p outp 0 {{0.5*vdd}}
vout_n outn 0 {{0.5*vdd}}
xcore da db gp gn outp outn mode vdd 0 jujam_core
.control
set wr_singlescale
set wr_vecnames
dc vgp {start} {stop} {step}
wrdata model_sweep_lp.txt {vectors}
dc vgp {drain_gates} vout_n {drain_outputs}
wrdata model_drain_lp.txt {drain_vectors}
alterparam mode=1
reset
dc vgp {start} {stop} {step}
wrdata model_sweep_ln.txt {vectors}
dc vgp {drain_gates} vout_n {drain_outputs}
wrdata model_drain_ln.txt {drain_vectors}
.endc
.end
"""

# The whole mixer, LO held with pair A on for the small-signal runs, running for the edges.
MIXER_DECK = """* JUJAM model small-signal runs
.include {header}
.include {netlist}
.include {root}/spice/jujam_mixer.spice
.param flo=900e6 mode=0
vdd vdd 0 {{vdd}}
iref vdd iref 10u
vmode mode 0 {{mode*vdd}}
vlop lop_source 0 dc {{vdd}} pulse(0 {{vdd}} 0 60p 60p {{0.5/flo-60p}} {{1/flo}})
vlon lon_source 0 dc 0 pulse({{vdd}} 0 0 60p 60p {{0.5/flo-60p}} {{1/flo}})
rlop lop_source lop 50
rlon lon_source lon 50
vrfn rfn_source 0 dc 0.6
vrf rfp_source rfn_source dc 0 ac 1
rsp rfp_source rfp 100
rsn rfn_source rfn 100
xdut rfp rfn lop lon iref mode outp outn vdd 0 jujam_mixer
cop outp 0 0.5p
con outn 0 0.5p
iload outn outp dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
{modes}
.endc
.end
"""

# One mode's runs: edges, gate divider, output noise, then the load by current injection
MODE_RUNS = """alterparam mode={number}
reset
save {edges}
tran 2p 20n 6n 2p
wrdata model_edges_{number}.txt {edges}
delete all
alter @vrf[acmag]=1
alter @iload[acmag]=0
op
ac lin 1 910meg 910meg
wrdata model_gates_{number}.txt v(xdut.xopen.gp) v(xdut.xopen.gn) v(rfp) v(rfn)
noise v(outp,outn) vrf lin 1 10meg 10meg 1
write model_noise_{number}.raw all
alter @vrf[acmag]=0
alter @iload[acmag]=1
ac lin 1 10meg 10meg
wrdata model_load_{number}.txt v(outp) v(outn)"""


# The core alone with the LO running as in the mixer deck, the gates held apart by each differential
# offset in turn and the outputs held at VDD/2. The first LO period settles the source nodes.
CYCLE_DECK = """* JUJAM model cycle runs
.include {header}
.include {netlist}
.param flo={flo}
vdd vdd 0 {{vdd}}
iref vdd iref 10u
vmode mode 0 0
xbias iref vb nbias vdd 0 jujam_vb_gen
* An ideal 100 pF holds V_B still against the gates' kicks at the LO rate, as Cc does in the mixer.
cvb vb 0 100p
vlop lop_source 0 dc {{vdd}} pulse(0 {{vdd}} 0 60p 60p {{0.5/flo-60p}} {{1/flo}})
vlon lon_source 0 dc 0 pulse({{vdd}} 0 0 60p 60p {{0.5/flo-60p}} {{1/flo}})
rlop lop_source lop 50
rlon lon_source lon 50
xbuffer_a lop da vdd 0 jujam_lo_buffer
xbuffer_b lon db vdd 0 jujam_lo_buffer
vgp gp vb 0
vgn gn vb 0
vout_p outp 0 {{0.5*vdd}}
vout_n outn 0 {{0.5*vdd}}
xcore da db gp gn outp outn mode vdd 0 jujam_core
.control
set wr_singlescale
set wr_vecnames
save i(vout_p) i(vout_n)
{runs}
.endc
.end
"""

# One mode at one gate offset
CYCLE_RUN = """alter vmode dc = {mode_voltage}
alter vgp dc = {half}
alter vgn dc = {minus_half}
tran 5p {stop} {start} 5p
wrdata model_cycle_{number}_{index}.txt i(vout_p) i(vout_n)
destroy all"""

# The IF load alone with its CMFB loop closed, sinking the core's mean current at each output,
# its outputs forced apart and free in common mode
LOAD_DECK = """* JUJAM model load sweep
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iref vdd iref 10u
vmode mode 0 0
xbias iref vb nbias vdd 0 jujam_vb_gen
xload outp outn pg pg nbias mode vdd 0 jujam_if_load
isink_p outp 0 0
isink_n outn 0 0
vdiff outp outn 0
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

# One mode at its sink current
LOAD_RUN = """alter vmode dc = {mode_voltage}
alter isink_p dc = {current}
alter isink_n dc = {current}
dc vdiff {start} {stop} {step}
wrdata model_swing_{number}.txt {vectors}"""


class BenchError(Exception):
    pass


def environment():
    """Corner and paths that signoff sets for a command bench."""
    try:
        values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "vdd", "temp")}
        values["vdd"], values["temp"] = float(values["vdd"]), float(values["temp"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _TEMP must be set") from None
    if not (0 < values["vdd"] < math.inf and -273.15 < values["temp"] < math.inf):
        raise BenchError(f"corner of {values['vdd']} V and {values['temp']} C is not usable")
    return values


def run_deck(directory, name, text):
    """Write a deck and run ngspice on one thread; any error fails the bench."""
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"running {name}", flush=True)
    log = os.path.join(directory, name.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or any(line.lower().startswith("error") for line in text.splitlines()):
        raise BenchError(f"ngspice failed on {name}, see {log}")


def write_decks(env, root):
    """Both block decks for this corner."""
    start, stop, step = SWEEP
    low, high = (round(0.5 * env["vdd"] + offset, 4) for offset in DRAIN_OUTPUTS[:2])
    output_step = DRAIN_OUTPUTS[2]
    sweep = SWEEP_DECK.format(header=env["header"], netlist=env["netlist"], start=start, stop=stop, step=step,
                              vectors=" ".join(SWEEP_VECTORS), drain_gates=" ".join(map(str, DRAIN_GATES)),
                              drain_outputs=f"{low} {high} {output_step}", drain_vectors=" ".join(DRAIN_VECTORS))
    runs = [MODE_RUNS.format(number=number, edges=" ".join(f"v({CORE}{node})" for node in EDGE_NODES[mode]))
            for mode, number in MODES]
    mixer = MIXER_DECK.format(header=env["header"], netlist=env["netlist"], root=root, modes="\n".join(runs))
    return sweep, mixer


def cycle_deck(env):
    """The cycle runs for this corner: each mode at each gate offset."""
    period = 1.0 / LO_FREQUENCY
    runs = [CYCLE_RUN.format(mode_voltage=f"{number * env['vdd']:.6g}", half=offset / 2, minus_half=-offset / 2,
                             stop=f"{2 * period:.6g}", start=f"{period:.6g}", number=number, index=index)
            for _, number in MODES for index, offset in enumerate(CYCLE_OFFSETS)]
    return CYCLE_DECK.format(header=env["header"], netlist=env["netlist"], flo=f"{LO_FREQUENCY:.6g}",
                             runs="\n".join(runs))


def load_deck(env, sink_currents):
    """The load sweeps for this corner, each mode sinking its mean current at each output."""
    start, stop, step = SWING
    runs = [LOAD_RUN.format(mode_voltage=f"{number * env['vdd']:.6g}", current=f"{sink_currents[mode]:.6g}", start=start,
                            stop=stop, step=step, number=number, vectors=" ".join(SWING_VECTORS))
            for mode, number in MODES]
    return LOAD_DECK.format(header=env["header"], netlist=env["netlist"], runs="\n".join(runs))


def sections(directory):
    """(g1, g2, g3, R_sw,on) of each section that is on, by mode, from the DC sweeps."""
    sweeps = {}
    for mode, _ in MODES:
        path = os.path.join(directory, f"model_sweep_{mode}.txt")
        sweeps[mode] = read_wrdata(path, SWEEP_VECTORS)
    lp, ln = sweeps["lp"], sweeps["ln"]
    if len(lp["v(gp)"]) != len(ln["v(gp)"]) or np.max(np.abs(lp["v(gp)"] - ln["v(gp)"])) > 1e-9:
        raise BenchError("the two sweeps do not share their gate voltages")

    # Read pin currents, which the core sinks, and find the bias point
    outn = {mode: -sweeps[mode]["i(vout_n)"] for mode in sweeps}
    total = {mode: -(sweeps[mode]["i(vout_p)"] + sweeps[mode]["i(vout_n)"]) for mode in sweeps}
    gate = lp["v(gp)"]
    centre = len(gate) // 2
    if abs(gate[centre] - lp["v(vb)"][centre]) > 1e-6:
        raise BenchError(f"the sweep's middle point is {gate[centre] - lp['v(vb)'][centre]:.3g} V off the bias")

    # Base section: OUTN carries its GP device, SA its source
    source = lp["v(xcore.sa)"]
    base = model.taylor(gate - source, outn["lp"], gate[centre] - source[centre])
    base_switch = source[centre] / total["lp"][centre]

    # Segment section: what low-noise mode adds, on SAS
    segment_source = ln["v(xcore.sas)"]
    segment_current = outn["ln"] - outn["lp"]
    segment = model.taylor(gate - segment_source, segment_current, gate[centre] - segment_source[centre])
    segment_switch = segment_source[centre] / (total["ln"][centre] - total["lp"][centre])
    if not (base_switch > 0 and segment_switch > 0):
        raise BenchError(f"switch resistances of {base_switch:.3g} and {segment_switch:.3g} ohm are not usable")
    return {"lp": [base + (base_switch,)], "ln": [base + (base_switch,), segment + (segment_switch,)]}


def _drain_sweeps(directory, vdd):
    """Both modes' drain sweeps and the index of their bias point."""
    sweeps = {mode: read_wrdata(os.path.join(directory, f"model_drain_{mode}.txt"), DRAIN_VECTORS)
              for mode, _ in MODES}
    lp, ln = sweeps["lp"], sweeps["ln"]
    shared = ("v(gp)", "v(outn)")
    if any(len(lp[name]) != len(ln[name]) or np.max(np.abs(lp[name] - ln[name])) > 1e-9 for name in shared):
        raise BenchError("the two drain sweeps do not share their gate and output voltages")

    # Find the bias: gate at V_B, OUTN at VDD/2
    distance = np.abs(lp["v(gp)"] - lp["v(vb)"]) + np.abs(lp["v(outn)"] - 0.5 * vdd)
    centre = int(np.argmin(distance))
    if distance[centre] > 1e-6:
        raise BenchError(f"the drain sweep has no point at the bias, {distance[centre]:.3g} V off")
    return lp, ln, centre


def drain_sections(directory, vdd):
    """(k21, k12) of each section that is on, by mode, from the drain sweeps."""
    lp, ln, centre = _drain_sweeps(directory, vdd)

    # Fit each section against its own source: OUTN carries the GP devices, which the core sinks
    def fit(current, source):
        vgs, vds = lp["v(gp)"] - source, lp["v(outn)"] - source
        return model.drain_coefficients(vgs, vds, current, (vgs[centre], vds[centre]))

    base = fit(-lp["i(vout_n)"], lp["v(xcore.sa)"])
    segment = fit(-(ln["i(vout_n)"] - lp["i(vout_n)"]), ln["v(xcore.sas)"])
    return {"lp": [base], "ln": [base, segment]}


def output_sections(directory, vdd):
    """k03 of each section that is on, by mode, from the drain sweeps at the bias gate voltage."""
    lp, ln, centre = _drain_sweeps(directory, vdd)
    gate = np.abs(lp["v(gp)"] - lp["v(gp)"][centre]) <= 1e-6

    # Fit each section against its own source along OUTN
    def fit(current, source):
        vds = (lp["v(outn)"] - source)[gate]
        return model.output_coefficient(vds, current[gate], vds[np.flatnonzero(gate) == centre][0])

    base = fit(-lp["i(vout_n)"], lp["v(xcore.sa)"])
    segment = fit(-(ln["i(vout_n)"] - lp["i(vout_n)"]), ln["v(xcore.sas)"])
    return {"lp": [base], "ln": [base, segment]}


def _last_period(path):
    """OUTP and OUTN pin currents over the file's last LO period, on an even grid."""
    run = read_wrdata(path, CYCLE_VECTORS)
    time = run["time"]
    period = 1.0 / LO_FREQUENCY
    if np.any(np.diff(time) <= 0) or time[-1] - time[0] < period * (1 - 1e-3):
        raise BenchError(f"{path} does not hold one LO period of increasing time")
    grid = time[-1] - period + period * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    return np.interp(grid, time, run["i(vout_p)"]), np.interp(grid, time, run["i(vout_n)"])


def cycle_sections(directory):
    """g1(t) and a3(t) of the whole core, and the mean current it sinks at each output, by mode."""
    results = {}
    for mode, number in MODES:
        runs = [_last_period(os.path.join(directory, f"model_cycle_{number}_{index}.txt"))
                for index in range(len(CYCLE_OFFSETS))]

        # Read the pins as the core sinks: OUTN carries pair A's GP device
        differential = np.array([outp - outn for outp, outn in runs])
        common = np.array([-(outp + outn) for outp, outn in runs])
        _, g1, _, a3 = model.cycle_coefficients(CYCLE_OFFSETS, differential)
        sink = float(np.mean(model.cycle_coefficients(CYCLE_OFFSETS, common)[0])) / 2.0
        if not sink > 0:
            raise BenchError(f"{mode}: the core sinks {sink:.3g} A at each output")
        results[mode] = {"g1": g1, "a3": a3, "sink": sink}
    return results


def swing_coefficients(directory, vdd):
    """(b1, b3) of the IF load's differential current against its differential voltage, by mode."""
    results = {}
    for mode, number in MODES:
        path = os.path.join(directory, f"model_swing_{number}.txt")
        sweep = read_wrdata(path, SWING_VECTORS)
        voltage = sweep["v(outp)"] - sweep["v(outn)"]

        # Check that the CMFB held the common mode, then read the current forced into OUTP
        centre = int(np.argmin(np.abs(voltage)))
        common = 0.5 * (sweep["v(outp)"][centre] + sweep["v(outn)"][centre])
        if not 0.3 * vdd < common < 0.7 * vdd:
            raise BenchError(f"{mode}: the load's common mode of {common:.3f} V is off its loop's target")
        results[mode] = model.load_coefficients(voltage, -sweep["i(vdiff)"])
    return results


def edges_and_dividers(directory, mode, number, vdd):
    """tau_sw, the gates over the EMF, the gates over the pins and the differential load of one mode."""
    def file(kind):
        return os.path.join(directory, f"model_{kind}_{number}.txt")

    # Read the source-node edges
    names = [f"v({CORE}{node})" for node in EDGE_NODES[mode]]
    edges = read_wrdata(file("edges"), ["time"] + names)
    tau, _ = switching_time(edges["time"], {name: edges[name] for name in names}, 1.0 / LO_FREQUENCY, 0.5 * vdd)

    # Refer IIP3 to the source EMF (1 V), and the gain to the pins as the conversion bench reads it
    gates = read_wrdata(file("gates"), GATE_VECTORS)
    gate_swing = gates[GATE_VECTORS[1]][0] - gates[GATE_VECTORS[2]][0]
    pin_swing = gates[GATE_VECTORS[3]][0] - gates[GATE_VECTORS[4]][0]
    divider = abs(gate_swing)
    pin_divider = abs(gate_swing / pin_swing) if abs(pin_swing) > 0 else 0.0
    load = read_wrdata(file("load"), LOAD_VECTORS)
    impedance = abs(load["v(outp)"][0] - load["v(outn)"][0])
    if not (tau > 0 and divider > 0 and pin_divider > 0 and impedance > 0):
        raise BenchError(f"{mode}: tau_sw {tau:.3g} s, dividers {divider:.3g} and {pin_divider:.3g} and load "
                         f"{impedance:.3g} ohm are not usable")
    return tau, divider, pin_divider, impedance


def small_signal(directory, mode, number, vdd, temperature):
    """tau_sw, the input divider, the differential load and gamma of one mode."""
    tau, divider, pin_divider, impedance = edges_and_dividers(directory, mode, number, vdd)
    sums, _ = split(os.path.join(directory, f"model_noise_{number}.raw"))
    return tau, divider, pin_divider, impedance, sums["transconductors"]


def figures(parameters, temperature):
    """Model gain, NF and IIP3 of one mode from its parameters."""
    (tau, divider, pin_divider, impedance, transconductor_noise, section_list, drain_list, output_list, cycle,
     load_b3) = parameters
    gm0 = sum(section[0] for section in section_list)

    # Two devices are on, one at each output: S = 2 x 4kT gamma g1 (Z/2)^2
    gamma = transconductor_noise / (2.0 * BOLTZMANN * temperature * gm0 * impedance ** 2)

    # Swing the drains at the gate-to-output gain
    gate_gain = model.conversion_gain(gm0, impedance, LO_FREQUENCY, tau)
    drain = (sum(k21 for k21, _ in drain_list), sum(k12 for _, k12 in drain_list), gate_gain)

    # Take a3 through the LO cycle, and the output node's cubic: the load's and each on unit's k03/8
    cycle_a3 = model.cycle_cubic(cycle["g1"], cycle["a3"], gm0)
    drain_a3 = model.drain_cubic(*drain)
    output_b3 = load_b3 + sum(output_list) / 8.0
    load_a3 = model.load_cubic(load_b3, impedance, gm0, gate_gain)
    output_a3 = model.load_cubic(output_b3, impedance, gm0, gate_gain)
    return {
        "gain_db": model.gain_db(gm0, impedance, LO_FREQUENCY, tau, pin_divider),
        "nf_db": model.noise_figure_db(gm0, impedance, LO_FREQUENCY, tau, gamma, divider),
        "iip3_eq14_dbm": model.iip3_dbm(section_list, divider),
        "iip3_static_dbm": model.iip3_dbm(section_list, divider, drain),
        "iip3_cycle_dbm": model.intercept_dbm(gm0, [cycle_a3, drain_a3], divider),
        "iip3_load_dbm": model.intercept_dbm(gm0, [cycle_a3, drain_a3, load_a3], divider),
        "iip3_dbm": model.intercept_dbm(gm0, [cycle_a3, drain_a3, output_a3], divider),
        "gm0": gm0, "gamma": gamma, "drain": drain, "cycle_a3": cycle_a3, "load_b3": load_b3,
        "output_b3": output_b3, "output_a3": output_a3,
    }


def measure(env, root):
    """Model figures of both modes at this corner, with their parameters."""
    directory = env["dir"]
    sweep, mixer = write_decks(env, root)
    run_deck(directory, "model_sweep.sp", sweep)
    run_deck(directory, "model_cycle.sp", cycle_deck(env))

    # Sink the core's mean current from the load
    cycle_by_mode = cycle_sections(directory)
    run_deck(directory, "model_swing.sp", load_deck(env, {mode: cycle_by_mode[mode]["sink"] for mode, _ in MODES}))
    run_deck(directory, "model_mixer.sp", mixer)

    # Fit the sections, then read the small-signal runs
    temperature = env["temp"] + 273.15
    by_mode = sections(directory)
    drain_by_mode = drain_sections(directory, env["vdd"])
    output_by_mode = output_sections(directory, env["vdd"])
    swing_by_mode = swing_coefficients(directory, env["vdd"])
    results = {}
    for mode, number in MODES:
        tau, divider, pin_divider, impedance, noise = small_signal(directory, mode, number, env["vdd"], temperature)
        results[mode] = {"tau": tau, "divider": divider, "pin_divider": pin_divider, "load": impedance,
                         "sections": by_mode[mode], "sink": cycle_by_mode[mode]["sink"],
                         "load_b1": swing_by_mode[mode][0]}
        parameters = (tau, divider, pin_divider, impedance, noise, by_mode[mode], drain_by_mode[mode],
                      output_by_mode[mode], cycle_by_mode[mode], swing_by_mode[mode][1])
        results[mode].update(figures(parameters, temperature))
    return results


def report(results):
    """Print each mode's parameters, then its figures as name = number."""
    for mode, result in results.items():
        for name, (g1, g2, g3, r_switch) in zip(("base", "segment"), result["sections"]):
            print(f"{mode} {name}: g1 {g1 * 1e3:.4f} mS, g2 {g2 * 1e3:.4f} mA/V2, g3 {g3 * 1e3:.4f} mA/V3, "
                  f"R_sw,on {r_switch:.1f} ohm, g1 R_sw,on {g1 * r_switch:.4f}")
        k21, k12, gate_gain = result["drain"]
        print(f"{mode} drains: k21 {k21 * 1e3:.4f} mA/V3, k12 {k12 * 1e3:.4f} mA/V3, "
              f"gates to outputs {gate_gain:.3f}")
        cycle_a3 = result["cycle_a3"]
        print(f"{mode} cycle: a3 {abs(cycle_a3) * 1e3:.4f} mA/V3 at {math.degrees(cmath.phase(cycle_a3)):.1f} deg "
              f"against g1, {result['sink'] * 1e6:.1f} uA sunk at each output")
        print(f"{mode} output node: load {1 / result['load_b1']:.0f} ohm alone, b3 {result['load_b3'] * 1e6:.4f} uA/V3, "
              f"with the units' k03/8 {result['output_b3'] * 1e6:.4f} uA/V3, a3 {result['output_a3'] * 1e3:.4f} mA/V3")
        print(f"{mode}: tau_sw {result['tau'] * 1e12:.1f} ps, gates over EMF {result['divider']:.4f}, "
              f"gates over pins {result['pin_divider']:.4f}, "
              f"load {result['load']:.0f} ohm, gm0 {result['gm0'] * 1e3:.4f} mS, gamma {result['gamma']:.3f}")
    for mode, result in results.items():
        base = result["sections"][0]
        print(f"iip3_{mode}_dbm = {result['iip3_dbm']:.3f}")
        print(f"iip3_eq14_{mode}_dbm = {result['iip3_eq14_dbm']:.3f}")
        print(f"drain_loss_{mode}_db = {result['iip3_eq14_dbm'] - result['iip3_static_dbm']:.3f}")
        print(f"iip3_static_{mode}_dbm = {result['iip3_static_dbm']:.3f}")
        print(f"cycle_loss_{mode}_db = {result['iip3_static_dbm'] - result['iip3_cycle_dbm']:.3f}")
        print(f"load_loss_{mode}_db = {result['iip3_cycle_dbm'] - result['iip3_load_dbm']:.3f}")
        print(f"output_loss_{mode}_db = {result['iip3_load_dbm'] - result['iip3_dbm']:.3f}")
        print(f"model_gain_{mode}_db = {result['gain_db']:.3f}")
        print(f"model_nf_{mode}_db = {result['nf_db']:.3f}")
        print(f"r_switch_{mode}_ohm = {base[3]:.2f}")
        print(f"g1_r_switch_{mode} = {base[0] * base[3]:.4f}")
        if len(result["sections"]) > 1:
            segment = result["sections"][1]
            print(f"r_switch_segment_ohm = {segment[3]:.2f}")
            print(f"g1_r_switch_segment = {segment[0] * segment[3]:.4f}")
        print(f"tau_sw_{mode}_ps = {result['tau'] * 1e12:.2f}")


def conversion_deck(env, root):
    """The conversion bench's deck, on this corner's header and netlist."""
    with open(os.path.join(root, "benches", "conversion.sp")) as handle:
        text = handle.read()
    mixer = ".include ../spice/jujam_mixer.spice"
    if mixer not in text:
        raise BenchError("benches/conversion.sp no longer includes the mixer as expected")
    includes = f".include {env['header']}\n.include {env['netlist']}\n.include {root}/spice/jujam_mixer.spice"

    # check both transients
    step = "tran 20p 600n 300n 20p"
    if text.count(step) != 2:
        raise BenchError(f"benches/conversion.sp no longer holds two '{step}' lines")
    return text.replace(mixer, includes)


def check(env, root, results):
    """Transistor gain from the conversion transients, and the model's error against it."""
    run_deck(env["dir"], "model_check_conversion.sp", conversion_deck(env, root))
    errors = {}
    for mode, _ in MODES:
        gain, _ = conversion_measure(os.path.join(env["dir"], f"conversion_{mode}.txt"), env["vdd"])
        errors[mode] = (results[mode]["gain_db"], gain)
    for mode, (model_gain, transistor_gain) in errors.items():
        print(f"{mode}: model gain {model_gain:.3f} dB, transistors {transistor_gain:.3f} dB")
    for mode, (model_gain, transistor_gain) in errors.items():
        print(f"gain_error_{mode}_db = {abs(model_gain - transistor_gain):.3f}")
        print(f"model_gain_{mode}_db = {model_gain:.3f}")
        print(f"transistor_gain_{mode}_db = {transistor_gain:.3f}")


def main():
    root = os.getcwd()
    checking = sys.argv[1:] == ["--check"]
    if sys.argv[1:] not in ([], ["--check"]):
        print(f"error: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 2
    print("model figures; NF is an estimate from .noise with the LO held, without the load's current sources")
    try:
        env = environment()
        if checking:
            # Check the model's gain from the runs that the model_gain bench makes for the mismatch rows.
            from jujam import model_gain
            run_deck(env["dir"], "gain_sweep.sp", model_gain.sweep_deck(env))
            run_deck(env["dir"], "gain_mixer.sp", model_gain.mixer_deck(env, root))
            check(env, root, model_gain.gains(env["dir"], env["vdd"]))
        else:
            report(measure(env, root))
    except (BenchError, PostError, NoiseError, WaveformError, model.ModelError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
