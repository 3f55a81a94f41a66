#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  Generates the wrdata test cases in this folder
# ==============================================================================
# Every .txt file beside this script is written by it. The good files come from
# ngspice itself running the RC deck below, and the bad ones are copies of the
# transient file with one fault each. Rerun from the project root with
#   python3 tests/cases/make_cases.py

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

DECK = """\
* wrdata formats of a 1k 1n RC low-pass
v1 in 0 dc 0 ac 1 sin(0 1 100k)
r1 in out 1k
c1 out 0 1n
.option num_threads=1
.control
tran 0.5u 20u
wrdata tran_rc.txt v(in) v(out)
ac dec 10 1k 10meg
wrdata ac_rc_db.txt db(v(out))
wrdata ac_rc_complex.txt v(out)
set wr_vecnames
set wr_singlescale
wrdata ac_rc_names.txt db(v(out)) v(out)
unset wr_vecnames
unset wr_singlescale
noise v(out) v1 dec 20 1k 10meg
setplot noise1
wrdata noise_rc.txt onoise_spectrum
.endc
.end
"""

GOOD = ["tran_rc.txt", "ac_rc_db.txt", "ac_rc_complex.txt", "ac_rc_names.txt", "noise_rc.txt"]


# ------------------------------------------------------------------------------
# Good files from ngspice
# ------------------------------------------------------------------------------

def run_ngspice():
    with tempfile.TemporaryDirectory(prefix="litgm_cases_") as folder:
        folder = Path(folder)
        (folder / "rc.cir").write_text(DECK)
        result = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            sys.exit(f"make_cases.py: ngspice failed\n{result.stdout}{result.stderr}")
        for name in GOOD:
            if not (folder / name).is_file():
                sys.exit(f"make_cases.py: ngspice wrote no {name}")
            shutil.copy(folder / name, HERE / name)


# ------------------------------------------------------------------------------
# Bad files, one fault each
# ------------------------------------------------------------------------------
# The fault always sits on line 10, which the tests expect in the message.

FAULT_LINE = 10


def write_bad_cases():
    lines = (HERE / "tran_rc.txt").read_text().splitlines(keepends=True)
    row = FAULT_LINE - 1

    def write(name, new_lines):
        (HERE / name).write_text("".join(new_lines))

    write("empty.txt", [])

    cut = lines[:row] + [lines[row][:30]]
    write("truncated_midline.txt", cut)

    tokens = lines[row].split()
    write("short_row.txt", lines[:row] + [" " + "  ".join(tokens[:-1]) + " \n"] + lines[row + 1:])

    garbled = tokens[:]
    garbled[3] = garbled[3][:4] + "x" + garbled[3][5:]
    write("garbled.txt", lines[:row] + [" " + "  ".join(garbled) + " \n"] + lines[row + 1:])

    with_nan = tokens[:]
    with_nan[1] = "nan"
    write("nan.txt", lines[:row] + [" " + "  ".join(with_nan) + " \n"] + lines[row + 1:])

    swapped = lines[:]
    swapped[row - 1], swapped[row] = swapped[row], swapped[row - 1]
    write("non_monotonic.txt", swapped)


if __name__ == "__main__":
    run_ngspice()
    write_bad_cases()
