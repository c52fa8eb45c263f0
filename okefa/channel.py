"""Transimpedance, centre frequency and noise referral of the complex channel from AC and noise runs."""

import numpy as np

from okefa import rawfile
from okefa.spectrum import OUTPUTS, MeasureError


def branch_outputs(vectors):
    missing = [name for name in ("frequency", *OUTPUTS) if name not in vectors]
    if missing:
        raise MeasureError(f"raw file lacks {', '.join(missing)}")
    in_phase = vectors["v(ioutp)"] - vectors["v(ioutn)"]
    quadrature = vectors["v(qoutp)"] - vectors["v(qoutn)"]
    return vectors["frequency"].real, in_phase, quadrature


def positive_gain(in_phase, quadrature):
    """Z(+f) from a run with the Q source at -90 degrees."""
    return (in_phase + 1j * quadrature) / 2


def image_gain(in_phase, quadrature):
    """Z(-f) from a run with the Q source at +90 degrees."""
    return np.conj(in_phase - 1j * quadrature) / 2


def at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:.4g} Hz lies outside the sweep")
    return np.interp(np.log(point), np.log(frequency), values.real) + 1j * np.interp(np.log(point), np.log(frequency), values.imag)


def centre(frequency, gain):
    """Mean of the two -3 dB frequencies of |gain| around its peak."""
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("no -3 dB point on one side of the peak")
    low_index, high_index = below[-1], peak + above[0]
    low = np.interp(level, magnitude[low_index:low_index + 2], frequency[low_index:low_index + 2])
    high = np.interp(-level, -magnitude[high_index - 1:high_index + 1], frequency[high_index - 1:high_index + 1])
    return (low + high) / 2


def input_noise(output_density, gain_magnitude):
    """Input-referred current noise: each input reaches the I output with half of Z, so sqrt(2) times onoise over |Z|."""
    if gain_magnitude <= 0:
        raise MeasureError("no gain to refer the noise to")
    return np.sqrt(2) * output_density / gain_magnitude


def read_gain(path, image=False):
    frequency, in_phase, quadrature = branch_outputs(rawfile.read(path))
    return frequency, (image_gain if image else positive_gain)(in_phase, quadrature)


def read_noise(path, point):
    vectors = rawfile.read(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError(f"{path}: no output noise spectrum")
    return abs(at(vectors["frequency"].real, vectors["onoise_spectrum"], point))
