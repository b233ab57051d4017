#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import ROOT, PlotError, commit, main, netlist_kind, plt, run_folder, save, simulate, temperature  # noqa: E402

from model.bench import ANCHOR, BITS, FIT_SUPPLIES, LOBES  # noqa: E402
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
SAMPLED_SUPPLIES = (0.45, 0.50, 0.60)
SAMPLES = 50
SAMPLE_FOLDER = re.compile(r"^(\w+)_vdd_([0-9.]+)_sample_(\d+)$")


def figures(folder):
    log = folder / "command.log"
    found = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if "vmin_v" not in found:
        raise PlotError(f"{log}: no vmin_v, the model bench did not finish")
    return found


def refined_lines(printed):
    """Each lobe's SNM and sigma lines through 0.9 V and the last refinement step, in volts."""
    steps = sorted(int(name[4:-6]) for name in printed if re.fullmatch(r"step\d+_vdd_v", name))
    if not steps:
        raise PlotError("the model bench printed no refinement step")
    last = steps[-1]
    low = printed[f"step{last}_vdd_v"]
    lines = {}
    for lobe in LOBES:
        sigma_name = f"step{last}_sigma_{lobe}_sampled_mv"
        if sigma_name not in printed:
            raise PlotError(f"the last refinement step printed no {sigma_name}")
        snm = (1e-3 * printed[f"snm_{lobe}_at_{tag(ANCHOR)}_mv"], 1e-3 * printed[f"step{last}_snm_{lobe}_mv"])
        sigma = (1e-3 * printed[f"sigma_{lobe}_at_{tag(ANCHOR)}_mv"], 1e-3 * printed[sigma_name])
        lines[lobe] = fit_line((ANCHOR, low), snm) + fit_line((ANCHOR, low), sigma)
    points = [(printed[f"step{step}_vdd_v"], [printed[f"step{step}_snm_{lobe}_mv"]
                                              / printed.get(f"step{step}_sigma_{lobe}_sampled_mv",
                                                            printed[f"step{step}_sigma_{lobe}_first_order_mv"])
                                              for lobe in LOBES]) for step in steps]
    return lines, points


def sampled_z(out):
    """Mean over sigma of each lobe at each sampled supply, from the snm bench's samples."""
    runs = Path(out) / "spec" / "snm"
    found = {}
    for folder in runs.glob(f"{CORNER}_vdd_*_sample_*"):
        match = SAMPLE_FOLDER.match(folder.name)
        if not match:
            raise PlotError(f"{folder}: not a sample folder")
        log = (folder / "post.log").read_text()
        values = [re.search(rf"^snm_{lobe}_mv = (\S+)$", log, re.MULTILINE) for lobe in LOBES]
        if not all(values):
            raise PlotError(f"{folder}/post.log: no snm_q0_mv or snm_q1_mv")
        found.setdefault(round(float(match.group(2)), 6), []).append([float(value.group(1)) for value in values])

    z = {}
    for supply in SAMPLED_SUPPLIES:
        samples = np.array(found.get(round(supply, 6), []))
        if len(samples) != SAMPLES:
            raise PlotError(f"{runs}: {len(samples)} samples at {supply:g} V, {SAMPLES} expected")
        z[supply] = samples.mean(axis=0) / samples.std(axis=0, ddof=1)
        print(f"  sampled at {supply:g} V: mean {np.round(samples.mean(axis=0), 2)} mV,"
              f" sigma {np.round(samples.std(axis=0, ddof=1), 2)} mV, Z {np.round(z[supply], 3)}")
    return z


def draw():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="output folder of signoff sim model --corner ss")
    parser.add_argument("--samples", type=Path, help="output folder of signoff sim snm --corner ss --samples 50"
                        " --at vdd=0.45,0.5,0.6")
    arguments = parser.parse_args()
    out = arguments.run or simulate("model", [CORNER], ROOT / "build" / "plots" / "model")
    sampled_out = arguments.samples or simulate("snm", [CORNER], ROOT / "build" / "plots" / "z_samples",
                                                 SAMPLED_SUPPLIES, cores=3, samples=SAMPLES)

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
        if abs(lobe_vmin - printed[f"vmin_linear_{lobe}_v"]) > VMIN_TOLERANCE:
            raise PlotError(f"VMIN of the {lobe} lobe is {lobe_vmin:.4f} V here, the model bench printed "
                            f"{printed[f'vmin_linear_{lobe}_v']:.4f} V")
        lines[lobe] = (alpha, beta, sigma_slope, sigma_intercept)
        simulated[lobe] = [snm[supply] / sigma[supply] for supply in SUPPLIES]
        print(f"  {lobe}: alpha {alpha:.4f}, beta {1e3 * beta:.2f} mV, sigma {1e3 * sigma_slope:.3f} mV/V x VDD"
              f" {1e3 * sigma_intercept:+.3f} mV, Z at 1.08 V {printed[f'z_{lobe}']:.3f}, VMIN {lobe_vmin:.4f} V")

    linear = cell_vmin(lines.values(), z_target)
    if abs(linear - printed["vmin_linear_v"]) > VMIN_TOLERANCE:
        raise PlotError(f"linear VMIN is {linear:.4f} V here, the model bench printed {printed['vmin_linear_v']:.4f} V")
    refined, steps = refined_lines(printed)
    refined_vmin = cell_vmin(refined.values(), z_target)
    if abs(refined_vmin - printed["vmin_v"]) > VMIN_TOLERANCE:
        raise PlotError(f"refined VMIN is {refined_vmin:.4f} V here, the model bench printed {printed['vmin_v']:.4f} V")
    samples = int(printed["vmin_samples"])
    print(f"  Z for {BITS:.0e} bits {z_target:.3f}, VMIN from the fit {linear:.4f} V, refined {refined_vmin:.4f} V"
          f" with sigma from {samples} samples at {printed[f'step{len(steps)}_vdd_v']:.4f} V")
    print(f"run: snm bench, {CORNER}, {SAMPLES} samples at {', '.join(f'{s:g}' for s in SAMPLED_SUPPLIES)} V,"
          f" {netlist_kind(sampled_out, 'alpzet_bitcell')} bit cell, {sampled_out}")
    direct = sampled_z(sampled_out)

    # a symmetric cell gives two equal lobes, which are then drawn as one
    shown = {"q0": "both lobes"} if lines["q0"] == lines["q1"] else {lobe: f"Q = {lobe[1]} lobe" for lobe in LOBES}
    supplies = np.linspace(0.2, 1.4, 241)
    inside = (supplies >= FIT_SUPPLIES[0]) & (supplies <= FIT_SUPPLIES[1])
    below = (supplies >= 0.3) & (supplies <= ANCHOR)
    figure, axes = plt.subplots(figsize=(6.5, 3.9), layout="constrained")
    for lobe, name in shown.items():
        alpha, beta, sigma_slope, sigma_intercept = lines[lobe]
        z = (alpha * supplies + beta) / (sigma_slope * supplies + sigma_intercept)
        colour = COLOURS[lobe]
        axes.plot(supplies[inside], z[inside], color=colour, label=f"{name}, model in its fitted range")
        axes.plot(supplies, np.where(inside, np.nan, z), "--", color=colour, linewidth=1.0,
                  label=f"{name}, fit extrapolated")
        alpha, beta, sigma_slope, sigma_intercept = refined[lobe]
        z = (alpha * supplies + beta) / (sigma_slope * supplies + sigma_intercept)
        axes.plot(supplies[below], z[below], "-.", color=colour, linewidth=1.0,
                  label=f"{name}, refined through {ANCHOR:g} V and the last step")
        axes.plot(SUPPLIES, simulated[lobe], "o", color=colour, markersize=4, label=f"{name}, model points")
        index = LOBES.index(lobe)
        axes.plot([step[0] for step in steps], [step[1][index] for step in steps], "^", color=colour,
                  markersize=4, fillstyle="none", label=f"{name}, refinement steps")
    for index, lobe in enumerate(LOBES):
        axes.plot(SAMPLED_SUPPLIES, [direct[supply][index] for supply in SAMPLED_SUPPLIES], "s", color=COLOURS[lobe],
                  markersize=4, label=f"Q = {lobe[1]} lobe, snm bench, mean / sigma of {SAMPLES} samples")

    axes.axhline(z_target, color="black", linewidth=0.9, linestyle="--", label=f"Z = {z_target:.2f} ($10^{{{np.log10(BITS):.0f}}}$ bits)")
    # labels in the empty upper left, clear of the points near VMIN
    for value, text, height in ((linear, "fit", 10.5), (refined_vmin, "refined", 13.0)):
        axes.axvline(value, color="dimgray", linewidth=0.9, linestyle=":")
        axes.annotate(f"VMIN {value:.3f} V, {text}", (value, z_target), xytext=(0.21, height), textcoords="data",
                      fontsize=7, arrowprops={"arrowstyle": "-", "linewidth": 0.6})
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Z = SNM / sigma")
    axes.set_title(f"Read stability of the {kind} bit cell at {CORNER}, {temperature(folder):g} \u00b0C, error model"
                   " and snm bench")
    axes.set_xlim(supplies[0], supplies[-1])
    axes.set_ylim(0, None)
    axes.legend(loc="lower right", fontsize=6)

    description = (f"Z of each lobe of the {kind} alpzet bit cell against supply at {CORNER}, from the model bench,"
                   f" with VMIN {linear:.3f} V from the fit and {refined_vmin:.3f} V refined where Z falls to"
                   f" {z_target:.2f}, and {SAMPLES}-sample snm runs at"
                   f" {', '.join(f'{s:g}' for s in SAMPLED_SUPPLIES)} V; drawn by doc/plot_z_supply.py")
    save(figure, OUTPUT, "doc/plot_z_supply.py", description)


if __name__ == "__main__":
    sys.exit(main(draw))
