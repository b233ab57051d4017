import math
import re
from pathlib import Path

import numpy as np

from model.budget import p_fail

TERMS = ("delvto", "factuo", "w", "l")
KIT_FILE = "sg13g2_moslv_mismatch.lib"
KIT_PARAMETER = re.compile(r"\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", re.IGNORECASE)


class ModelError(ValueError):
    pass


def fit_line(vdd, snm):
    """alpha and beta of SNM = alpha Vdd + beta (Lacord et al., V_MIN extraction methodology, Eq. 7)."""
    vdd = np.asarray(vdd, dtype=float)
    snm = np.asarray(snm, dtype=float)
    if vdd.ndim != 1 or vdd.shape != snm.shape:
        raise ModelError("supplies and SNM values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(snm))):
        raise ModelError("a supply or SNM value is not finite")
    if np.unique(vdd).size < 2:
        raise ModelError(f"a line needs two different supplies, got {vdd.tolist()}")
    alpha, beta = np.polyfit(vdd, snm, 1)
    return float(alpha), float(beta)


def kit_mismatch(models_folder):
    """Pelgrom coefficients of the kit's sg13_lv devices, by device type and term."""
    path = Path(models_folder) / KIT_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None

    found = {"nmos": {}, "pmos": {}}
    for match in KIT_PARAMETER.finditer(text):
        kind, term, value = match.group(1).lower(), match.group(2).lower(), match.group(3)
        try:
            found[kind][term] = float(value)
        except ValueError:
            raise ModelError(f"{path}: {match.group(0)!r} is not a number") from None

    for kind, terms in found.items():
        missing = [term for term in ("delvto", "factuo", "dw", "dl") if term not in terms]
        if missing:
            raise ModelError(f"{path}: no {kind} mismatch coefficient for {', '.join(missing)}")
        if not all(value > 0 and math.isfinite(value) for value in terms.values()):
            raise ModelError(f"{path}: {kind} mismatch coefficients must be positive, got {terms}")
    return found


def sigma_vt(device, coefficients):
    """Threshold sigma in volts, from the kit's A_VT over the root of the gate area in um2."""
    return coefficients[device.kind]["delvto"] / math.sqrt(device.w_um * device.l_um)


def one_sigma(device, coefficients):
    """Nominal and one-sigma value of each term of the device's PSP instance, in its own units."""
    kit = coefficients[device.kind]
    root_area = math.sqrt(device.w_um * device.l_um)
    return {
        "delvto": (0.0, kit["delvto"] / root_area),
        "factuo": (1.0, 1.0 + kit["factuo"] / root_area),
        "w": (device.w_um * 1e-6, device.w_um * 1e-6 + kit["dw"]),
        "l": (device.l_um * 1e-6, device.l_um * 1e-6 + kit["dl"]),
    }


def root_sum_square(changes):
    changes = np.asarray(list(changes), dtype=float)
    if changes.size == 0 or not np.all(np.isfinite(changes)):
        raise ModelError("sigma needs at least one finite change")
    return float(np.sqrt(np.sum(changes ** 2)))


def vmin(alpha, beta, sigma_slope, sigma_intercept, z):
    """Supply at which (alpha V + beta) / (sigma_slope V + sigma_intercept) falls to z.

    Lacord et al., V_MIN extraction methodology, Eq. 8, holds sigma_SNM at a fixed multiple of
    sigma_VT. Here sigma_SNM may follow the supply, and a sigma_slope of 0 gives Eq. 8 itself.
    """
    values = (alpha, beta, sigma_slope, sigma_intercept, z)
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"VMIN needs finite inputs, got {values}")
    rise = alpha - z * sigma_slope
    if rise <= 0:
        raise ModelError(
            f"SNM ({alpha:.4g} V/V) does not rise faster than {z:.3g} sigma ({z * sigma_slope:.4g} V/V),"
            " so Z never crosses it from below"
        )
    supply = (z * sigma_intercept - beta) / rise
    if supply <= 0:
        raise ModelError(f"the fit puts VMIN at {supply:.3f} V, so Z stays above {z:.3g} at every positive supply")
    if sigma_slope * supply + sigma_intercept <= 0:
        raise ModelError(f"sigma extrapolates to zero or less at {supply:.3f} V")
    return supply


def cell_vmin(lobes, z):
    """VMIN of the cell: the highest of its lobes' VMIN, each lobe as (alpha, beta, sigma_slope, sigma_intercept)."""
    lobes = list(lobes)
    if not lobes:
        raise ModelError("no lobe")
    return max(vmin(*lobe, z) for lobe in lobes)


def lobe_lines(low, high):
    """Each lobe's SNM and sigma lines through two points, each point as (supply, snm, sigma)."""
    supplies = (low[0], high[0])
    return [fit_line(supplies, (low[1][lobe], high[1][lobe])) + fit_line(supplies, (low[2][lobe], high[2][lobe]))
            for lobe in range(len(high[1]))]


def refine_vmin(start, anchor, measure, z, tolerance=0.010, max_steps=6):
    """VMIN with each lobe's SNM and sigma lines drawn through the anchor and the last step.

    anchor is (supply, snm, sigma) with one value a lobe, and measure(supply) gives (snm, sigma) at a
    new supply. VMIN has settled when Eq. 8 on the lines through the anchor and the last step lands
    within tolerance of that step. The next step is taken where the lines through the last two steps
    cross, because the anchor's line overshoots where SNM bends sharply, and the steps then swing
    about VMIN. Returns the settled VMIN and each step as (supply, snm, sigma, estimate).
    """
    anchor = (anchor[0], np.asarray(anchor[1], dtype=float), np.asarray(anchor[2], dtype=float))
    supply = start
    steps = []
    for _ in range(max_steps):
        if not (math.isfinite(supply) and supply > 0):
            raise ModelError(f"the refinement reached a supply of {supply} V")
        snm, sigma = (np.asarray(values, dtype=float) for values in measure(supply))
        if snm.shape != anchor[1].shape or sigma.shape != anchor[2].shape:
            raise ModelError(f"the step at {supply:.4f} V gave {snm.size} SNM and {sigma.size} sigma values,"
                             f" the anchor has {anchor[1].size}")
        point = (supply, snm, sigma)
        estimate = cell_vmin(lobe_lines(anchor, point), z)
        steps.append(point + (estimate,))
        if abs(estimate - supply) < tolerance:
            return estimate, steps

        # the anchor's estimate where the last two steps give no crossing
        supply = estimate
        if len(steps) > 1:
            try:
                supply = cell_vmin(lobe_lines(steps[-2], point), z)
            except ModelError:
                pass
    trail = ", ".join(f"{step[0]:.4f}" for step in steps) + f", {supply:.4f}"
    raise ModelError(f"VMIN did not settle to {1e3 * tolerance:g} mV in {max_steps} steps ({trail} V)")


def sampled_sigma(samples, linear, first_order):
    """Sigma of sampled SNM, with the first-order prediction of each sample as a control variate.

    The prediction's variance is known exactly (first_order squared), so only the difference between
    the samples and their predictions carries sampling error, and a few tens of samples pin sigma to
    about one percent where the plain spread of the same samples scatters by ten.
    """
    samples = np.asarray(samples, dtype=float)
    linear = np.asarray(linear, dtype=float)
    first_order = np.asarray(first_order, dtype=float)
    if samples.ndim != 2 or samples.shape != linear.shape or samples.shape[1:] != first_order.shape:
        raise ModelError(f"samples {samples.shape}, predictions {linear.shape} and first-order sigma"
                         f" {first_order.shape} do not match")
    if samples.shape[0] < 2:
        raise ModelError(f"a sampled sigma needs two samples at least, got {samples.shape[0]}")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(linear)) and np.all(np.isfinite(first_order))):
        raise ModelError("a sample, prediction or first-order sigma is not finite")
    variance = first_order ** 2 + samples.var(axis=0, ddof=1) - linear.var(axis=0, ddof=1)
    if np.any(variance <= 0):
        raise ModelError(f"the sampled variance is not positive: {variance.tolist()}")
    return np.sqrt(variance)


def tails(z_values):
    """Sum of the one-sided Gaussian tails below zero margin, one for each Z."""
    values = np.asarray(list(z_values), dtype=float)
    if values.size == 0:
        raise ModelError("no Z value")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"a Z value is not finite: {values.tolist()}")
    return float(np.sum(p_fail(values)))


def bit_fail(cell_z, sensing_z):
    """Bit-fail probability: both read-stability lobes' tails and every sensing tail, summed.

    The two lobes are anti-correlated, so the smaller lobe alone counts only one of the two tails.
    """
    cell_z = list(cell_z)
    sensing_z = list(sensing_z)
    if len(cell_z) != 2:
        raise ModelError(f"the cell has two lobes, got {len(cell_z)} Z values")
    if not sensing_z:
        raise ModelError("no sensing Z value")
    return tails(cell_z) + tails(sensing_z)
