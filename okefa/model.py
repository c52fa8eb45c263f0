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
SURFACE_TERMS = ("a30", "a21", "a12", "a03", "a05")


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


def ngspice(folder, name, text):
    """Run one deck in its own folder and return its output; any ngspice error fails the bench."""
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
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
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

    # odd large-signal terms of the DC surface, relative to G, after the small-signal part
    surface = np.loadtxt(os.path.join(folder, "cell", "cell_surface.txt"))
    vd, vo, current = surface[:, 0], surface[:, 1], surface[:, 3]
    g, gout = parameters["g0"], parameters["gout0"]
    terms = np.stack([vd**3, vd**2 * vo, vd * vo**2, vo**3, vo**5], axis=1)
    coefficients, *_ = np.linalg.lstsq(terms, (current - g * vd + gout * vo) / g, rcond=None)
    parameters.update(zip(SURFACE_TERMS, coefficients))
    residual = current - g * vd + gout * vo - g * terms @ coefficients
    print(f"model cell: unit G at {vfit:.4f} V, surface residual {abs(residual).max() * 1e6:.2f} uA at most")
    return parameters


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
    parameters["vswitch"] = float(os.environ["SIGNOFF_VDD"]) / 2
    return parameters


def model_cards(cell, tia):
    lines = [".model okefa_nauta_fit okefa_nauta_va"]
    lines += [f"+ {name}={value:.8g}" for name, value in cell.items()]
    lines += [".model okefa_tia_fit okefa_tia_va"]
    lines += [f"+ {name}={value:.8g}" for name, value in tia.items()]
    return "\n".join(lines) + "\n"


def model_netlist(folder, cell, tia):
    """Bias and regulator from the netlist, the section's topology with its extracted wiring, the model blocks."""
    blocks = subcircuits(os.environ["SIGNOFF_NETLIST"])
    missing = [name for name in ("okefa_bias", "okefa_regulator") if name not in blocks]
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
        amplitude = float(path.rsplit("_", 1)[1].removesuffix("u.raw")) * 1e-6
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
