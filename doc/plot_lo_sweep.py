# JUJAM gain against LO frequency picture

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join("build", "records", "lo_and_mode")
PICTURE = os.path.join(ROOT, "doc", "gain_vs_lo.png")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
MODES = (("lp", "LP", "-", "o"), ("ln", "LN", "--", "s"))
LIMIT_DB = 8
FIGURE = re.compile(r"^gain_(lp|ln)_(\d+)_db = (\S+)$")


def read_corner(run, corner):
    """{mode: [(LO in MHz, gain in dB)]} from one corner's post log."""
    path = os.path.join(ROOT, run, "spec", "lo_sweep", corner, "post.log")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing; run the lo_sweep bench at {corner} first")
    points = {"lp": [], "ln": []}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                points[match[1]].append((int(match[2]), float(match[3])))
    for mode, found in points.items():
        if not found:
            raise ValueError(f"{path}: no {mode.upper()} gain figures")
        found.sort()
    return points


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else RUN

    # read every corner before drawing
    try:
        corners = {}
        for corner in CORNERS:
            print(f"reading {corner}")
            corners[corner] = read_corner(run, corner)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # draw both modes at each corner
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, points in corners.items():
        for mode, label, style, marker in MODES:
            frequencies = [lo_mhz for lo_mhz, _ in points[mode]]
            gains = [gain for _, gain in points[mode]]
            axes.plot(frequencies, gains, linestyle=style, marker=marker, markersize=3, color=COLOURS[corner],
                      label=f"{corner} {label}")
    axes.axhline(LIMIT_DB, color="grey", linewidth=0.8, linestyle=":")
    axes.text(310, LIMIT_DB + 0.05, "row limit", fontsize=7, color="grey", va="bottom")

    # name each point that has no figure, so that a gap is not read as the end of the sweep
    swept = sorted({lo_mhz for points in corners.values() for found in points.values() for lo_mhz, _ in found})
    gaps = []
    for corner, points in corners.items():
        for mode, label, _, _ in MODES:
            have = {lo_mhz for lo_mhz, _ in points[mode]}
            gaps += [f"{corner} {label} at {lo_mhz} MHz" for lo_mhz in swept if lo_mhz not in have]
    title = f"Schematic, run {run}"
    if gaps:
        print(f"no figure: {', '.join(gaps)}")
        title += "\nNo figure: " + ", ".join(gaps)

    # label it as the schematic's, with its run
    axes.set_xlabel("LO frequency (MHz), IF 10 MHz")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.set_ylim(bottom=LIMIT_DB - 1.5)
    axes.legend(fontsize=7, ncol=4, loc="lower right")
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=100)
    print(f"wrote {PICTURE} ({os.path.getsize(PICTURE) / 1000:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
