#!/usr/bin/env python3
"""Function bench: the ramp and preset halves run side by side, then their bits added up."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.decks import runnable  # noqa: E402
from model.margin import LogError, last_values  # noqa: E402

# each half with the figures it prints besides its bits
JOBS = {"function_ramp": ("wl_to_data_ns",), "function_preset": ("wlen_after_read_mv",)}
SCORED_BITS = 520


def start(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(runnable(ROOT / "benches" / f"{name}.sp", header, netlist))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    return process, log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    running = {name: start(name, folder, header, netlist) for name in JOBS}

    figures, failed = {}, False
    for name, (process, log) in running.items():
        code = process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        # the log goes to standard output whole, so that its errors and figures are read with the rest
        print(text)
        if code:
            print(f"error: ngspice stopped with {code} on {name}")
            failed = True
            continue
        try:
            figures[name] = last_values(text, ("scored_bits", "wrong_bits") + JOBS[name])
        except LogError as error:
            print(f"error: {name}: {error}")
            failed = True
    if failed:
        return 1

    scored = sum(values["scored_bits"] for values in figures.values())
    if scored != SCORED_BITS:
        print(f"error: {scored:g} bits were scored, {SCORED_BITS} expected")
        return 1
    for name, extra in JOBS.items():
        for figure in extra:
            print(f"{figure} = {figures[name][figure]:g}")
    print(f"bit_errors = {sum(values['wrong_bits'] for values in figures.values()):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
