#!/usr/bin/env python3
# Generated outputs: doc/selectivity.png and doc/two_tone.png, from the records runs in build/records
# (make records). They are not edited by hand.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from okefa.records import intercept  # noqa: E402


def curve(corner, name):
    path = os.path.join(ROOT, "build", "records", corner, "spec", "records", corner, f"{name}.txt")
    if not os.path.isfile(path):
        print(f"record_plots: {corner} left out, no {name} curve", file=sys.stderr)
        return None
    return np.loadtxt(path)


def figure():
    # 640 x 400 px
    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def selectivity(corners):
    fig, axes = figure()
    for corner in corners:
        data = curve(corner, "selectivity")
        if data is None:
            continue
        frequency, gain = data[:, 0], data[:, 1]
        axes.plot(frequency, gain - np.interp(2.0, frequency, gain), label=corner)
    for offset in (-8, -3, 7, 12):
        axes.axvline(offset, color="grey", linewidth=0.5, linestyle=":")
    axes.set_xlim(-15, 15)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("response relative to +2 MHz (dB)")
    axes.set_title("Complex response of the model channel, high range")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "selectivity.png"))
    plt.close(fig)


def two_tone(corners):
    fig, axes = figure()
    levels = None
    for corner in corners:
        data = curve(corner, "two_tone")
        if data is None:
            continue
        levels, product = data[:, 0], data[:, 4] * 1e-3
        line, = axes.loglog(levels, product, marker="o", markersize=3, label=corner)

        # 3:1 line through the lowest four levels, out to the intercept
        iip3, _ = intercept(levels, product)
        reach = np.array([levels[0], iip3])
        axes.loglog(reach, reach ** 3 / iip3 ** 2, color=line.get_color(), linewidth=0.7, linestyle="--")
    if levels is not None:
        reach = np.array([levels[0], 1e3])
        axes.loglog(reach, reach, color="black", linewidth=0.7, label="tone level")
    axes.set_xlabel("level per tone (uA peak)")
    axes.set_ylabel("product at +2 MHz, input-referred (uA peak)")
    axes.set_title("Tones at +7 and +12 MHz, model channel, high range")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "two_tone.png"))
    plt.close(fig)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: doc/record_plots.py CORNER...")
    selectivity(argv[1:])
    two_tone(argv[1:])


if __name__ == "__main__":
    main(sys.argv)
