# Datasheet plots

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jujam.loop import LoopError, NoCrossing, loop_phase_deg, phase_margin  # noqa: E402
from jujam.post_cmfb import MODES, PostError, loop_gain  # noqa: E402
from jujam.waveform import WaveformError  # noqa: E402

LOOP_PICTURE = os.path.join(ROOT, "doc", "cmfb_loop_gain.png")
NOISE_PICTURE = os.path.join(ROOT, "doc", "nf_split.png")
LOOP_CORNER = "tt"
NOISE_CORNERS = ("tt", "ss_hot")
MODE_NAMES = {"lp": "LP", "ln": "LN"}
MODE_COLOURS = {"lp": "tab:blue", "ln": "tab:red"}
GROUPS = ("source", "input network", "transconductors", "others")
GROUP_COLOURS = ("tab:green", "tab:purple", "tab:orange", "tab:gray")
SIZE = (6, 4)
DPI = 100

# post log tolerances, one unit in the last printed digit
MARGIN_TOLERANCE_DEG = 0.001
UNITY_TOLERANCE_MHZ = 0.0001
SHARE_SUM_TOLERANCE = 0.5

CONDITIONS = re.compile(r"^\* run at (.+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SPLIT = re.compile(r"^(lp|ln): NF estimate (\S+) dB, split (.+)$")
SHARE = re.compile(r"^([a-z ]+) (\S+) %$")
CELL = re.compile(r"^\* (\w+)(, extracted by (\w+))?$")


class PlotError(Exception):
    pass


def report(verb, path):
    print(f"{verb} {os.path.relpath(path)}")


def read_text(path):
    report("reading", path)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"{path}: unreadable ({error.strerror})") from None


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{path}: {text} is not finite")
    return value


# run conditions and cell sources

def conditions(directory):
    # read corner, supply and temperature
    path = os.path.join(directory, "run.sp")
    first = read_text(path).split("\n", 1)[0]
    match = CONDITIONS.match(first)
    if not match:
        raise PlotError(f"{path}: first line '{first}' names no run conditions")
    return match.group(1)


def provenance(directory):
    path = os.path.join(directory, "cells.spice")
    lines = read_text(path).splitlines()

    # Each cell's .subckt line follows a comment naming the cell and, for an extraction, its tool.
    extracted = []
    schematic = []
    for before, line in zip(lines, lines[1:]):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        match = CELL.match(before.strip())
        if not match or match.group(1) != fields[1]:
            raise PlotError(f"{path}: no source comment above .subckt {fields[1]}")
        if match.group(3):
            extracted.append(f"{fields[1]} extracted by {match.group(3)}")
        else:
            schematic.append(fields[1])

    # name the core's source
    if any(text.startswith("jujam_core ") for text in extracted):
        short = "extracted core"
    elif "jujam_core" in schematic:
        short = "schematic core"
    else:
        raise PlotError(f"{path}: no jujam_core")
    note = "; ".join(extracted + ([", ".join(schematic) + " from schematic"] if schematic else []))
    return short, note


def post_figures(directory):
    # collect the printed figures
    path = os.path.join(directory, "post.log")
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), path)
    return path, figures


# CMFB loop gain

def loop_mode(directory, mode, figures, log):
    # get T as post_cmfb does
    for kind in ("v", "i"):
        report("reading", os.path.join(directory, f"cmfb_{mode}_{kind}.dat"))
    frequency, gain = loop_gain(directory, mode)

    # find the margin
    try:
        unity, margin = phase_margin(frequency, gain)
    except NoCrossing as miss:
        if f"pm_{mode}_deg" in figures:
            raise PlotError(f"{log}: pm_{mode}_deg is printed, but here {miss}") from None
        return frequency, gain, None, None

    # check against the post log
    for name, value, tolerance in ((f"pm_{mode}_deg", margin, MARGIN_TOLERANCE_DEG),
                                   (f"ugf_{mode}_mhz", unity / 1e6, UNITY_TOLERANCE_MHZ)):
        if name not in figures:
            raise PlotError(f"{log}: no {name}")
        if abs(figures[name] - value) > tolerance:
            raise PlotError(f"{log}: {name} = {figures[name]:g}, but the data give {value:.4f}")
    print(f"{mode}: unity at {unity / 1e6:.4f} MHz, margin {margin:.3f} degrees, as in post.log")
    return frequency, gain, unity, margin


def read_loop(root):
    # read the tt run
    directory = os.path.join(root, "spec", "cmfb", LOOP_CORNER)
    run = conditions(directory)
    short, note = provenance(directory)
    log, figures = post_figures(directory)
    curves = {mode: loop_mode(directory, mode, figures, log) for mode in MODES}
    return run, short, note, curves


def plot_loop(run, short, note, curves):
    # doc/cmfb_loop_gain.png is generated by this script

    # draw magnitude above phase
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for mode, (frequency, gain, unity, margin) in curves.items():
        colour = MODE_COLOURS[mode]
        if unity is None:
            label = f"{MODE_NAMES[mode]}: no unity crossing, no margin"
        else:
            label = f"{MODE_NAMES[mode]}: unity {unity / 1e6:.2f} MHz, PM {margin:.1f}°"
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, label=label)
        phase_axes.semilogx(frequency, loop_phase_deg(gain), color=colour)

        # mark the unity crossing
        if unity is not None:
            magnitude_axes.plot(unity, 0, "o", color=colour, markersize=4)
            phase_axes.plot(unity, margin - 180, "o", color=colour, markersize=4)
            phase_axes.vlines(unity, -180, margin - 180, color=colour, linestyle=":", linewidth=1)

    # draw references and labels
    magnitude_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase of T (°)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude_axes.legend(fontsize=8, loc="lower left")
    magnitude_axes.set_title(f"CMFB loop gain T by double injection at {run}, {short}", fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # write the picture
    figure.savefig(LOOP_PICTURE, dpi=DPI)
    plt.close(figure)
    report("wrote", LOOP_PICTURE)


# NF split by source

def split_lines(directory):
    # find each mode's split line
    path = os.path.join(directory, "post.log")
    found = {}
    for line in read_text(path).splitlines():
        match = SPLIT.match(line.strip())
        if not match:
            if re.match(r"^(lp|ln): NF estimate", line.strip()):
                raise PlotError(f"{path}: garbled line '{line.strip()}'")
            continue
        mode, total, rest = match.groups()
        if mode in found:
            raise PlotError(f"{path}: two NF estimate lines for {mode}")

        # parse each group's share
        shares = {}
        for part in rest.split(", "):
            share = SHARE.match(part)
            if not share or share.group(1) in shares:
                raise PlotError(f"{path}: garbled share '{part}' in '{line.strip()}'")
            shares[share.group(1)] = number(share.group(2), path)
        if tuple(shares) != GROUPS:
            raise PlotError(f"{path}: {mode} splits into {', '.join(shares)}, not {', '.join(GROUPS)}")

        # The shares are of the noise factor F, not of NF in dB, so they add up to 100 %.
        if any(value < 0 for value in shares.values()):
            raise PlotError(f"{path}: negative share in '{line.strip()}'")
        if abs(sum(shares.values()) - 100) > SHARE_SUM_TOLERANCE:
            raise PlotError(f"{path}: {mode} shares add up to {sum(shares.values()):.1f} %, not 100 %")
        found[mode] = (number(total, path), shares)

    # require both modes
    for mode in MODES:
        if mode not in found:
            raise PlotError(f"{path}: no '{mode}: NF estimate' line")
    return found


def read_noise(root):
    # read each corner's split
    bars = []
    runs = []
    configurations = set()
    for corner in NOISE_CORNERS:
        directory = os.path.join(root, "spec", "noise", corner)
        runs.append(f"{corner}: {conditions(directory)}")
        short, note = provenance(directory)
        configurations.add((short, note))
        found = split_lines(directory)
        for mode in MODES:
            total, shares = found[mode]
            print(f"{mode} {corner}: NF estimate {total:.2f} dB, "
                  + ", ".join(f"{name} {value:.1f} %" for name, value in shares.items()))
            bars.append((mode, corner, total, shares))

    # require one cell configuration
    if len(configurations) > 1:
        raise PlotError("the noise runs simulate different cells, so one title cannot name them")
    short, note = configurations.pop()
    return runs, short, note, bars


def plot_noise(runs, short, note, bars):
    # doc/nf_split.png is generated by this script

    # order by mode, then corner
    bars = sorted(bars, key=lambda bar: (MODES.index(bar[0]), NOISE_CORNERS.index(bar[1])))
    labels = [f"{MODE_NAMES[mode]} {corner}\nNF {total:.2f} dB" for mode, corner, total, _ in bars]
    rows = np.arange(len(bars))[::-1]

    # stack the shares of each bar
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    left = np.zeros(len(bars))
    for group, colour in zip(GROUPS, GROUP_COLOURS):
        widths = np.array([shares[group] for _, _, _, shares in bars])
        axes.barh(rows, widths, left=left, color=colour, height=0.6, label=group)
        for row, start, width in zip(rows, left, widths):
            if width >= 8:
                axes.text(start + width / 2, row, f"{width:.1f}", ha="center", va="center", fontsize=8,
                          color="white")
        left += widths

    # draw labels
    axes.set_yticks(rows)
    axes.set_yticklabels(labels, fontsize=8)
    axes.set_xlim(0, 100)
    axes.set_xlabel("share of the noise factor (%)")
    axes.set_title(f"SSB NF estimate from .noise, split by noise source, {short}", fontsize=9)
    axes.legend(fontsize=8, ncol=len(GROUPS), loc="upper center", bbox_to_anchor=(0.5, -0.13))
    figure.text(0.01, 0.035, "; ".join(runs), fontsize=6.5, color="dimgray")
    figure.text(0.01, 0.01, note, fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.06, 1, 1))

    # write the picture
    figure.savefig(NOISE_PICTURE, dpi=DPI)
    plt.close(figure)
    report("wrote", NOISE_PICTURE)


def main():
    # check the run folder
    if len(sys.argv) != 2:
        print(f"usage: {sys.argv[0]} RUN_ROOT, the --out folder of one signoff sim of cmfb and noise "
              f"at {', '.join(NOISE_CORNERS)}", file=sys.stderr)
        return 2
    root = sys.argv[1]
    if not os.path.isdir(os.path.join(root, "spec")):
        print(f"error: {root} holds no spec folder of a signoff sim run", file=sys.stderr)
        return 1

    # read every input before writing either picture
    try:
        loop = read_loop(root)
        noise = read_noise(root)
    except (PlotError, PostError, LoopError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # make both pictures
    plot_loop(*loop)
    plot_noise(*noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
