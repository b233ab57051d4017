#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import ROOT, commit, main, netlist_kind, plt, run_folder, save, simulate, temperature  # noqa: E402

from model.cell import fit_line  # noqa: E402
from model.snm import butterfly, largest_square  # noqa: E402

# this script draws doc/alpzet_snm_supply.png
OUTPUT = ROOT / "doc" / "alpzet_snm_supply.png"
CORNERS = ("tt", "ss")
COLOURS = {"tt": "tab:blue", "ss": "tab:red"}
SUPPLIES = (0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.08, 1.1, 1.15, 1.2, 1.25, 1.3, 1.32)
FIT_SUPPLIES = (0.9, 1.32)


def read_snm(out, corner):
    """Smaller lobe of each supply's butterfly, in volts."""
    values = []
    for supply in SUPPLIES:
        folder = run_folder(out, "snm", corner, supply)
        values.append(min(largest_square(*butterfly(folder / "snm_q.raw", folder / "snm_qb.raw"))))
    return np.array(values)


def draw():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="output folder of signoff sim snm --corner tt,ss --at vdd=...")
    arguments = parser.parse_args()
    out = arguments.run or simulate("snm", CORNERS, ROOT / "build" / "plots" / "snm_supply", SUPPLIES)

    kind = netlist_kind(out, "alpzet_bitcell")
    supplies = np.array(SUPPLIES)
    figure, axes = plt.subplots(figsize=(6.5, 3.6), layout="constrained")
    for corner in CORNERS:
        snm = read_snm(out, corner)
        alpha, beta = fit_line(FIT_SUPPLIES, [snm[SUPPLIES.index(supply)] for supply in FIT_SUPPLIES])
        line = alpha * supplies + beta
        at_check = SUPPLIES.index(1.08)
        print(f"run: snm bench, {corner}, {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V, {kind} bit cell, commit {commit()},"
              f" {out}/spec/snm")
        print(f"  alpha {alpha:.4f}, beta {1e3 * beta:.2f} mV; at 1.08 V simulated {1e3 * snm[at_check]:.2f} mV,"
              f" fit {1e3 * line[at_check]:.2f} mV; largest gap to the fit {1e3 * np.max(np.abs(snm - line)):.2f} mV")

        colour = COLOURS[corner]
        degrees = temperature(run_folder(out, "snm", corner, SUPPLIES[0]))
        axes.plot(supplies, 1e3 * snm, "o-", color=colour, markersize=3.5,
                  label=f"{corner}, {degrees:g} \u00b0C, snm bench")
        axes.plot(supplies, 1e3 * line, "--", color=colour, linewidth=1.0,
                  label=f"{corner}, model line through 0.9 and 1.32 V: \u03b1 = {alpha:.4f}, \u03b2 = {1e3 * beta:.1f} mV")

    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read SNM, smaller lobe (mV)")
    axes.set_title(f"Read SNM of the {kind} bit cell against supply")
    axes.set_xlim(SUPPLIES[0] - 0.02, SUPPLIES[-1] + 0.02)
    axes.legend(loc="upper left")

    description = (f"Read SNM of the {kind} alpzet bit cell from {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V at "
                   f"{' and '.join(CORNERS)}, from the snm bench, with the model's line through 0.9 and 1.32 V; "
                   "drawn by doc/plot_snm_supply.py")
    save(figure, OUTPUT, "doc/plot_snm_supply.py", description)


if __name__ == "__main__":
    sys.exit(main(draw))
