#!/usr/bin/env python3
"""Sense bench: the column deck and the offset deck on one sample, then the margins."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import idle  # noqa: E402
from benches.decks import runnable  # noqa: E402
from model import margin  # noqa: E402

DECKS = ["sense_column", "sense_offset"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    logs = []
    for name in DECKS:
        deck = folder / f"{name}.sp"
        deck.write_text(runnable(ROOT / "benches" / f"{name}.sp", header, netlist))
        log = folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        # the log goes to standard output whole, so that its errors and figures are read with the rest
        print(log.read_text(errors="replace"))
        if done.returncode:
            print(f"error: ngspice stopped with {done.returncode} on {name}")
            return 1
        if not idle_state(name, log.read_text(errors="replace")):
            return 1
        logs.append(log)

    return margin.main([str(log) for log in logs])


def idle_state(name, text):
    """True when every node idle at a rail started there, so no latch was left metastable."""
    levels_file = ROOT / "benches" / f"{name}_idle.inc"
    try:
        strays, missing = idle.check(text, idle.read_levels(levels_file.read_text(), levels_file.name))
    except (OSError, idle.IdleError) as error:
        print(f"error: {name}: {error}")
        return False
    for stray in strays:
        print(f"error: {name}: operating point away from the idle state: {stray}")
    # these cost iterations only; `make idle` writes the file again
    if missing:
        print(f"note: {name}: {len(missing)} nodes of {levels_file.name} are not in the circuit, the first {missing[0]}")
    if "gmin stepping" in text or "source stepping" in text:
        print(f"note: {name}: the operating point needed stepping; {levels_file.name} may be stale")
    return not strays


if __name__ == "__main__":
    sys.exit(main())
