# Model conversion gain

import os
import sys

from jujam import model
from jujam.model_bench import (CORE, EDGE_NODES, LO_FREQUENCY, MIXER_DECK, MODES, SWEEP, SWEEP_DECK, SWEEP_VECTORS,
                               BenchError, edges_and_dividers, environment, run_deck, sections)
from jujam.noise import NoiseError
from jujam.waveform import WaveformError

# Stand in for the model bench's drain sweeps, whose lines are then dropped
DRAIN = "drain_sweep_left_out"

# A 5 ns transient in place of the model bench's 20 ns. Read from 2 ns on, tau_sw stays within
# 0.1 ps of the long run's at tt and ss_hot.
EDGE_RUN = "tran 2p 5n 2n 2p"

# One mode's runs: edges, gate divider, then the load by current injection
MODE_RUNS = """alterparam mode={number}
reset
save {edges}
{edge_run}
wrdata model_edges_{number}.txt {edges}
delete all
alter @vrf[acmag]=1
alter @iload[acmag]=0
op
ac lin 1 910meg 910meg
wrdata model_gates_{number}.txt v(xdut.xopen.gp) v(xdut.xopen.gn) v(rfp) v(rfn)
alter @vrf[acmag]=0
alter @iload[acmag]=1
ac lin 1 10meg 10meg
wrdata model_load_{number}.txt v(outp) v(outn)"""


def sweep_deck(env):
    """The model bench's sweep deck with only the gate sweep of each mode."""
    start, stop, step = SWEEP
    text = SWEEP_DECK.format(header=env["header"], netlist=env["netlist"], start=start, stop=stop, step=step,
                             vectors=" ".join(SWEEP_VECTORS), drain_gates=DRAIN, drain_outputs=DRAIN,
                             drain_vectors=DRAIN)

    # Drop the drain sweeps and their wrdata lines
    lines = text.splitlines()
    kept = [line for line in lines if DRAIN not in line]
    gate_sweep = f"dc vgp {start} {stop} {step}"
    if len(lines) - len(kept) != 4 or kept.count(gate_sweep) != 2:
        raise BenchError("the model bench's sweep deck no longer holds one gate and one drain sweep a mode")
    return "\n".join(kept) + "\n"


def mixer_deck(env, root):
    """The model bench's mixer deck with the edges, divider and load runs alone."""
    runs = [MODE_RUNS.format(number=number, edge_run=EDGE_RUN,
                             edges=" ".join(f"v({CORE}{node})" for node in EDGE_NODES[mode]))
            for mode, number in MODES]
    return MIXER_DECK.format(header=env["header"], netlist=env["netlist"], root=root, modes="\n".join(runs))


def gains(directory, vdd):
    """Model gain of each mode from the runs in directory, with its parameters."""
    by_mode = sections(directory)
    results = {}
    for mode, number in MODES:
        tau, _, pin_divider, impedance = edges_and_dividers(directory, mode, number, vdd)
        gm0 = sum(section[0] for section in by_mode[mode])
        results[mode] = {"g1": [section[0] for section in by_mode[mode]], "gm0": gm0, "tau": tau,
                         "pin_divider": pin_divider, "load": impedance,
                         "gain_db": model.gain_db(gm0, impedance, LO_FREQUENCY, tau, pin_divider)}
    return results


def report(results):
    """Print each mode's parameters, then its gain as name = number."""
    for mode, result in results.items():
        g1 = ", ".join(f"{name} {value * 1e3:.4f} mS" for name, value in zip(("base", "segment"), result["g1"]))
        print(f"{mode}: g1 {g1}, gm0 {result['gm0'] * 1e3:.4f} mS, load {result['load']:.0f} ohm, "
              f"gates over pins {result['pin_divider']:.4f}, tau_sw {result['tau'] * 1e12:.2f} ps")
    for mode, result in results.items():
        print(f"gain_{mode}_db = {result['gain_db']:.3f}")


def main():
    root = os.getcwd()
    if sys.argv[1:]:
        print(f"error: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 2
    print("model conversion gain from a DC sweep of the core, the load, the gate divider and tau_sw")
    try:
        env = environment()
        run_deck(env["dir"], "gain_sweep.sp", sweep_deck(env))
        run_deck(env["dir"], "gain_mixer.sp", mixer_deck(env, root))
        report(gains(env["dir"], env["vdd"]))
    except (BenchError, NoiseError, WaveformError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
