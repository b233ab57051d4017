#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import ROOT, PlotError, commit, main, netlist_kind, plt, run_folder, save, simulate, temperature  # noqa: E402

from model.snm import SQRT2, butterfly, largest_square, overlap  # noqa: E402

# this script draws doc/alpzet_butterfly.png
OUTPUT = ROOT / "doc" / "alpzet_butterfly.png"
CORNERS = ("tt", "fs")
SUPPLY = 1.08
MATCH_TOLERANCE = 0.5e-3


def square(q_forced, qb_read, qb_forced, q_read, lobe, side):
    """Lower-left corner of the lobe's largest square, found where the two curves lie furthest apart."""
    across, on_a, on_b = overlap(q_forced, qb_read, qb_forced, q_read)
    separation = on_a - on_b
    index = int(np.argmax(separation if lobe == "q0" else -separation))

    found = abs(separation[index]) / SQRT2
    if abs(found - side) > MATCH_TOLERANCE:
        raise PlotError(f"square of {1e3 * found:.2f} mV found for the {lobe} lobe, the model gives {1e3 * side:.2f} mV")
    ends = [((along - across[index]) / SQRT2, (along + across[index]) / SQRT2) for along in (on_a[index], on_b[index])]
    return min(end[0] for end in ends), min(end[1] for end in ends)


def panel(axes, folder, corner):
    curves = butterfly(folder / "snm_q.raw", folder / "snm_qb.raw")
    q_forced, qb_read, qb_forced, q_read = curves
    sides = dict(zip(("q0", "q1"), largest_square(*curves)))
    lobe = min(sides, key=sides.get)
    other = "q1" if lobe == "q0" else "q0"
    x, y = square(*curves, lobe, sides[lobe])

    axes.plot(q_forced, qb_read, color="tab:blue", label="V(QB), Q forced")
    axes.plot(q_read, qb_forced, color="tab:red", label="V(Q), QB forced")
    label = f"SNM {1e3 * sides[lobe]:.1f} mV (Q = {lobe[1]} lobe)"
    axes.add_patch(plt.Rectangle((x, y), sides[lobe], sides[lobe], fill=False, color="black", linewidth=1.0,
                                 label=label))
    axes.plot([], [], " ", label=f"Q = {other[1]} lobe {1e3 * sides[other]:.1f} mV")

    axes.set_title(f"{corner}, VDD = {SUPPLY:g} V, {temperature(folder):g} \u00b0C")
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.set_xlim(0, SUPPLY)
    axes.set_ylim(0, SUPPLY)
    axes.set_aspect("equal")
    axes.legend(loc="lower left", frameon=True, framealpha=0.9)
    return sides


def draw():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="output folder of signoff sim snm --corner tt,fs --at vdd=1.08")
    arguments = parser.parse_args()
    out = arguments.run or simulate("snm", CORNERS, ROOT / "build" / "plots" / "butterfly", [SUPPLY])

    kind = netlist_kind(out, "alpzet_bitcell")
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(6.5, 3.4), layout="constrained")
    for axes, corner in zip(panels, CORNERS):
        folder = run_folder(out, "snm", corner, SUPPLY)
        sides = panel(axes, folder, corner)
        print(f"run: snm bench, {corner}, {SUPPLY:g} V, {kind} bit cell, commit {commit()}, {folder}")
        print(f"  snm_q0 {1e3 * sides['q0']:.2f} mV, snm_q1 {1e3 * sides['q1']:.2f} mV")

    description = (f"Read butterflies of the {kind} alpzet bit cell at {SUPPLY:g} V, "
                   f"{' and '.join(CORNERS)}, from the snm bench; drawn by doc/plot_butterfly.py")
    save(figure, OUTPUT, "doc/plot_butterfly.py", description)


if __name__ == "__main__":
    sys.exit(main(draw))
