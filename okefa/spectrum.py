"""Image rejection of the complex output from a transient run."""

import numpy as np

from okefa import rawfile

OUTPUTS = ("v(ioutp)", "v(ioutn)", "v(qoutp)", "v(qoutn)")

# cycles of the 2 MHz IF that the acceptance benches take, at the end of their records
ACCEPTANCE_CYCLES = 10


class MeasureError(ValueError):
    pass


def branches(vectors, scale):
    """The scale of a run and its differential I and Q outputs."""
    missing = [name for name in (scale, *OUTPUTS) if name not in vectors]
    if missing:
        raise MeasureError(f"raw file lacks {', '.join(missing)}")
    in_phase = vectors["v(ioutp)"] - vectors["v(ioutn)"]
    quadrature = vectors["v(qoutp)"] - vectors["v(qoutn)"]
    return vectors[scale].real, in_phase, quadrature


def complex_output(vectors):
    """z = I + jQ of a transient run."""
    time, in_phase, quadrature = branches(vectors, "time")
    return time, in_phase.real + 1j * quadrature.real


def tone_bins(time, signal, frequency, cycles, points=4096):
    """Complex amplitudes at +frequency and -frequency over the last whole cycles of the record."""
    span = cycles / frequency
    start = time[-1] - span
    if time[0] > start + span * 1e-9 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s cannot hold {cycles} cycles")

    grid = start + np.arange(points) * (span / points)
    sampled = np.interp(grid, time, signal.real) + 1j * np.interp(grid, time, signal.imag)
    spectrum = np.fft.fft(sampled) / points
    return spectrum[cycles], spectrum[-cycles]


def ratio_db(wanted, image):
    if abs(image) == 0 or abs(wanted) == 0:
        raise MeasureError("an empty bin")
    return 20 * np.log10(abs(wanted) / abs(image))


def rejection(path, frequency=2e6, cycles=ACCEPTANCE_CYCLES):
    """Rejection in dB (wanted bin over image bin) and both amplitudes, from an irr raw file."""
    time, output = complex_output(rawfile.read(path))
    wanted, image = tone_bins(time, output, frequency, cycles)
    return ratio_db(wanted, image), abs(wanted), abs(image)
