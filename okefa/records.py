"""Long records of the model channel: selectivity, two-tone intermodulation, blockers and compression."""

import glob
import os
import sys

import numpy as np

from okefa import channel, rawfile, spectrum
from okefa.model import (BENCHES, BenchError, channel_run, compression, compression_input, model_parameters,
                         records, show, wanted_levels)

IF = 2e6
DECKS = os.path.join(BENCHES, "model")

# neighbours of a wanted channel at +2 MHz, 5 MHz apart
OFFSETS = {"adjacent_upper": 7e6, "adjacent_lower": -3e6, "alternate_upper": 12e6, "alternate_lower": -8e6}

TWO_TONE = (7e6, 12e6)
TWO_TONE_RECORD = 5e-6
BLOCKER_RECORD = 100e-6

# the transistor run takes two levels of the model's sweep, 6 dB apart, where the product rises 3 dB per dB
CHECK_LEVELS = (8e-6, 16e-6)


def amplitude(time, output, frequency, record, points=16384):
    """Magnitude of the bin at a signed frequency over the last record of a run."""
    cycles = int(round(abs(frequency) * record))
    positive, negative = spectrum.tone_bins(time, output, abs(frequency), cycles, points)
    return abs(positive if frequency > 0 else negative)


def read_output(path):
    return spectrum.complex_output(rawfile.read(path))


def selectivity(folder, netlist):
    run = os.path.join(folder, "selectivity")
    code, _ = channel_run(run, "selectivity", netlist, os.path.join(DECKS, "selectivity.sp"))
    frequency, positive = channel.read_gain(os.path.join(run, "selectivity_positive.raw"))
    _, negative = channel.read_gain(os.path.join(run, "selectivity_negative.raw"), image=True)

    offsets = np.concatenate([-frequency[::-1], frequency])
    gain = np.concatenate([negative[::-1], positive])
    np.savetxt(os.path.join(folder, "selectivity.txt"),
               np.column_stack([offsets / 1e6, 20 * np.log10(abs(gain))]),
               fmt="%.6g", header="frequency_mhz transimpedance_dbohm")

    wanted = abs(channel.at(frequency, positive, IF))
    show("transimpedance_dbohm", 20 * np.log10(wanted))
    show("image_rejection_db", 20 * np.log10(wanted / abs(channel.at(frequency, negative, IF))))
    for name, offset in OFFSETS.items():
        response = positive if offset > 0 else negative
        show(f"rejection_{name}_db", 20 * np.log10(wanted / abs(channel.at(frequency, response, abs(offset)))))
    return code, wanted


def two_tone_outputs(run):
    """Per level: both tones and the product at +2 MHz at the output, and the empty +1 MHz bin as the floor."""
    rows = []
    for path in glob.glob(os.path.join(run, "two_tone_*.raw")):
        level = float(os.path.basename(path).removeprefix("two_tone_").removesuffix(".raw"))
        time, output = read_output(path)
        bins = [amplitude(time, output, frequency, TWO_TONE_RECORD) for frequency in (*TWO_TONE, IF, 1e6)]
        rows.append([level, *bins])
    if not rows:
        raise BenchError(f"no two-tone levels in {run}")
    return np.array(sorted(rows))


def intercept(levels, products):
    """Input intercept of a 3:1 line through the lowest levels, and the slope that they show.

    The lowest four levels are taken, and the caller checks that they lie clear of the floor.
    """
    level_db, product_db = 20 * np.log10(levels[:4]), 20 * np.log10(products[:4])
    slope = np.polyfit(level_db, product_db, 1)[0]
    intercept_db = np.mean(level_db) + (np.mean(level_db) - np.mean(product_db)) / 2
    return 10 ** (intercept_db / 20), slope


def two_tone(folder, netlist, gain):
    run = os.path.join(folder, "two_tone")
    code, _ = channel_run(run, "two_tone", netlist, os.path.join(DECKS, "two_tone.sp"))
    rows = two_tone_outputs(run)
    levels, lower, upper, product, floor = rows.T
    if len(levels) < 8 or 20 * np.log10(levels[-1] / levels[0]) < 20:
        raise BenchError(f"the two-tone sweep holds {len(levels)} levels over less than 20 dB")

    # the product must stand 40 dB above the empty bin where the line is fitted
    margin = 20 * np.log10(np.min(product[:4] / floor[:4]))
    if margin < 40:
        raise BenchError(f"the product stands only {margin:.1f} dB above the floor at the lowest levels")
    product_input = product / gain
    iip3, slope = intercept(levels, product_input)
    if not 2.8 <= slope <= 3.2:
        raise BenchError(f"the product rises {slope:.2f} dB per dB at the lowest levels")
    np.savetxt(os.path.join(folder, "two_tone.txt"),
               np.column_stack([levels * 1e6, lower * 1e3, upper * 1e3, product * 1e6, product_input * 1e9]),
               fmt="%.6g", header="level_ua tone_7mhz_mv tone_12mhz_mv product_uv product_input_na")

    show("iip3_ua", iip3 * 1e6)
    show("iip3_slope", slope)
    show("floor_margin_db", margin)
    show("two_tone_lowest_ua", levels[0] * 1e6)
    show("two_tone_highest_ua", levels[-1] * 1e6)

    # the tones' own 1 dB point shows that the sweep runs past compression
    show("two_tone_p1db_ua", compression_input(levels, lower) * 1e6)
    return code, rows


def blocker(folder, netlist):
    run = os.path.join(folder, "blocker")
    code, output = channel_run(run, "blocker", netlist, os.path.join(DECKS, "blocker.sp"))
    levels = records(output, "blocker")
    if len(levels) != 1:
        raise BenchError("the blocker deck printed no levels")
    show("blocker_wanted_ua", levels[0]["wanted"] * 1e6)
    show("blocker_level_ua", levels[0]["blocker"] * 1e6)

    alone = amplitude(*read_output(os.path.join(run, "blocker_none.raw")), IF, BLOCKER_RECORD)
    for name, offset in OFFSETS.items():
        path = os.path.join(run, f"blocker_{offset / 1e6:.0f}.raw")
        beside = amplitude(*read_output(path), IF, BLOCKER_RECORD)
        show(f"loss_{name}_db", 20 * np.log10(alone / beside))
    return code


def output_compression(folder, netlist):
    run = os.path.join(folder, "linearity")
    code, _ = channel_run(run, "linearity", netlist, os.path.join(DECKS, "linearity.sp"))
    for range_level, name in ((1, "high"), (0, "low")):
        levels, outputs = wanted_levels(run, range_level)
        output = compression(levels, outputs)

        # twice the complex amplitude is the differential peak to peak
        show(f"p1db_out_{name}_mvpp", 2 * output * 1e3)
        show(f"p1db_in_{name}_ua", compression_input(levels, outputs) * 1e6)
    return code


def cross_check(folder, model_rows):
    """Two two-tone levels on the transistor channel, beside the model's runs at those levels."""
    run = os.path.join(folder, "two_tone_transistors")
    levels = " ".join(f"{level * 1e6:g}u" for level in CHECK_LEVELS)
    code, _ = channel_run(run, "two_tone", os.environ["SIGNOFF_NETLIST"], os.path.join(DECKS, "two_tone.sp"),
                          f"set two_tone_levels = ( {levels} )\n")
    transistor_rows = two_tone_outputs(run)
    show("code_transistors", code)
    for level in CHECK_LEVELS:
        transistors = transistor_rows[np.isclose(transistor_rows[:, 0], level, rtol=1e-3)]
        model = model_rows[np.isclose(model_rows[:, 0], level, rtol=1e-3)]
        if len(transistors) != 1 or len(model) != 1:
            raise BenchError(f"no two-tone run at {level * 1e6:g} uA on both channels")
        tag = f"{level * 1e6:.0f}ua"
        for source, row in (("transistors", transistors[0]), ("model", model[0])):
            show(f"check_{tag}_tone_7mhz_{source}_mv", row[1] * 1e3)
            show(f"check_{tag}_tone_12mhz_{source}_mv", row[2] * 1e3)
            show(f"check_{tag}_product_{source}_uv", row[3] * 1e6)
        show(f"check_{tag}_product_error_db", 20 * np.log10(model[0][3] / transistors[0][3]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        netlist = model_parameters(folder)
        code, gain = selectivity(folder, netlist)
        codes = [code]
        code, rows = two_tone(folder, netlist, gain)
        codes += [code, blocker(folder, netlist), output_compression(folder, netlist)]
        if len(set(codes)) != 1:
            raise BenchError(f"the decks chose different trim codes: {codes}")
        show("code", code)

        # transistors at typical only, for their run time
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            cross_check(folder, rows)
        else:
            print("two-tone on the transistors: run at tt only")
    except (OSError, ValueError, KeyError, BenchError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
