"""Command benches of the servo mode: a transient with the tune logic, then an ac deck at the code it found;
and the power bench, a deck of its own whose transient is run again in the same way when it stops.

d_cosim runs its Verilog once per ngspice run, so the ac run at the found code is a second deck of the
same circuit, with the code held by static sources. Both decks take the same header and netlist and
list their devices in the same order, so that a mismatch sample should draw the same devices in
both; no comparison of the two decks' operating points has been made to show it.
"""

import os
import re
import sys

from okefa import channel, model, rawfile, spectrum
from okefa.model import BenchError, show

ROOT = model.ROOT
BENCHES = model.BENCHES
IF = 2e6
LOGIC = "okefa_tune_cosim.vvp"

# The Icarus shim can't roll back. When ngspice rejects an analog step after a logic event, the shim
# reports the step back in time and goes on, so the logic has seen an input up to a few ns late. Its
# inputs are tune and en, which it synchronises, and the comparator's decision, which it reads four
# clk cycles after the strobe, so such a shift changes no decision. The count is printed.
TIME_REVERSAL = r"Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$"

# Some mismatch samples stop with a timestep too small, at times that move with the step history,
# most often where the detector's steering pairs hand over at a phase edge. Such a transient is run
# again with smaller steps, the design unchanged, and the attempt that finished is printed. The
# first retry takes 0.7 of the largest step, not half: the loop bench with the planted fault
# detector_phases_swapped stopped at ss_cold with 10, 5, 2.5 and 1.25 ns, and finished with 9 and
# 7 ns. Gear throughout: a trapezoidal retry of a loop sample rang on the steering nodes and ended
# 6 codes from the gear runs.
SI = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
TRAN = re.compile(r"(?m)^(tran \S+ \S+ 0) (\d+(?:\.\d+)?)([unp]|e-\d+)$")


def scaled_tmax(factor):
    def change(text):
        def scale(match):
            unit = match.group(3)
            value = float(match.group(2)) * (SI[unit] if unit in SI else float("1" + unit))
            return f"{match.group(1)} {value * factor:.4g}"
        return TRAN.sub(scale, text)
    return change


RETRIES = (
    ("as written", lambda text: text),
    ("0.7 of the largest step", scaled_tmax(0.7)),
    ("half the largest step", scaled_tmax(0.5)),
    ("a quarter of the largest step", scaled_tmax(0.25)),
)


def run(folder, name, deck, code=None, retried=True):
    # ngspice lower-cases the netlist, the path in sim_args too, so the compiled logic is linked
    # into the run folder under a lower-case name
    logic = os.path.join(ROOT, "build", "logic", LOGIC)
    if not os.path.isfile(logic):
        raise BenchError(f"missing {logic} (make logic)")
    link = os.path.join(folder, LOGIC)
    os.makedirs(folder, exist_ok=True)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(logic, link)

    text = f"okefa {name}\n{model.header()}.include {os.environ['SIGNOFF_NETLIST']}\n"
    if code is not None:
        text += f".param servo_code={code}\n"
    text += model.body(os.path.join(BENCHES, deck)).replace(f"$ROOT/build/logic/{LOGIC}", LOGIC)
    # an ac deck has no time steps to shorten, so it runs once
    output = transient(folder, name, text) if retried else model.ngspice(folder, name, text, TIME_REVERSAL)
    if "mismatched XSPICE/co-simulator" in output:
        raise BenchError(f"{name}: d_cosim found no ports in {LOGIC}")
    show(f"{name}_time_reversals", len(re.findall(TIME_REVERSAL, output, re.MULTILINE)))
    return output


def transient(folder, name, text):
    """The deck's output, from the first of RETRIES whose run was not stopped by a timestep too small."""
    for attempt, (label, change) in enumerate(RETRIES, 1):
        variant = change(text)
        if attempt > 1 and variant == text:
            raise BenchError(f"{name}: the retry '{label}' changes nothing in the deck")
        try:
            output = model.ngspice(folder, name, variant, TIME_REVERSAL)
        except BenchError:
            log = os.path.join(folder, f"{name}.log")
            with open(log) as handle:
                stop = re.search(r"Timestep too small; time = (\S+),", handle.read())
            if not stop or attempt == len(RETRIES):
                raise
            os.replace(log, os.path.join(folder, f"{name}_attempt{attempt}.log"))
            print(f"{name}: attempt {attempt} ({label}) stopped with a timestep too small at {stop.group(1)} s")
            continue
        show(f"{name}_attempt", attempt)
        return output
    raise BenchError(f"{name}: RETRIES is empty")


def figure(output, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {values[0]}") from None


def search(folder, name, deck, names):
    """The transient: every figure it prints, and the code that the logic holds at its end."""
    output = run(folder, name, deck)
    for item in names:
        show(item, figure(output, item))
    code = figure(output, "code")
    if code != int(code) or not 0 <= code <= 511:
        raise BenchError(f"the logic held no valid code: {code}")
    show("code", code)
    return int(code)


def loop(folder):
    code = search(folder, "servo_loop", "servo_loop.sp", ("search_time_us", "vreg_peak_v", "vreg_held_v", "phase_skew_ns"))
    output = run(folder, "servo_loop_ac", "servo_loop_ac.sp", code, retried=False)
    show("replica_f0_mhz", figure(output, "replica_f0_mhz"))


def whole_channel(folder):
    code = search(folder, "servo_channel", "servo_channel.sp", ("search_time_us", "vreg_peak_v"))
    time, both = spectrum.complex_output(rawfile.read(os.path.join(folder, "servo.raw")))
    wanted, image = spectrum.tone_bins(time, both, IF, spectrum.ACCEPTANCE_CYCLES)
    show("rejection_db", spectrum.ratio_db(wanted, image))

    run(folder, "servo_channel_ac", "servo_channel_ac.sp", code, retried=False)
    frequency, gain = channel.read_gain(os.path.join(folder, "servo_ac.raw"))
    show("centre_mhz", channel.centre(frequency, gain) / 1e6)


def power(folder):
    output = run(folder, "servo_power", "servo_power.sp")
    show("power_servo_mw", figure(output, "power_servo_mw"))


BENCHES_BY_NAME = {"loop": loop, "channel": whole_channel, "power": power}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES_BY_NAME:
        sys.exit(f"usage: python3 -m okefa.servo {'|'.join(BENCHES_BY_NAME)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        BENCHES_BY_NAME[argv[1]](folder)
    except (OSError, ValueError, KeyError, BenchError, spectrum.MeasureError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
