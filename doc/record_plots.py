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
STYLES = {"tt": ("-", "o"), "ss_cold": ("--", "s"), "ff_hot": (":", "^")}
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


def save(fig, axes, name, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", f"{name}.png"))
    plt.close(fig)


def selectivity(corners):
    fig, axes = figure()
    for corner in corners:
        data = curve(corner, "selectivity")
        if data is None:
            continue
        frequency, gain = data[:, 0], data[:, 1]
        style, _ = STYLES.get(corner, ("-", "o"))
        axes.plot(frequency, gain - np.interp(2.0, frequency, gain), linestyle=style, label=corner)
    for offset in (-8, -3, 7, 12):
        axes.axvline(offset, color="grey", linewidth=0.5, linestyle=":")
    axes.set_xlim(-15, 15)
    axes.set_ylim(-80, 5)
    save(fig, axes, "selectivity", "frequency (MHz)", "response relative to +2 MHz (dB)",
         "Complex response of the model channel, high range")


def two_tone(corners):
    fig, axes = figure()
    reach = []
    for corner in corners:
        data = curve(corner, "two_tone")
        if data is None:
            continue
        levels, product = data[:, 0], data[:, 4] * 1e-3
        _, marker = STYLES.get(corner, ("-", "o"))
        line, = axes.loglog(levels, product, marker=marker, markersize=3, label=corner)

        # 3:1 line through the lowest four levels, out to the intercept
        iip3, _ = intercept(levels, product)
        span = np.array([levels[0], iip3])
        axes.loglog(span, span ** 3 / iip3 ** 2, color=line.get_color(), linewidth=0.7, linestyle="--")
        reach += [levels[0], iip3]
    if reach:
        span = np.array([min(reach), max(reach)])
        axes.loglog(span, span, color="black", linewidth=0.7, label="tone level")
    save(fig, axes, "two_tone", "level per tone (uA peak)", "product at +2 MHz, input-referred (uA peak)",
         "Tones at +7 and +12 MHz, model channel, high range")


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: doc/record_plots.py CORNER...")
    selectivity(argv[1:])
    two_tone(argv[1:])


if __name__ == "__main__":
    main(sys.argv)
