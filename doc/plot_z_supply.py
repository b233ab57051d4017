#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import ROOT, PlotError, commit, main, netlist_kind, plt, run_folder, save, simulate, temperature  # noqa: E402

from model.bench import BITS, FIT_SUPPLIES, LOBES  # noqa: E402
from model.budget import z_for_bits  # noqa: E402
from model.cell import cell_vmin, fit_line, vmin  # noqa: E402
from model.cell_deck import SUPPLIES, tag  # noqa: E402

# this script draws doc/alpzet_z_supply.png
OUTPUT = ROOT / "doc" / "alpzet_z_supply.png"
CORNER = "ss"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
COLOURS = {"q0": "tab:blue", "q1": "tab:red"}
# the bench prints VMIN to 0.1 mV from SNM and sigma rounded to 1 uV, so the two must agree to about that
VMIN_TOLERANCE = 2e-3


def figures(folder):
    log = folder / "command.log"
    found = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if "vmin_v" not in found:
        raise PlotError(f"{log}: no vmin_v, the model bench did not finish")
    return found


def draw():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="output folder of signoff sim model --corner ss")
    arguments = parser.parse_args()
    out = arguments.run or simulate("model", [CORNER], ROOT / "build" / "plots" / "model")

    folder = run_folder(out, "model", CORNER)
    kind = netlist_kind(out, "alpzet_bitcell")
    printed = figures(folder)
    z_target = float(z_for_bits(BITS))
    print(f"run: model bench, {CORNER}, cell butterflies at {', '.join(f'{s:g}' for s in SUPPLIES)} V, {kind} bit cell,"
          f" commit {commit()}, {folder}")

    lines = {}
    simulated = {}
    for lobe in LOBES:
        snm = {supply: 1e-3 * printed[f"snm_{lobe}_at_{tag(supply)}_mv"] for supply in SUPPLIES}
        sigma = {supply: 1e-3 * printed[f"sigma_{lobe}_at_{tag(supply)}_mv"] for supply in SUPPLIES}
        alpha, beta = fit_line(FIT_SUPPLIES, [snm[supply] for supply in FIT_SUPPLIES])
        sigma_slope, sigma_intercept = fit_line(FIT_SUPPLIES, [sigma[supply] for supply in FIT_SUPPLIES])
        lobe_vmin = vmin(alpha, beta, sigma_slope, sigma_intercept, z_target)
        if abs(lobe_vmin - printed[f"vmin_{lobe}_v"]) > VMIN_TOLERANCE:
            raise PlotError(f"VMIN of the {lobe} lobe is {lobe_vmin:.4f} V here, the model bench printed "
                            f"{printed[f'vmin_{lobe}_v']:.4f} V")
        lines[lobe] = (alpha, beta, sigma_slope, sigma_intercept)
        simulated[lobe] = [snm[supply] / sigma[supply] for supply in SUPPLIES]
        print(f"  {lobe}: alpha {alpha:.4f}, beta {1e3 * beta:.2f} mV, sigma {1e3 * sigma_slope:.3f} mV/V x VDD"
              f" {1e3 * sigma_intercept:+.3f} mV, Z at 1.08 V {printed[f'z_{lobe}']:.3f}, VMIN {lobe_vmin:.4f} V")

    # a symmetric cell gives two equal lobes, which are then drawn as one
    shown = {"q0": "both lobes"} if lines["q0"] == lines["q1"] else {lobe: f"Q = {lobe[1]} lobe" for lobe in LOBES}
    supplies = np.linspace(0.2, 1.4, 241)
    inside = (supplies >= FIT_SUPPLIES[0]) & (supplies <= FIT_SUPPLIES[1])
    figure, axes = plt.subplots(figsize=(6.5, 3.6), layout="constrained")
    for lobe, name in shown.items():
        alpha, beta, sigma_slope, sigma_intercept = lines[lobe]
        z = (alpha * supplies + beta) / (sigma_slope * supplies + sigma_intercept)
        colour = COLOURS[lobe]
        axes.plot(supplies[inside], z[inside], color=colour, label=f"{name}, model in its fitted range")
        axes.plot(supplies, np.where(inside, np.nan, z), "--", color=colour, linewidth=1.0,
                  label=f"{name}, model extrapolated")
        axes.plot(SUPPLIES, simulated[lobe], "o", color=colour, markersize=4, label=f"{name}, simulated SNM / sigma")

    cell = cell_vmin(lines.values(), z_target)
    if abs(cell - printed["vmin_v"]) > VMIN_TOLERANCE:
        raise PlotError(f"cell VMIN is {cell:.4f} V here, the model bench printed {printed['vmin_v']:.4f} V")
    print(f"  Z for {BITS:.0e} bits {z_target:.3f}, cell VMIN {cell:.4f} V (the model bench printed"
          f" {printed['vmin_v']:.4f} V)")

    axes.axhline(z_target, color="black", linewidth=0.9, linestyle="--", label=f"Z = {z_target:.2f} ($10^{{{np.log10(BITS):.0f}}}$ bits)")
    axes.axvline(cell, color="dimgray", linewidth=0.9, linestyle=":")
    axes.annotate(f"VMIN {cell:.3f} V", (cell, z_target), xytext=(8, -22), textcoords="offset points", fontsize=7,
                  arrowprops={"arrowstyle": "-", "linewidth": 0.6})
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Z = SNM / sigma")
    axes.set_title(f"Read stability of the {kind} bit cell at {CORNER}, {temperature(folder):g} \u00b0C, error model")
    axes.set_xlim(supplies[0], supplies[-1])
    axes.set_ylim(0, None)
    axes.legend(loc="lower right")

    description = (f"Z of each lobe of the {kind} alpzet bit cell against supply at {CORNER}, from the model bench,"
                   f" with VMIN {cell:.3f} V where Z falls to {z_target:.2f}; drawn by doc/plot_z_supply.py")
    save(figure, OUTPUT, "doc/plot_z_supply.py", description)


if __name__ == "__main__":
    sys.exit(main(draw))
