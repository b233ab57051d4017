#!/usr/bin/env python3
"""Time a slice of the function bench on one thread and project the whole run.

The slice is the ramp half of the function bench, its own deck, netlist and stimulus, stopped
after its first ten clock edges (110 ns of 660 ns). It runs at one corner of signoff/alpzet.limits.toml
with that corner's nominal kit models, and the whole run is projected in proportion to the
simulated time. This is a planning figure, not a check: ngspice's CPU time is printed as read.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SLICE_NS = 110.0
MODELS = "libs.tech/ngspice/models"
# kit library file and section prefix for each corner key of the limits file
LIBRARIES = [
    ("cornerMOSlv.lib", "mos", "process"),
    ("cornerMOShv.lib", "mos", "process"),
    ("cornerRES.lib", "res", "res"),
    ("cornerCAP.lib", "cap", "cap"),
    ("cornerHBT.lib", "hbt", "hbt"),
    ("cornerDIO.lib", "dio", "process"),
]
TYPICAL = {"res": "typ", "cap": "typ", "hbt": "typ"}


def corner_header(name):
    limits = tomllib.loads((ROOT / "signoff/alpzet.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"error: corner {name} is not in signoff/alpzet.limits.toml")
    corner = corners[name]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / MODELS
    lines = [f"* {name}, {corner['vdd']} V, {corner['temp']} C, nominal models"]
    for library, prefix, key in LIBRARIES:
        section = corner.get(key, TYPICAL.get(key, corner["process"]))
        lines.append(f".lib {kit / library} {prefix}_{section}")
    lines.append(f".include {kit / 'sg13g2_bondpad.lib'}")
    lines.append(".option method=gear")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def whole_run():
    """Step, stop time and maximum step of the ramp half's transient, as its stimulus generator wrote them."""
    found = re.search(r"^tran (\S+) ([0-9.]+)n(.*)$", (ROOT / "benches/stimulus/function_ramp_run.inc").read_text(),
                      re.M)
    if not found:
        raise SystemExit("error: no tran line in benches/stimulus/function_ramp_run.inc")
    return found.group(1), float(found.group(2)), found.group(3)


def slice_deck(header_path, step, rest):
    text = (ROOT / "benches/function_ramp.sp").read_text()
    netlist, control = text.split(".control", 1)
    title, body = netlist.split("\n", 1)
    body = body.replace(".include ", f".include {ROOT}/benches/").replace(
        f"{ROOT}/benches/../", f"{ROOT}/")
    saves = [line for line in control.splitlines() if line.startswith(("set ", "save "))]
    return (f"{title}, first {SLICE_NS:.0f} ns\n.include {header_path}\n{body}"
            ".control\n" + "\n".join(saves) +
            f"\ntran {step} {SLICE_NS:.0f}n{rest}\nrusage all\n.endc\n.end\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss")
    args = parser.parse_args(argv)

    run_dir = ROOT / "build" / "slice" / args.corner
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(corner_header(args.corner))
    deck = run_dir / "slice.sp"
    step, stop_ns, rest = whole_run()
    deck.write_text(slice_deck(header, step, rest))
    # the kit's start-up file loads its compiled device models
    kit_root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit_root / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    (run_dir / "slice.log").write_text(result.stdout + result.stderr)
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", result.stdout)
    if result.returncode != 0 or not found:
        print(f"error: the slice did not finish; see {run_dir / 'slice.log'}")
        return 1
    seconds = float(found.group(1))
    projected = seconds * stop_ns / SLICE_NS
    print(f"slice {args.corner}: {SLICE_NS:.0f} ns in {seconds:.1f} s of CPU on one thread")
    print(f"projected function run at {args.corner}: {projected / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
