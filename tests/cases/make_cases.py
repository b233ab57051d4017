#!/usr/bin/env python3
# every file written here names this script in its first line. for binary raw files
# that is the title line of the text header, and the logs get their deck title added.
import argparse
import shutil
import struct
import subprocess
import sys
import tempfile
from pathlib import Path

ORIGIN = "written by ngspice from tests/cases/make_cases.py"

DIVIDER = f"""divider sweep {ORIGIN}
v1 a 0 0
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
dc v1 0 1 0.1
write divider_binary.raw v(a) v(b)
set filetype=ascii
write divider_ascii.raw v(a) v(b)
.endc
.end
"""

COMPLEX = f"""ac sweep {ORIGIN}
v1 a 0 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
ac dec 2 1k 1meg
write complex_binary.raw v(b)
set filetype=ascii
write complex_ascii.raw v(b)
.endc
.end
"""

TWO_PLOTS = f"""two dc plots in one file {ORIGIN}
v1 a 0 0
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
set appendwrite
dc v1 0 1 0.5
write two_plots_binary.raw v(a) v(b)
dc v1 0 1 0.25
write two_plots_binary.raw v(a) v(b)
set filetype=ascii
dc v1 0 1 0.5
write two_plots_ascii.raw v(a) v(b)
dc v1 0 1 0.25
write two_plots_ascii.raw v(a) v(b)
.endc
.end
"""

SENSE_OK = f"""sense log {ORIGIN}
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let split0_mv = 30
print split0_mv
let split0_mv = 44
let split1_mv = 52
let offset_mv = -3.5
print split0_mv
print split1_mv
print offset_mv
.endc
.end
"""

SENSE_FAILED = f"""sense log with a failed measure {ORIGIN}
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 0.1n 20n
let split0_mv = 44
let split1_mv = 52
print split0_mv
print split1_mv
meas tran offset_mv find v(b) at=5n
meas tran offset_mv when v(b)=5
.endc
.end
"""


def run(deck, scratch, target, log=None):
    path = scratch / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=scratch, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on:\n{deck}\n{result.stdout}{result.stderr}")
    path.unlink()

    for made in scratch.glob("*.raw"):
        shutil.move(made, target / made.name)
    if log:
        # ngspice opens its output with notes, so the deck title goes on top
        title = deck.partition("\n")[0]
        (target / log).write_text(f"{title}\n{result.stdout}{result.stderr}")


def retitle(data, note):
    head, _, rest = data.partition(b"\n")
    if not head.startswith(b"Title: "):
        sys.exit("ngspice raw file without a Title line")
    return head + f", {note}".encode() + b"\n" + rest


def derive(folder, source, target, note, edit):
    data = (folder / source).read_bytes()
    (folder / target).write_bytes(retitle(edit(data), f"then {note} by make_cases.py"))


def replace_once(old, new):
    def edit(data):
        if data.count(old) < 1:
            sys.exit(f"{old!r} not found")
        return data.replace(old, new, 1)
    return edit


def binary_nan(data):
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    position = start + 8 * (3 * 4 + 2)
    return data[:position] + struct.pack("<d", float("nan")) + data[position + 8:]


def main():
    parser = argparse.ArgumentParser(description="Write the raw file and log cases of the tests.")
    parser.add_argument("folder", type=Path, help="existing folder to write the cases into")
    folder = parser.parse_args().folder
    if not folder.is_dir():
        sys.exit(f"make_cases.py: {folder} is not a folder")
    if shutil.which("ngspice") is None:
        sys.exit("make_cases.py: ngspice is not on the path")

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        for deck in (DIVIDER, COMPLEX, TWO_PLOTS):
            run(deck, scratch, folder)
        run(SENSE_OK, scratch, folder, "sense_ok.log")
        run(SENSE_FAILED, scratch, folder, "sense_failed.log")

    ascii_raw = (folder / "divider_ascii.raw").read_text()
    cut = ascii_raw.index(" 6\t") + len(" 6\t6.0000")

    derive(folder, "divider_ascii.raw", "truncated_ascii.raw", "cut inside point 6", lambda data: data[:cut])
    derive(folder, "divider_binary.raw", "truncated_binary.raw", "cut 20 bytes short", lambda data: data[:-20])
    derive(folder, "divider_ascii.raw", "bad_number_ascii.raw", "one number garbled",
           replace_once(b"\t2.000000000000000e-01\n", b"\t2.00000O000000000e-01\n"))
    derive(folder, "divider_ascii.raw", "nan_ascii.raw", "one value made NaN",
           replace_once(b"\t1.500000000000000e-01\n", b"\tnan\n"))
    derive(folder, "divider_binary.raw", "nan_binary.raw", "v(b) at point 4 made NaN", binary_nan)
    derive(folder, "divider_ascii.raw", "bad_header_ascii.raw", "a header field misspelt",
           replace_once(b"No. Variables:", b"No. Varaibles:"))
    derive(folder, "divider_ascii.raw", "no_points_ascii.raw", "the No. Points line removed",
           replace_once(b"No. Points: 11\n", b""))
    derive(folder, "divider_ascii.raw", "few_points_ascii.raw", "No. Points lowered to 10",
           replace_once(b"No. Points: 11\n", b"No. Points: 10\n"))
    derive(folder, "divider_binary.raw", "many_points_binary.raw", "No. Points raised to 12",
           replace_once(b"No. Points: 11\n", b"No. Points: 12\n"))
    derive(folder, "divider_ascii.raw", "extra_variable_ascii.raw", "No. Variables raised to 4",
           replace_once(b"No. Variables: 3\n", b"No. Variables: 4\n"))
    derive(folder, "divider_binary.raw", "fewer_variables_binary.raw", "No. Variables lowered to 2",
           replace_once(b"No. Variables: 3\n", b"No. Variables: 2\n"))


if __name__ == "__main__":
    main()
