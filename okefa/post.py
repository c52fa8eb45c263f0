"""Figures of the channel benches, printed as name = number from the raw files that a deck wrote."""

import os
import sys

import numpy as np

from okefa import channel, rawfile, spectrum

IF = 2e6

# the compression bench's reference tone, as a share of its large one
SMALL_TONE = 0.1


def show(name, value):
    if not np.isfinite(value):
        raise spectrum.MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def irr(folder):
    time, both = spectrum.complex_output(rawfile.read(os.path.join(folder, "irr.raw")))
    wanted, image = spectrum.tone_bins(time, both, IF, spectrum.ACCEPTANCE_CYCLES)
    show("rejection_db", spectrum.ratio_db(wanted, image))
    show("wanted_uv", abs(wanted) * 1e6)
    show("image_uv", abs(image) * 1e6)

    # the image tone alone shows what reaches the wanted bin, which the two-tone run cannot
    time, image_only = spectrum.complex_output(rawfile.read(os.path.join(folder, "irr_image.raw")))
    leak, _ = spectrum.tone_bins(time, image_only, IF, spectrum.ACCEPTANCE_CYCLES)
    show("image_conversion_db", spectrum.ratio_db(wanted - leak, leak))


def ac(folder):
    frequency, high = channel.read_gain(os.path.join(folder, "ac_high.raw"))
    _, image = channel.read_gain(os.path.join(folder, "ac_high_image.raw"), image=True)
    _, low = channel.read_gain(os.path.join(folder, "ac_low.raw"))

    high_if = abs(channel.at(frequency, high, IF))
    low_if = abs(channel.at(frequency, low, IF))
    show("centre_mhz", channel.centre(frequency, high) / 1e6)
    show("transimpedance_high_dbohm", 20 * np.log10(high_if))
    show("transimpedance_low_dbohm", 20 * np.log10(low_if))
    show("range_step_db", 20 * np.log10(high_if / low_if))
    show("ac_rejection_db", 20 * np.log10(high_if / abs(channel.at(frequency, image, IF))))


def noise(folder):
    for name in ("high", "low"):
        frequency, gain = channel.read_gain(os.path.join(folder, f"ac_{name}.raw"))
        density = channel.read_noise(os.path.join(folder, f"noise_{name}.raw"), IF)
        show(f"noise_{name}_pa", channel.input_noise(density, abs(channel.at(frequency, gain, IF))) * 1e12)
        show(f"onoise_{name}_nv", density * 1e9)

        # each block's share of the noise power at 2 MHz, from the devices' own output noise
        shares = channel.noise_shares(os.path.join(folder, f"noise_{name}_parts.raw"))
        for block in channel.NOISE_BLOCKS + tuple(sorted(set(shares) - set(channel.NOISE_BLOCKS))):
            show(f"noise_{name}_share_{block}_pct", 100 * shares.get(block, 0.0))


def wanted(path, cycles=6):
    time, output = spectrum.complex_output(rawfile.read(path))
    return abs(spectrum.tone_bins(time, output, IF, cycles)[0])


def compression(folder):
    """Gain loss of the tone for 400 mVpp against one a tenth of it, in each range."""
    for level, name in ((1, "high"), (0, "low")):
        large = wanted(os.path.join(folder, f"compression_{level}_large.raw"))
        small = wanted(os.path.join(folder, f"compression_{level}_small.raw"))
        if large == 0:
            raise spectrum.MeasureError(f"no wanted tone in the {name} range")
        show(f"loss_{name}_db", 20 * np.log10(small / (SMALL_TONE * large)))

        # twice the complex amplitude is the differential peak to peak
        show(f"output_{name}_mvpp", 2 * large * 1e3)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("irr", "ac", "noise", "compression"):
        sys.exit("usage: python3 -m okefa.post irr|ac|noise|compression")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        globals()[argv[1]](folder)
    except (OSError, ValueError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
