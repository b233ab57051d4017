#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

# add the repository root to the path, which a script run from model/ lacks
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import cell, cell_deck  # noqa: E402
from model.budget import z_for_bits, z_of  # noqa: E402
from model.cell_deck import SUPPLIES, case_name, lobes, sample_name, tag  # noqa: E402
from model.devices import cell_roles  # noqa: E402
from model.sensing import sensing_terms  # noqa: E402

FIT_SUPPLIES = (0.9, 1.32)
CHECK_SUPPLY = 1.08
BITS = 1e8
LOBES = ("q0", "q1")
# the pull-down that holds each lobe's low node
PULL_DOWN = {"q0": "pd_q", "q1": "pd_qb"}
# refinement of VMIN below the fitted range, anchored at the lower fitting supply
ANCHOR = FIT_SUPPLIES[0]
SETTLED = 0.010
MAX_STEPS = 6
SAMPLES = 32
SEED = 1


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


class LowPoint:
    """Butterflies and one-sigma steps at a refinement supply, with draws sampled there when given."""

    def __init__(self, folder, header, netlist, roles, steps, draws=None):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.roles, self.steps, self.draws = roles, steps, draws
        self.found = []

    def __call__(self, supply):
        prefix = f"step{len(self.found) + 1}_"
        text = cell_deck.deck(self.header, self.netlist, self.roles, self.steps, (supply,), prefix, self.draws)
        cell_deck.run_deck(self.folder, prefix + "cell", text)

        # shifts[role, term, lobe] is the change of each lobe for a one-sigma step
        snm = lobes(self.folder, prefix + case_name(supply))
        shifts = np.array([[lobes(self.folder, prefix + case_name(supply, role, term)) - snm for term in cell.TERMS]
                           for role in self.roles])
        first_order = np.sqrt(np.sum(shifts ** 2, axis=(0, 1)))
        point = {"supply": supply, "snm": snm, "first_order": first_order, "sigma": first_order}
        if self.draws is not None:
            samples = np.array([lobes(self.folder, prefix + sample_name(supply, index)) for index in range(len(self.draws))])
            linear = snm + np.einsum("sdt,dtl->sl", self.draws, shifts)
            point["sigma"] = cell.sampled_sigma(samples, linear, first_order)
            point["mean"] = snm + samples.mean(axis=0) - linear.mean(axis=0)
            point["spread"] = samples.std(axis=0, ddof=1)
        self.found.append(point)
        return snm, point["sigma"]


def cell_half(folder, header, netlist):
    start = cell_deck.cpu_seconds()
    roles = cell_roles(netlist.read_text())
    coefficients = cell.kit_mismatch(cell_deck.kit_models(header.read_text()))
    steps = {role: cell.one_sigma(device, coefficients) for role, device in roles.items()}
    cell_deck.run_deck(folder, "model_cell", cell_deck.deck(header, netlist, roles, steps))

    # snm[supply] is (q0, q1) in volts, shift[supply][role, term] the change of each for a one-sigma step
    snm = {supply: lobes(folder, case_name(supply)) for supply in SUPPLIES}
    shift = {
        supply: {
            (role, term): lobes(folder, case_name(supply, role, term)) - snm[supply]
            for role in roles for term in cell.TERMS
        }
        for supply in SUPPLIES
    }
    sigma = {
        supply: np.array([cell.root_sum_square(change[lobe] for change in shift[supply].values()) for lobe in (0, 1)])
        for supply in SUPPLIES
    }

    # Lacord et al. (V_MIN extraction methodology, Eq. 8) hold sigma_SNM at a fixed ratio to sigma_VT,
    # so sigma does not follow the supply there. Here sigma is simulated at each supply and fitted
    # against it like SNM, and Eq. 8 is solved with that line.
    z_target = float(z_for_bits(BITS))
    figures = {}
    for index, lobe in enumerate(LOBES):
        alpha, beta = cell.fit_line(FIT_SUPPLIES, [snm[supply][index] for supply in FIT_SUPPLIES])
        sigma_slope, sigma_intercept = cell.fit_line(FIT_SUPPLIES, [sigma[supply][index] for supply in FIT_SUPPLIES])
        predicted = alpha * CHECK_SUPPLY + beta
        figures[lobe] = {
            "line": (alpha, beta, sigma_slope, sigma_intercept),
            "alpha": alpha,
            "beta": beta,
            "predicted": predicted,
            "error": abs(predicted - snm[CHECK_SUPPLY][index]),
            "snm": snm[CHECK_SUPPLY][index],
            "sigma": sigma[CHECK_SUPPLY][index],
            "z": float(z_of(snm[CHECK_SUPPLY][index], sigma[CHECK_SUPPLY][index])),
            "ratio": sigma[CHECK_SUPPLY][index] / steps[PULL_DOWN[lobe]]["delvto"][1],
            "vmin": cell.vmin(alpha, beta, sigma_slope, sigma_intercept, z_target),
        }
    linear_vmin = cell.cell_vmin([figures[lobe]["line"] for lobe in LOBES], z_target)

    # refinement below the fitted range, first with first-order sigma and then with sigma sampled at the
    # low point, each through the butterflies and one-sigma steps at the last estimate and at 0.9 V
    anchor = (ANCHOR, snm[ANCHOR], sigma[ANCHOR])
    low = LowPoint(folder, header, netlist, roles, steps)
    first_order_vmin, _ = cell.refine_vmin(linear_vmin, anchor, low, z_target, SETTLED, MAX_STEPS)
    low.draws = np.random.default_rng(SEED).standard_normal((SAMPLES, len(roles), len(cell.TERMS)))
    sampled_vmin, _ = cell.refine_vmin(first_order_vmin, anchor, low, z_target, SETTLED, MAX_STEPS)

    # figures at each supply
    for supply in SUPPLIES:
        for index, lobe in enumerate(LOBES):
            report(f"snm_{lobe}_at_{tag(supply)}_mv", 1e3 * snm[supply][index], 3)
            report(f"sigma_{lobe}_at_{tag(supply)}_mv", 1e3 * sigma[supply][index], 3)

    # one-sigma share of each device and each term at 1.08 V
    for index, lobe in enumerate(LOBES):
        for role in roles:
            share = cell.root_sum_square(shift[CHECK_SUPPLY][role, term][index] for term in cell.TERMS)
            report(f"sigma_{lobe}_{role}_mv", 1e3 * share, 3)
        for term in cell.TERMS:
            share = cell.root_sum_square(shift[CHECK_SUPPLY][role, term][index] for role in roles)
            report(f"sigma_{lobe}_{term}_mv", 1e3 * share, 3)

    # each lobe
    for lobe in LOBES:
        report(f"alpha_{lobe}", figures[lobe]["alpha"])
        report(f"beta_{lobe}_mv", 1e3 * figures[lobe]["beta"], 3)
        report(f"snm_fit_{lobe}_mv", 1e3 * figures[lobe]["predicted"], 3)
        report(f"snm_error_{lobe}_mv", 1e3 * figures[lobe]["error"], 3)
        report(f"sigma_{lobe}_mv", 1e3 * figures[lobe]["sigma"], 3)
        report(f"z_{lobe}", figures[lobe]["z"], 3)
        report(f"sigma_ratio_{lobe}_pd", figures[lobe]["ratio"])
        report(f"vmin_linear_{lobe}_v", figures[lobe]["vmin"])

    # each refinement step at its supply; sigma_first_order from the one-sigma steps, sigma_sampled
    # from the samples with the steps' prediction as control variate
    for number, point in enumerate(low.found, 1):
        report(f"step{number}_vdd_v", point["supply"])
        for index, lobe in enumerate(LOBES):
            report(f"step{number}_snm_{lobe}_mv", 1e3 * point["snm"][index], 3)
            report(f"step{number}_sigma_{lobe}_first_order_mv", 1e3 * point["first_order"][index], 3)
            if "mean" in point:
                report(f"step{number}_sigma_{lobe}_sampled_mv", 1e3 * point["sigma"][index], 3)
                report(f"step{number}_spread_{lobe}_mv", 1e3 * point["spread"][index], 3)
                report(f"step{number}_mean_{lobe}_mv", 1e3 * point["mean"][index], 3)

    # the read lobe has the smaller Z at 1.08 V. snm_error_mv is the larger error of the two lobes,
    # read_snm_error_mv that of the smaller SNM, predicted and simulated.
    read = min(LOBES, key=lambda lobe: figures[lobe]["z"])
    read_error = min(figures[lobe]["predicted"] for lobe in LOBES) - min(figures[lobe]["snm"] for lobe in LOBES)
    report("snm_error_mv", 1e3 * max(figures[lobe]["error"] for lobe in LOBES), 3)
    report("read_snm_error_mv", 1e3 * abs(read_error), 3)
    report("sigma_ratio_pd", figures[read]["ratio"])
    report("sigma_vt_pd_mv", 1e3 * steps[PULL_DOWN[read]]["delvto"][1], 3)
    report("vmin_linear_v", linear_vmin)
    report("vmin_first_order_v", first_order_vmin)
    report("vmin_v", sampled_vmin)
    report("vmin_samples", SAMPLES, 0)
    report("cell_cpu_s", cell_deck.cpu_seconds() - start, 2)
    return [figures[lobe]["z"] for lobe in LOBES]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; the model runs as a signoff command bench", file=sys.stderr)
        return 1

    try:
        cell_z = cell_half(folder, header, netlist)
        sensing = sensing_terms(folder, str(header), str(netlist))
        missing = [key for key in ("z0", "z1") if key not in sensing]
        if missing:
            raise cell.ModelError(f"the sensing terms lack {', '.join(missing)}")
        sensing_z = [sensing["z0"], sensing["z1"]]
        p_cell = cell.tails(cell_z)
        p_sensing = cell.tails(sensing_z)
        p_fail = cell.bit_fail(cell_z, sensing_z)
    except (OSError, ValueError, cell_deck.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in sensing.items():
        print(f"{name} = {value:.6g}")
    print(f"p_fail_cell = {p_cell:.4e}")
    print(f"p_fail_sensing = {p_sensing:.4e}")
    print(f"p_fail = {p_fail:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
