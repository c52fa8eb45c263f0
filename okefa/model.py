"""Command benches of the Verilog-A model: parameters from the block benches, then the model channel."""

import glob
import os
import re
import subprocess
import sys

import numpy as np

from okefa import rawfile, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
MODEL_OSDI = ("okefa_nauta_va.osdi", "okefa_tia_va.osdi")

# The cell's differential current is a sum of odd terms vd^i vo^j up to the seventh order, and its supply
# current of even ones up to the sixth. The terms of third and second order set the small-signal
# intermodulation, so they come from a close fit about the origin; the higher orders then fit the rest of
# the surface out to SHAPE_RANGE, beyond which the model holds the currents.
LOCAL_RANGE = 0.16
SHAPE_RANGE = 0.6
SHAPE_ORDERS = (3, 5, 7)
SUPPLY_ORDERS = (2, 4, 6)


class BenchError(RuntimeError):
    pass


def show(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def body(path):
    """A deck without its title line, with the project's includes written in place.

    ngspice runs a .control section that arrives through .include out of order, so the trim
    search and the benches are inlined as signoff does for its own decks.
    """
    with open(path) as handle:
        return inline(handle.read().splitlines()[1:], os.path.dirname(os.path.abspath(path)))


def inline(lines, folder):
    text = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = os.path.normpath(os.path.join(folder, match.group(1)))
            with open(path) as handle:
                text.append(inline(handle.read().splitlines(), os.path.dirname(path)))
        else:
            text.append(line + "\n")
    return "".join(text)


def subcircuits(path):
    """The .subckt blocks of a netlist by name, each as its text."""
    blocks, name, lines = {}, None, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name, lines = words[1], []
            if name:
                lines.append(line)
            if words and words[0].lower() == ".ends" and name:
                blocks[name] = "".join(lines)
                name = None
    return blocks


def ngspice(folder, name, text, tolerated=None):
    """Run one deck in its own folder and return its output; any ngspice error fails the bench.

    Lines that match the regular expression tolerated are not taken as errors.
    """
    os.makedirs(folder, exist_ok=True)
    osdi = sorted(glob.glob(os.path.join(KIT_OSDI, "*.osdi")))
    osdi += [os.path.join(ROOT, "build", "model", name_) for name_ in MODEL_OSDI]
    missing = [path for path in osdi if not os.path.isfile(path)]
    if missing:
        raise BenchError(f"missing compiled models: {', '.join(missing)} (make model)")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.writelines(f"osdi {path}\n" for path in osdi)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")
              and not (tolerated and re.match(tolerated, line))]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name} failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    return output


def header():
    return f".include {os.environ['SIGNOFF_HEADER']}\n"


def records(output, tag):
    """Lines 'TAG key value key value ...' of a run's output, as dictionaries."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == tag and len(words) % 2 == 1:
            rows.append({key: float(value) for key, value in zip(words[1::2], words[2::2])})
    return rows


def cell_parameters(folder):
    """Nauta cell figures against vreg, fitted about the supply of the unit G, and its shape."""
    output = ngspice(os.path.join(folder, "cell"), "cell",
                     f"okefa_nauta for the model\n{header()}.include {os.environ['SIGNOFF_NETLIST']}\n"
                     + body(os.path.join(BENCHES, "model", "cell.sp")))
    rows = records(output, "cell")
    points = [row for row in rows if "g" in row]
    found = [row["unit_g_vreg"] for row in rows if "unit_g_vreg" in row]
    if len(points) < 5 or len(found) != 1:
        raise BenchError("the cell bench printed no sweep or no supply of the unit G")
    vfit = found[0]
    offset = np.array([row["vreg"] for row in points]) - vfit
    supplies = [row["vreg"] for row in points]
    parameters = {"vfit": vfit, "vlow": min(supplies), "vhigh": max(supplies)}
    for name in ("g", "gout", "gcm", "vtrip", "idd"):
        second, first, zeroth = np.polyfit(offset, [row[name] for row in points], 2)
        parameters.update({f"{name}0": zeroth, f"{name}1": first, f"{name}2": second})
    for name in ("cin", "cout", "ctrans"):
        parameters[name] = float(np.interp(0.0, offset, [row[name] for row in points]))
    parameters["cm"] = parameters.pop("ctrans")

    # large-signal terms of the DC surface, relative to G: odd ones in the differential current, after
    # the small-signal part, and even ones in the supply current, whose ripple on vreg moves every cell
    surface = np.loadtxt(os.path.join(folder, "cell", "cell_surface.txt"))
    if surface.ndim != 2 or surface.shape[1] != 8:
        raise BenchError("the cell surface has not the four columns vd, vo, differential and supply current")
    vd, vo, current, supply = surface[:, 0], surface[:, 1], surface[:, 3], surface[:, 7]
    g = parameters["g0"]
    shape, taylor, worst = two_step_fit(vd, vo, current, "a", (1, *SHAPE_ORDERS))
    parameters.update((name, value / g) for name, value in shape.items() if name not in ("a10", "a01"))
    even, _, worst_supply = two_step_fit(vd, vo, supply, "s", (0, *SUPPLY_ORDERS))
    parameters.update((name, value / g) for name, value in even.items() if name != "s00")
    parameters["vshape"] = SHAPE_RANGE
    print(f"model cell: unit G at {vfit:.4f} V, G {g * 1e6:.3f} uS against {taylor * 1e6:.3f} uS at the "
          f"origin of the surface; residual within {SHAPE_RANGE} V {worst * 1e9:.1f} nA at most, "
          f"{worst_supply * 1e9:.1f} nA in the supply current")
    return parameters


def two_step_fit(vd, vo, values, prefix, orders):
    """Terms of the given orders: the lowest two from a close fit about the origin, the rest out to SHAPE_RANGE.

    Returns the coefficients by name, the first order's coefficient of vd alone, and the worst residual.
    """
    local = within(vd, vo, LOCAL_RANGE)
    names, columns = polynomial_terms(vd, vo, prefix, orders)
    if local.sum() < 2 * len(names):
        raise BenchError(f"the cell surface holds {local.sum()} points within {LOCAL_RANGE} V")
    taylor, *_ = np.linalg.lstsq(columns[local], values[local], rcond=None)
    low = np.array([int(name[1]) + int(name[2]) <= orders[1] for name in names])

    wide = within(vd, vo, SHAPE_RANGE)
    rest = values[wide] - columns[wide][:, low] @ taylor[low]
    high, *_ = np.linalg.lstsq(columns[wide][:, ~low], rest, rcond=None)
    coefficients = np.where(low, taylor, 0.0)
    coefficients[~low] = high
    residual = rest - columns[wide][:, ~low] @ high
    return dict(zip(names, coefficients)), taylor[0], abs(residual).max()


def within(vd, vo, limit):
    return (abs(vd) <= limit + 1e-9) & (abs(vo) <= limit + 1e-9)


def polynomial_terms(vd, vo, prefix, orders):
    """Names PREFIX+IJ and columns vd^I vo^J of every term of the given orders."""
    names, columns = [], []
    for order in orders:
        for j in range(order + 1):
            names.append(f"{prefix}{order - j}{j}")
            columns.append(vd ** (order - j) * vo ** j)
    return names, np.stack(columns, axis=1)


def output_limit(swing, rt):
    """Input current at the first maximum of a DC sweep, and the sharpness that fits the way up to it."""
    positive = swing[swing[:, 0] > 0]
    falls = np.nonzero(np.diff(positive[:, 1]) <= 0)[0]
    if len(falls) == 0:
        raise BenchError("the TIA output reached no limit in its DC sweep")
    current, output = positive[:falls[0] + 1, 0], positive[:falls[0] + 1, 1]
    ilim = output[-1] / rt
    candidates = np.arange(2, 40.5, 0.5)
    errors = [np.max(abs(rt * current / (1 + (current / ilim) ** n) ** (1 / n) - output)) for n in candidates]
    return ilim, candidates[int(np.argmin(errors))]


def third_order(two_tone, fp, f1=7e6, f2=12e6):
    """The TIA model's static and error terms that give the product at 2 f1 - f2 that the run shows.

    Over the last microsecond, the product's phasor P against the tones' X1 and X2 gives
    R = P / (3/4 X1^2 conj(X2)). A cube of the output adds b3 to R; a cube of the loop's error
    X j f / fp adds j k3 f1^2 f2 / fp^3.
    """
    time, output = two_tone[:, 0], two_tone[:, 1]
    if time[-1] - time[0] < 1e-6:
        raise BenchError("the TIA two-tone run is shorter than a microsecond")
    samples = np.linspace(time[-1] - 1e-6, time[-1], 4000, endpoint=False)
    spectrum_ = np.fft.fft(np.interp(samples, time, output)) / len(samples) * 2
    x1, x2, product = (spectrum_[int(round(f * 1e-6))] for f in (f1, f2, 2 * f1 - f2))
    ratio = product / (0.75 * x1 ** 2 * np.conj(x2))
    return ratio.real, ratio.imag / (f1 ** 2 * f2 / fp ** 3)


def tia_parameters(folder, vcm_level):
    output = ngspice(os.path.join(folder, "tia"), "tia",
                     f"okefa_tia for the model\n{header()}.include {os.environ['SIGNOFF_NETLIST']}\n"
                     f".param vcm_level={vcm_level:.6g}\n"
                     + body(os.path.join(BENCHES, "model", "tia.sp")))
    parameters = {}
    for row in records(output, "tia"):
        tag = "high" if row.pop("range_high") else "low"
        if "zout" in row:
            parameters["rout"] = row["zout"] / 2
            continue

        # a single pole that matches the complex transimpedance at 2 MHz
        admittance = 1 / complex(row["zt_re"], row["zt_im"])
        rt = 1 / admittance.real
        parameters[f"rt_{tag}"] = rt
        parameters[f"fp_{tag}"] = 2e6 / (admittance.imag * rt)
        parameters[f"rin_{tag}"] = row["zin_re"]
    for tag in ("high", "low"):
        if f"rt_{tag}" not in parameters:
            raise BenchError(f"the TIA bench printed no {tag} range")
        swing = np.loadtxt(os.path.join(folder, "tia", f"tia_swing_{tag}.txt"))
        ilim, sharp = output_limit(swing, parameters[f"rt_{tag}"])
        parameters[f"ilim_{tag}"] = ilim
        parameters[f"sharp_{tag}"] = sharp
        two_tone = np.loadtxt(os.path.join(folder, "tia", f"tia_two_tone_{tag}.txt"))
        parameters[f"b3_{tag}"], parameters[f"k3_{tag}"] = third_order(two_tone, parameters[f"fp_{tag}"])
    parameters["vswitch"] = float(os.environ["SIGNOFF_VDD"]) / 2
    return parameters


def model_cards(cell, tia):
    lines = [".model okefa_nauta_fit okefa_nauta_va"]
    lines += [f"+ {name}={value:.8g}" for name, value in cell.items()]
    lines += [".model okefa_tia_fit okefa_tia_va"]
    lines += [f"+ {name}={value:.8g}" for name, value in tia.items()]
    return "\n".join(lines) + "\n"


def model_netlist(folder, cell, tia):
    """Bias, regulator and servo blocks from the netlist, the section's topology with its extracted wiring, the model blocks."""
    blocks = subcircuits(os.environ["SIGNOFF_NETLIST"])
    servo = ("okefa_nauta_half", "okefa_replica", "okefa_tune")
    missing = [name for name in ("okefa_bias", "okefa_regulator") + servo if name not in blocks]
    if missing:
        raise BenchError(f"the netlist lacks {', '.join(missing)}")

    # a bench that lists the drawn section takes its wiring capacitance, one that does not runs without
    wiring = [line for line in blocks.get("okefa_section", "").splitlines() if re.match(r"C\S*\s", line)]
    with open(os.path.join(ROOT, "circuits", "okefa_section.spice")) as handle:
        section = handle.read()
    ends = section.lower().rfind(".ends")
    section = section[:ends] + "* wiring of the drawn section\n" + "\n".join(wiring) + "\n" + section[ends:]

    path = os.path.join(folder, "okefa_model_channel.spice")
    with open(path, "w") as handle:
        handle.write(blocks["okefa_bias"] + blocks["okefa_regulator"] + section)
        handle.write("".join(blocks[name] for name in servo))
        handle.write(body_of(os.path.join(ROOT, "model", "okefa_model.spice")))
        handle.write(model_cards(cell, tia))
    return path


def body_of(path):
    with open(path) as handle:
        return handle.read()


def model_parameters(folder):
    cell = cell_parameters(folder)
    tia = tia_parameters(folder, cell["vtrip0"])
    for name, value in {**cell, **tia}.items():
        print(f"model parameter {name} {value:.6g}")
    return model_netlist(folder, cell, tia)


def channel_run(folder, name, netlist, deck, control=""):
    """Run a channel deck on a netlist, with the control lines given ahead of its own."""
    preamble = f".control\n{control}.endc\n" if control else ""
    output = ngspice(folder, name, f"okefa {name}\n{header()}.include {netlist}\n{preamble}" + body(deck))
    codes = [line.split("=")[1] for line in output.splitlines() if line.startswith("code =")]
    if len(codes) != 1:
        raise BenchError(f"{name}: the trim search chose no code")
    return int(codes[0]), output


def irr(folder, netlist):
    code, _ = channel_run(folder, "irr", netlist, os.path.join(BENCHES, "irr.sp"))
    rejection, _, _ = spectrum.rejection(os.path.join(folder, "irr.raw"))
    return rejection, code


def model_alone(folder):
    netlist = model_parameters(folder)
    rejection, code = irr(os.path.join(folder, "model"), netlist)
    show("code", code)
    show("rejection_db", rejection)


def agreement(folder):
    transistors, code_transistors = irr(os.path.join(folder, "transistors"), os.environ["SIGNOFF_NETLIST"])
    netlist = model_parameters(folder)
    model, code_model = irr(os.path.join(folder, "model"), netlist)
    show("code_transistors", code_transistors)
    show("code_model", code_model)
    show("rejection_transistors_db", transistors)
    show("rejection_model_db", model)
    show("rejection_error_db", abs(model - transistors))


def compression(levels, outputs):
    """Output amplitude where the gain has fallen 1 dB below its value at the lowest level."""
    gain = 20 * np.log10(outputs / levels)
    loss = gain[0] - gain
    beyond = np.nonzero(loss >= 1)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise BenchError(f"the gain never fell by 1 dB up to {levels[-1] * 1e6:.0f} uA")
    upper = beyond[0]
    fraction = (1 - loss[upper - 1]) / (loss[upper] - loss[upper - 1])
    output_db = 20 * np.log10(outputs[upper - 1:upper + 1])
    return 10 ** ((output_db[0] + fraction * (output_db[1] - output_db[0])) / 20)


def compression_input(levels, outputs):
    """Input level at the 1 dB point: the output there over a gain 1 dB below the lowest level's."""
    return compression(levels, outputs) / (outputs[0] / levels[0]) * 10 ** (1 / 20)


def wanted_levels(run, range_level):
    """Wanted tone levels of a linearity run in one range, and the wanted bin at each, in rising order."""
    levels, outputs = [], []
    for path in sorted(glob.glob(os.path.join(run, f"linearity_{range_level}_*.raw"))):
        # ngspice writes a level from a list as a plain number, and one typed in the loop with its unit
        level = path.rsplit("_", 1)[1].removesuffix(".raw")
        amplitude = float(level[:-1]) * 1e-6 if level.endswith("u") else float(level)
        time, output = spectrum.complex_output(rawfile.read(path))
        wanted, _ = spectrum.tone_bins(time, output, 2e6, 10)
        levels.append(amplitude)
        outputs.append(abs(wanted))
    order = np.argsort(levels)
    if len(levels) < 5:
        raise BenchError(f"the linearity run wrote {len(levels)} levels with range_high={range_level}")
    return np.array(levels)[order], np.array(outputs)[order]


def linearity(folder):
    netlist = model_parameters(folder)
    run = os.path.join(folder, "linearity")
    code, _ = channel_run(run, "linearity", netlist, os.path.join(BENCHES, "model", "linearity.sp"))
    show("code", code)
    for range_level, name in ((1, "high"), (0, "low")):
        levels, outputs = wanted_levels(run, range_level)

        # the complex amplitude of the wanted bin is the differential peak, so twice it is peak to peak
        show("p1db_out_mvpp", 2 * compression(levels, outputs) * 1e3)
        show(f"p1db_in_{name}_ua", compression_input(levels, outputs) * 1e6)


BENCHES_BY_NAME = {"model": agreement, "model_alone": model_alone, "model_linearity": linearity}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES_BY_NAME:
        sys.exit(f"usage: python3 -m okefa.model {'|'.join(BENCHES_BY_NAME)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        BENCHES_BY_NAME[argv[1]](folder)
    except (OSError, ValueError, KeyError, BenchError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
