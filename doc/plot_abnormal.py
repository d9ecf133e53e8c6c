# JUJAM IF output through LO stops

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from jujam.recovery import gated_spans, moving_mean  # noqa: E402
from jujam.spectrum import MeasurementError  # noqa: E402
from jujam.waveform import WaveformError, read_wrdata  # noqa: E402

RUN = os.path.join("build", "records", "abnormal")
RECORD = os.path.join("spec", "lo_stopped", "tt", "lo_stopped_lp.txt")
PICTURE = os.path.join(ROOT, "doc", "if_output_time.png")
LO_FREQUENCY = 900e6
VECTORS = ("time", "v(outp)", "v(outn)", "v(lo_run)")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else RUN
    path = os.path.join(ROOT, run, RECORD)

    # read the run
    print(f"reading {path}")
    try:
        vectors = read_wrdata(path, VECTORS)
        time = vectors["time"]
        stops = gated_spans(time, vectors["v(lo_run)"])
        common_time, common = moving_mean(time, 0.5 * (vectors["v(outp)"] + vectors["v(outn)"]), 1.0 / LO_FREQUENCY)
    except (WaveformError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = vectors["v(outp)"] - vectors["v(outn)"]

    # IF output above, common mode below, stops shaded
    print("drawing the IF output and the common mode")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(time * 1e6, output * 1e3, linewidth=0.6, color="tab:blue")
    top.set_ylabel("OUTP - OUTN (mV)")
    bottom.plot(common_time * 1e6, common, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("Common mode (V)")
    bottom.set_xlabel("Time (us)")
    for axes in (top, bottom):
        for (stop, restart), label in zip(stops, ("LOP high", "LOP low")):
            axes.axvspan(stop * 1e6, restart * 1e6, color="0.9")
            if axes is top:
                place = blended_transform_factory(axes.transData, axes.transAxes)
                axes.text(0.5 * (stop + restart) * 1e6, 1.03, f"LO stopped, {label}", transform=place,
                          ha="center", fontsize=7)
        axes.grid(linewidth=0.3)
    figure.suptitle(f"Schematic, tt, low-power mode: run {run}, bench lo_stopped", fontsize=8)
    figure.tight_layout()

    # write the picture
    figure.savefig(PICTURE)
    print(f"wrote {PICTURE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
