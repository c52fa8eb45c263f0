import os

import numpy as np
import pytest

from okefa import channel, post, rawfile

CASES = os.path.join(os.path.dirname(__file__), "cases")


def image_run(image, mirror):
    """Branch phasors of a run with the Q source at +90 degrees, for a channel whose image gain and mirror are known."""
    in_phase = np.conj(image) + mirror
    quadrature = 1j * np.conj(image) - 1j * mirror
    return in_phase, quadrature


def test_image_gain_of_a_known_mirror():
    image, mirror = 0.3 + 0.4j, 0.01 - 0.02j
    in_phase, quadrature = image_run(image, mirror)
    assert channel.image_gain(in_phase, quadrature) == pytest.approx(image, abs=1e-12)
    assert channel.positive_gain(in_phase, quadrature) == pytest.approx(mirror, abs=1e-12)


def test_positive_gain_of_a_matched_channel():
    gain = 1e4 * np.exp(0.7j)
    assert channel.positive_gain(gain, -1j * gain) == pytest.approx(gain)


def test_noise_referral_of_known_input_noise():
    gain, density = 1e4, 5e-12
    output = np.sqrt(2) * density * gain / 2
    assert channel.input_noise(output, gain) == pytest.approx(density, rel=1e-9)


def test_noise_referral_without_gain_fails():
    with pytest.raises(ValueError):
        channel.input_noise(1e-8, 0)


def band_pass(frequency, centre, quality):
    return 1 / (1 + 1j * quality * (frequency / centre - centre / frequency))


def test_centre_is_mean_of_the_band_edges():
    frequency = np.logspace(np.log10(3e5), np.log10(8e6), 600)
    centre, quality = 2e6, 2.0
    expected = np.sqrt(centre ** 2 + (centre / (2 * quality)) ** 2)
    assert channel.centre(frequency, band_pass(frequency, centre, quality)) == pytest.approx(expected, rel=1e-3)


def test_centre_of_a_band_that_reaches_dc():
    frequency = np.logspace(3, np.log10(8e6), 600)
    assert channel.centre(frequency, 1 / (1 + 1j * frequency / 1e6)) == pytest.approx(0.5e6, rel=1e-3)


def test_centre_takes_the_outermost_edges_of_a_split_band():
    frequency = np.logspace(3, np.log10(8e6), 2000)
    gain = band_pass(frequency, 1e6, 8.0) + 0.95 * band_pass(frequency, 2e6, 8.0)
    magnitude = np.abs(gain)
    inside = frequency[magnitude >= magnitude.max() / np.sqrt(2)]
    assert channel.centre(frequency, gain) == pytest.approx((inside[0] + inside[-1]) / 2, rel=2e-3)
    assert channel.centre(frequency, gain) > 1.2e6


def test_centre_without_an_upper_edge_fails():
    frequency = np.logspace(np.log10(3e5), np.log10(8e6), 600)
    with pytest.raises(ValueError):
        channel.centre(frequency, frequency / (frequency + 1e6))


def ac_record(path, gain, frequency):
    in_phase = gain
    rawfile.write(path, {"frequency": frequency, "v(ioutp)": in_phase / 2, "v(ioutn)": -in_phase / 2,
                         "v(qoutp)": -1j * gain / 2, "v(qoutn)": 1j * gain / 2}, complex_data=True, plotname="AC Analysis")


# devices of a noise run written whole, as ngspice names them, with the share of the output noise
# power that each is given; a source of a device extends its name by an underscore
NOISE_PARTS = {"n.xchan.xtia_i.xpair_p.nsg13_lv_nmos": 0.3, "n.xchan.xbias.xtia_i.nsg13_lv_nmos": 0.1,
               "n.xchan.xfilter.xnode3.x5.nsg13_lv_pmos": 0.4, "n.xchan.xfilter.xlqi1.xn.nsg13_lv_nmos": 0.15,
               "n.xchan.xregulator.xpass.nsg13_hv_pmos": 0.05}


def parts_record(path, density, parts=NOISE_PARTS):
    vectors = {"frequency": np.array([2e6]), "onoise_spectrum": np.array([density])}
    for device, share in parts.items():
        vectors[f"onoise_{device}"] = np.array([density * np.sqrt(share)])
        vectors[f"onoise_{device}_idid"] = np.array([density * np.sqrt(share / 2)])
    rawfile.write(path, vectors, plotname="Noise Spectral Density Curves")


def test_noise_shares_of_known_devices(tmp_path):
    path = str(tmp_path / "parts.raw")
    parts_record(path, 40e-9)
    shares = channel.noise_shares(path)
    assert shares == pytest.approx({"tia_i": 0.3, "bias": 0.1, "section_3": 0.4, "inductor_cells": 0.15,
                                    "regulator": 0.05})


def test_noise_shares_that_miss_the_total_fail(tmp_path):
    path = str(tmp_path / "parts.raw")
    parts_record(path, 40e-9, {"n.xchan.xtia_i.xpair_p.nsg13_lv_nmos": 0.5})
    with pytest.raises(channel.MeasureError):
        channel.noise_shares(path)


def test_ac_and_noise_figures(monkeypatch, capsys):
    folder = os.path.join(CASES, "ac_post")
    os.makedirs(folder, exist_ok=True)
    frequency = np.logspace(np.log10(3e5), np.log10(8e6), 400)
    high = 1e4 * band_pass(frequency, 2e6, 1.0)
    ac_record(os.path.join(folder, "ac_high.raw"), high, frequency)
    ac_record(os.path.join(folder, "ac_low.raw"), high / 10, frequency)
    image = 1e4 * band_pass(frequency, 2e6, 1.0) * 0.02
    rawfile.write(os.path.join(folder, "ac_high_image.raw"),
                  {"frequency": frequency, "v(ioutp)": np.conj(image) / 2, "v(ioutn)": -np.conj(image) / 2,
                   "v(qoutp)": 1j * np.conj(image) / 2, "v(qoutn)": -1j * np.conj(image) / 2},
                  complex_data=True, plotname="AC Analysis")
    for name, density in (("high", 30e-9), ("low", 20e-9)):
        rawfile.write(os.path.join(folder, f"noise_{name}.raw"),
                      {"frequency": frequency, "onoise_spectrum": np.full(frequency.shape, density)}, plotname="Noise Spectral Density Curves")
        parts_record(os.path.join(folder, f"noise_{name}_parts.raw"), density)
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    post.main(["post", "ac"])
    post.main(["post", "noise"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["transimpedance_high_dbohm"]) == pytest.approx(80.0, abs=0.01)
    assert float(figures["range_step_db"]) == pytest.approx(20.0, abs=0.01)
    assert float(figures["centre_mhz"]) == pytest.approx(np.sqrt(4 + 1), rel=2e-3)
    assert float(figures["ac_rejection_db"]) == pytest.approx(20 * np.log10(1 / 0.02), abs=0.01)
    assert float(figures["noise_high_pa"]) == pytest.approx(np.sqrt(2) * 30e-9 / 1e4 * 1e12, rel=1e-3)
    assert float(figures["noise_low_pa"]) == pytest.approx(np.sqrt(2) * 20e-9 / 1e3 * 1e12, rel=1e-3)
    assert float(figures["noise_high_share_section_3_pct"]) == pytest.approx(40, rel=1e-6)
    assert float(figures["noise_low_share_tia_q_pct"]) == 0
