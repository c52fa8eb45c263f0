"""Area estimate of the blocks that are not drawn, from the devices of their schematics."""

import glob
import os
import re

CIRCUITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "circuits")

# each MOS finger is counted with 0.5 um of contacted diffusion on either side of its gate
DIFFUSION_UM = 1.0
SECTION_DRAWN_UM2 = 41795
SECTIONS = 3
REPLICA = ("xrep_n", "xrep_p")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text, params):
    text = params.get(text.strip("{}"), text) if text.startswith("{") else text
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def read_subcircuits(folder=CIRCUITS):
    """Each subcircuit's default parameters and its instances as (name, model, parameters)."""
    subcircuits, current = {}, None
    for path in sorted(glob.glob(os.path.join(folder, "*.spice"))):
        with open(path) as handle:
            lines = handle.read().splitlines()
        for line in lines:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = subcircuits[words[1].lower()] = (defaults, [])
            elif keyword.startswith(".ends"):
                current = None
            elif current and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current[1].append((keyword, nodes[-1].lower(), params))
    return subcircuits


def device_area(subcircuits, model, params, defaults):
    """Area in um2 of one instance, a device or a subcircuit of the project."""
    if model in subcircuits:
        return block_area(subcircuits, model)
    if model == "cparasitic":
        return 0.0
    width = number(params["w"], defaults) * 1e6
    length = number(params["l"], defaults) * 1e6
    if model.startswith("sg13_"):
        return width * (length + DIFFUSION_UM)
    if model in ("rppd", "cap_cmim"):
        return width * length
    raise ValueError(f"no area rule for {model}")


def block_area(subcircuits, name, keep=lambda instance, model: True):
    defaults, instances = subcircuits[name]
    return sum(device_area(subcircuits, model, params, defaults)
               for instance, model, params in instances if keep(instance, model))


def main():
    subcircuits = read_subcircuits()

    # the drawn section over its own devices gives the one routing factor for every block
    routing = SECTION_DRAWN_UM2 / block_area(subcircuits, "okefa_section")

    outside = block_area(subcircuits, "okefa_filter",
                         lambda instance, model: model != "okefa_section" and instance not in REPLICA)
    rows = [
        ("okefa_tia", 2, block_area(subcircuits, "okefa_tia")),
        ("okefa_regulator", 1, block_area(subcircuits, "okefa_regulator")),
        ("okefa_bias", 1, block_area(subcircuits, "okefa_bias")),
        ("okefa_filter outside its sections", 1, outside),
        ("replica", 1, block_area(subcircuits, "okefa_filter", lambda instance, model: instance in REPLICA)),
    ]

    print(f"Area estimate in um2: device area (MOS W (L + {DIFFUSION_UM:g} um), rppd and cap_cmim W L)")
    print(f"times {routing:.2f} for routing, the ratio of the drawn section to its own device area.")
    print("The three sections are counted at their drawn area.")
    print()
    print(f"{'Block':34} {'Count':>5} {'Devices':>8} {'Each':>8} {'Area':>8}")
    total = 0.0
    for name, count, devices in rows:
        total += count * devices * routing
        print(f"{name:34} {count:5d} {devices:8,.0f} {devices * routing:8,.0f} {count * devices * routing:8,.0f}")
    total += SECTIONS * SECTION_DRAWN_UM2
    print(f"{'okefa_section, drawn':34} {SECTIONS:5d} {'':8} {SECTION_DRAWN_UM2:8,.0f} {SECTIONS * SECTION_DRAWN_UM2:8,.0f}")
    print(f"{'Channel':34} {'':5} {'':8} {'':8} {total:8,.0f}")


if __name__ == "__main__":
    main()
