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


# blocks of the channel for the noise breakdown, by the instance path under the channel (xchan in
# the benches), and within the filter by its instances' names
CORE_BLOCKS = {"xtia_i": "tia_i", "xtia_q": "tia_q", "xregulator": "regulator", "xbias": "bias",
               "xreplica": "servo", "xtune": "servo"}
FILTER_BLOCKS = {"xnode1": "section_1", "xnodel": "section_l", "xnode3": "section_3",
                 "xini1": "input_cells", "xinq1": "input_cells",
                 "xlqi1": "inductor_cells", "xlqi2": "inductor_cells", "xliq1": "inductor_cells",
                 "xliq2": "inductor_cells", "xrep_n": "vcm_replica", "xrep_p": "vcm_replica"}
NOISE_BLOCKS = ("tia_i", "tia_q", "input_cells", "section_1", "section_l", "inductor_cells", "section_3",
                "vcm_replica", "regulator", "bias", "servo")


def noise_block(device):
    """The block of a noise source's device, from its instance path, such as n.xchan.xtia_i.xin_p.n..."""
    parts = device.split(".")
    if "xchan" not in parts:
        return "bench"
    below = parts[parts.index("xchan") + 1:]
    if below and below[0] == "xfilter" and len(below) > 1:
        return FILTER_BLOCKS.get(below[1], "filter_other")
    return CORE_BLOCKS.get(below[0], "core_other") if below else "core_other"


def noise_shares(path):
    """Each block's share of the output noise power at the single point of a noise run written whole.

    ngspice keeps, for each device, its output noise density as onoise_DEVICE and that of each of
    its sources as onoise_DEVICE_SOURCE. A vector whose name extends another's by an underscore is
    taken as a source and left out, and the devices' powers must add up to the total.
    """
    vectors = rawfile.read(path)
    if "onoise_spectrum" not in vectors:
        raise MeasureError(f"{path}: no output noise spectrum")
    total = abs(vectors["onoise_spectrum"][0]) ** 2
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = [name for name in names
               if not any(name[:cut] in known for cut in range(1, len(name)) if name[cut] == "_")]
    shares = {}
    for device in devices:
        block = noise_block(device)
        shares[block] = shares.get(block, 0.0) + abs(vectors["onoise_" + device][0]) ** 2 / total
    if not devices or abs(sum(shares.values()) - 1) > 0.01:
        raise MeasureError(f"{path}: the devices' noise adds up to {sum(shares.values()):.4f} of the total")
    return shares
