"""Transimpedance, centre frequency and noise referral of the complex channel from AC and noise runs."""

import numpy as np

from okefa import rawfile
from okefa.spectrum import MeasureError, branches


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
    """Mean of the two -3 dB frequencies of abs(gain), the outermost ones around the band.

    A band that already holds at the first point of the sweep is taken to reach DC, so its lower
    edge is 0 Hz, and sweeps start far below the band for that reason.
    """
    magnitude = np.abs(gain)
    level = magnitude.max() / np.sqrt(2)
    inside = np.nonzero(magnitude >= level)[0]
    first, last = inside[0], inside[-1]
    if last == len(magnitude) - 1:
        raise MeasureError("the band runs past the top of the sweep")
    high = np.interp(-level, -magnitude[last:last + 2], frequency[last:last + 2])
    if first == 0:
        return high / 2
    low = np.interp(level, magnitude[first - 1:first + 1], frequency[first - 1:first + 1])
    return (low + high) / 2


def input_noise(output_density, gain_magnitude):
    """Input-referred current noise: each input reaches the I output with half of Z, so sqrt(2) times onoise over |Z|."""
    if gain_magnitude <= 0:
        raise MeasureError("no gain to refer the noise to")
    return np.sqrt(2) * output_density / gain_magnitude


def read_gain(path, image=False):
    frequency, in_phase, quadrature = branches(rawfile.read(path), "frequency")
    return frequency, (image_gain if image else positive_gain)(in_phase, quadrature)


def read_noise(path, point):
    vectors = rawfile.read(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError(f"{path}: no output noise spectrum")
    return abs(at(vectors["frequency"].real, vectors["onoise_spectrum"], point))
