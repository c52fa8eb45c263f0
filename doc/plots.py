#!/usr/bin/env python3
# The PNGs that this script writes into doc/ (response, spectrum, noise and startup) are generated
# output. They are drawn by make datasheet from the raw files of a sign-off run.
import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from okefa import channel, rawfile, spectrum  # noqa: E402
from okefa.post import IF  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}
RANGES = {"high": "-", "low": "--"}
CYCLES = 20
SPAN = 8e6
FLOOR_DB = -120


def figure(xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def legend(axes, styles, location="best"):
    handles = [Line2D([], [], color=colour, label=corner) for corner, colour in CORNERS.items()]
    handles += [Line2D([], [], color="black", linestyle=style, label=name) for name, style in styles.items()]
    axes.legend(handles=handles, loc=location, fontsize="small", ncol=2)


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", name), pil_kwargs={"optimize": True})
    plt.close(fig)


def traces(run, bench):
    """Each corner and range of a bench, with its run folder and line style."""
    for corner, colour in CORNERS.items():
        for name, style in RANGES.items():
            yield os.path.join(run, bench, corner), name, {"color": colour, "linestyle": style, "linewidth": 1}


def response(run):
    fig, axes = figure("frequency (MHz), image side negative", "|Z| (dBOhm)")
    for folder, name, line in traces(run, "ac"):
        frequency, wanted = channel.read_gain(os.path.join(folder, f"ac_{name}.raw"))
        _, image = channel.read_gain(os.path.join(folder, f"ac_{name}_image.raw"), image=True)
        axis = np.concatenate((-frequency[::-1], frequency))
        gain = np.abs(np.concatenate((image[::-1], wanted)))
        axes.plot(axis / 1e6, 20 * np.log10(gain), **line)

    axes.set_xlim(-SPAN / 1e6, SPAN / 1e6)
    legend(axes, {f"{name} range": style for name, style in RANGES.items()}, "upper left")
    save(fig, "response.png")


def acceptance(run):
    time, output = spectrum.complex_output(rawfile.read(os.path.join(run, "irr", "tt", "irr.raw")))
    wanted, image = spectrum.tone_bins(time, output, IF, CYCLES)

    # bin k of the window is a tone of k IF/CYCLES that completes k cycles in it, so tone_bins
    # gives every bin of the same window that the rejection is read from
    bins = np.arange(1, int(SPAN * CYCLES / IF) + 1)
    pairs = np.array([spectrum.tone_bins(time, output, k * IF / CYCLES, k) for k in bins])
    frequency = np.concatenate((-bins[::-1], bins)) * IF / CYCLES
    level = 20 * np.log10(np.abs(np.concatenate((pairs[::-1, 1], pairs[:, 0]))) / abs(wanted))

    fig, axes = figure("frequency (MHz)", "level (dB relative to the wanted tone)")
    axes.vlines(frequency / 1e6, FLOOR_DB, np.maximum(level, FLOOR_DB), color=CORNERS["tt"], linewidth=1.5)
    axes.set_xlim(-SPAN / 1e6, SPAN / 1e6)
    axes.set_ylim(FLOOR_DB, 10)
    axes.annotate("wanted", (IF / 1e6, 0), textcoords="offset points", xytext=(6, -4), fontsize="small")
    axes.annotate("image", (-IF / 1e6, spectrum.ratio_db(image, wanted)), textcoords="offset points",
                  xytext=(6, -4), fontsize="small")
    save(fig, "spectrum.png")


def noise(run):
    fig, axes = figure("frequency (MHz)", "input-referred noise (pA/rtHz)")
    for folder, name, line in traces(run, "noise"):
        frequency, gain = channel.read_gain(os.path.join(folder, f"ac_{name}.raw"))
        vectors = rawfile.read(os.path.join(folder, f"noise_{name}.raw"))
        if not np.allclose(vectors["frequency"].real, frequency):
            raise spectrum.MeasureError(f"{folder}: the noise and AC sweeps differ")
        density = [channel.input_noise(abs(output), abs(z)) for output, z in zip(vectors["onoise_spectrum"], gain)]
        axes.loglog(frequency / 1e6, np.array(density) * 1e12, **line)

    legend(axes, {f"{name} range": style for name, style in RANGES.items()}, "upper center")
    save(fig, "noise.png")


def startup(run):
    fig, axes = figure("time (us), en rising at 1 us", "voltage (V)")
    for corner, colour in CORNERS.items():
        vectors = rawfile.read(os.path.join(run, "startup", corner, "startup.raw"))
        time = vectors["time"].real * 1e6
        axes.plot(time, vectors["v(vreg)"].real, color=colour, linewidth=1)
        for name in ("cm_i", "cm_q"):
            axes.plot(time, vectors[name].real, color=colour, linestyle="--", linewidth=1)

    axes.set_xlim(0, 5)
    legend(axes, {"vreg": "-", "output cm, I and Q": "--"}, "lower right")
    save(fig, "startup.png")


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "okefa", "spec")
    try:
        for plot in (response, acceptance, noise, startup):
            plot(run)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
