import os

import numpy as np
import pytest

from okefa import post, rawfile, spectrum

CASES = os.path.join(os.path.dirname(__file__), "cases")
IF = 2e6


def tone_record(path, wanted, image, quadrature_first=False, steps=7001, span=20e-6):
    """Outputs holding wanted at +2 MHz and image at -2 MHz, on ngspice-like uneven time steps."""
    uniform = np.linspace(0, 1, steps)
    time = span * (uniform + 0.02 * uniform * (1 - uniform) * np.sin(40 * uniform))
    phase = 2 * np.pi * IF * time + 0.4
    output = wanted * np.exp(1j * phase) + image * np.exp(-1j * (phase + 1.1))
    in_phase, quadrature = output.real, output.imag
    if quadrature_first:
        in_phase, quadrature = quadrature, in_phase
    rawfile.write(path, {"time": time, "v(ioutp)": 0.6 + in_phase / 2, "v(ioutn)": 0.6 - in_phase / 2,
                         "v(qoutp)": 0.6 + quadrature / 2, "v(qoutn)": 0.6 - quadrature / 2})
    return path


def test_known_rejection_and_amplitudes():
    path = tone_record(os.path.join(CASES, "irr_40db.raw"), 2e-3, 2e-5)
    rejection, wanted, image = spectrum.rejection(path)
    assert rejection == pytest.approx(40.0, abs=0.05)
    assert wanted == pytest.approx(2e-3, rel=2e-3)
    assert image == pytest.approx(2e-5, rel=2e-2)


def test_image_stronger_than_wanted_reads_negative():
    path = tone_record(os.path.join(CASES, "irr_minus_26db.raw"), 1e-4, 2e-3)
    rejection, _, _ = spectrum.rejection(path)
    assert rejection == pytest.approx(-26.02, abs=0.05)


def test_swapped_outputs_mirror_the_spectrum():
    path = tone_record(os.path.join(CASES, "irr_swapped.raw"), 2e-3, 2e-5, quadrature_first=True)
    rejection, _, _ = spectrum.rejection(path)
    assert rejection == pytest.approx(-40.0, abs=0.05)


def test_post_prints_rejection_and_conversion(monkeypatch, capsys):
    folder = os.path.join(CASES, "irr_post")
    os.makedirs(folder, exist_ok=True)
    tone_record(os.path.join(folder, "irr.raw"), 3e-3, 3e-5)
    tone_record(os.path.join(folder, "irr_image.raw"), 1e-5, 3e-3)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    post.main(["post", "irr"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rejection_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(figures["wanted_uv"]) == pytest.approx(3000, rel=2e-3)
    assert float(figures["image_conversion_db"]) == pytest.approx(20 * np.log10((3e-3 - 1e-5) / 1e-5), abs=0.2)


def test_truncated_raw_file_fails():
    path = tone_record(os.path.join(CASES, "irr_truncated.raw"), 2e-3, 2e-5)
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:-8 * 5])
    with pytest.raises(rawfile.RawFileError):
        spectrum.rejection(path)


def test_missing_file_fails():
    with pytest.raises(OSError):
        spectrum.rejection(os.path.join(CASES, "no_such_run.raw"))


def test_garbled_header_fails():
    path = os.path.join(CASES, "irr_garbled.raw")
    tone_record(path, 2e-3, 2e-5)
    with open(path, "rb") as handle:
        data = handle.read().replace(b"No. Points: 7001", b"No. Points: seven")
    with open(path, "wb") as handle:
        handle.write(data)
    with pytest.raises(rawfile.RawFileError):
        spectrum.rejection(path)


def test_text_in_place_of_a_raw_file_fails():
    path = os.path.join(CASES, "irr_text.raw")
    with open(path, "w") as handle:
        handle.write("Error: no such vector\n")
    with pytest.raises(rawfile.RawFileError):
        spectrum.rejection(path)


def test_missing_output_vector_fails():
    path = os.path.join(CASES, "irr_no_q.raw")
    time = np.linspace(0, 20e-6, 101)
    rawfile.write(path, {"time": time, "v(ioutp)": time, "v(ioutn)": time, "v(qoutp)": time})
    with pytest.raises(spectrum.MeasureError):
        spectrum.rejection(path)


def test_short_record_fails():
    # 4 us, shorter than the acceptance benches' 10 cycles of 2 MHz
    path = tone_record(os.path.join(CASES, "irr_short.raw"), 2e-3, 2e-5, span=4e-6)
    with pytest.raises(spectrum.MeasureError):
        spectrum.rejection(path)


def test_failed_post_exits_non_zero(monkeypatch):
    folder = os.path.join(CASES, "irr_post_empty")
    os.makedirs(folder, exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    with pytest.raises(SystemExit) as stop:
        post.main(["post", "irr"])
    assert stop.value.code != 0


def test_compression_of_known_gains(monkeypatch, capsys):
    folder = os.path.join(CASES, "compression_post")
    os.makedirs(folder, exist_ok=True)

    # the large tone of the high range has lost 0.6 dB, that of the low range 1.5 dB
    for level, loss_db in ((1, 0.6), (0, 1.5)):
        tone_record(os.path.join(folder, f"compression_{level}_small.raw"), 0.02, 0, span=3e-6)
        tone_record(os.path.join(folder, f"compression_{level}_large.raw"), 0.2 * 10 ** (-loss_db / 20), 0, span=3e-6)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    post.main(["post", "compression"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["loss_high_db"]) == pytest.approx(0.6, abs=0.01)
    assert float(figures["loss_low_db"]) == pytest.approx(1.5, abs=0.01)
    assert float(figures["output_high_mvpp"]) == pytest.approx(400 * 10 ** (-0.6 / 20), rel=2e-3)


def test_compression_without_a_range_fails(monkeypatch):
    folder = os.path.join(CASES, "compression_post_high_only")
    os.makedirs(folder, exist_ok=True)
    for level in ("small", "large"):
        tone_record(os.path.join(folder, f"compression_1_{level}.raw"), 0.02, 0, span=3e-6)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    with pytest.raises(SystemExit) as stop:
        post.main(["post", "compression"])
    assert stop.value.code != 0
