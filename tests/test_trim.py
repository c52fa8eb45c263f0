import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SEARCH = os.path.join(HERE, "..", "benches", "lib", "trim_search.inc")


def run_search(case, folder):
    """The stand-in deck with the trim search read in, as signoff reads a deck's includes."""
    lines = []
    for line in open(os.path.join(CASES, case)).read().splitlines():
        if line.startswith(".include"):
            lines += open(os.path.join(CASES, line.split()[1])).read().splitlines()
        else:
            lines.append(line)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + open(SEARCH).read() + ".end\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    return subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)


def chosen(result):
    assert result.returncode == 0, result.stdout + result.stderr
    codes = re.findall(r"^code = (\d+)$", result.stdout, re.M)
    assert len(codes) == 1, result.stdout
    return int(codes[0])


@pytest.mark.parametrize("case, code", [("trim_centre_rises.sp", 4), ("trim_centre_falls.sp", 3), ("trim_failed_code.sp", 5),
                                        ("trim_low_pass_code.sp", 2)])
def test_search_takes_nearest_valid_code(case, code, tmp_path):
    assert chosen(run_search(case, tmp_path)) == code


def test_search_without_any_valid_code_fails(tmp_path):
    result = run_search("trim_no_code.sp", tmp_path)
    assert result.returncode != 0
    assert not re.search(r"^code = ", result.stdout, re.M)
