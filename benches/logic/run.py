#!/usr/bin/env python3
"""Compiles and runs the tune logic's testbench in Icarus and prints its two figures."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["benches/logic/okefa_tune_tb.sv", "rtl/okefa_tune_logic.sv"]
RESULT = re.compile(r"^result (logic_failures|hold_toggles) (\d+)$")


def say(text):
    # only the figures may carry " = "
    for line in text.splitlines():
        if line.strip():
            print(line.replace(" = ", ": "))


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    compiled = os.path.join(work, "okefa_tune_tb.vvp")

    build = subprocess.run(["iverilog", "-g2012", "-s", "okefa_tune_tb", "-o", compiled] + SOURCES,
                           cwd=ROOT, capture_output=True, text=True)
    say(build.stdout + build.stderr)
    if build.returncode != 0:
        print("iverilog failed")
        return 1

    run = subprocess.run(["vvp", "-N", compiled], cwd=work, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        else:
            say(line)
    say(run.stderr)
    if run.returncode != 0 or len(figures) != 2:
        print(f"vvp failed with exit status {run.returncode}")
        return 1

    print(f"logic_failures = {figures['logic_failures']}")
    print(f"hold_toggles = {figures['hold_toggles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
