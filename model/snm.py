#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

# add the repository root to the path, which a script run from model/ lacks
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.raw import RawFileError, read_raw  # noqa: E402

MIN_POINTS = 50
RAIL_TOLERANCE = 1e-3
SUPPLY_SLACK = 0.05
SQRT2 = float(np.sqrt(2.0))


class ButterflyError(ValueError):
    pass


def largest_square(q_forced, qb_read, qb_forced, q_read):
    """Side in volts of the largest square nested in each lobe, as (q0_lobe, q1_lobe).

    After Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS
    SRAM cells", IEEE JSSC 22(5), 1987. A lobe whose eye is closed reads 0,
    never a negative or small positive number. The eyes are split at the
    metastable crossing, and the sliver beyond a stable point is not counted.
    Without a metastable crossing only one state holds, and its eye is taken
    over the whole overlap of the two curves.
    """
    across, along_a, along_b = overlap(q_forced, qb_read, qb_forced, q_read)
    return lobes(across, along_a - along_b)


def overlap(q_forced, qb_read, qb_forced, q_read):
    """Both curves along the 45-degree axis over their common span, as (across, along_a, along_b)."""
    q_forced, qb_read = sweep(q_forced, qb_read, "v(q)", "v(qb)")
    qb_forced, q_read = sweep(qb_forced, q_read, "v(qb)", "v(q)")
    check_supply(q_forced, qb_read, qb_forced, q_read)

    across_a, along_a = rotated(q_forced, qb_read, "v(qb)")
    across_b, along_b = rotated(q_read, qb_forced, "v(q)")
    low = max(across_a[0], across_b[0])
    high = min(across_a[-1], across_b[-1])
    if low >= high:
        raise ButterflyError("the two curves do not overlap in the rotated frame")

    across = np.union1d(across_a, across_b)
    across = across[(across >= low) & (across <= high)]
    return across, np.interp(across, across_a, along_a), np.interp(across, across_b, along_b)


def sweep(forced, read, forced_name, read_name):
    forced = np.asarray(forced, dtype=float)
    read = np.asarray(read, dtype=float)
    if forced.ndim != 1 or forced.shape != read.shape:
        raise ButterflyError(f"{forced_name} and {read_name} must be one-dimensional and of equal length")
    if len(forced) < MIN_POINTS:
        raise ButterflyError(f"{len(forced)} points in the {forced_name} sweep, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(read))):
        raise ButterflyError(f"the {forced_name} sweep holds a NaN or infinite value")

    step = np.diff(forced)
    if np.all(step < 0):
        forced, read = forced[::-1], read[::-1]
    elif not np.all(step > 0):
        raise ButterflyError(f"forced {forced_name} is not a monotonic sweep")

    if abs(forced[0]) > RAIL_TOLERANCE or forced[-1] <= RAIL_TOLERANCE:
        raise ButterflyError(f"forced {forced_name} spans {forced[0]:.4f} V to {forced[-1]:.4f} V, not 0 to VDD")
    return forced, read


def check_supply(q_forced, qb_read, qb_forced, q_read):
    vdd = q_forced[-1]
    if abs(qb_forced[-1] - vdd) > RAIL_TOLERANCE:
        raise ButterflyError(f"the sweeps end at different supplies, {vdd:.4f} V and {qb_forced[-1]:.4f} V")
    for name, read in (("v(qb)", qb_read), ("v(q)", q_read)):
        if read.min() < -SUPPLY_SLACK * vdd or read.max() > (1 + SUPPLY_SLACK) * vdd:
            raise ButterflyError(f"{name} leaves the supply range 0 to {vdd:.4f} V")


def rotated(q, qb, read_name):
    across = (qb - q) / SQRT2
    along = (q + qb) / SQRT2
    step = np.diff(across)
    if np.all(step < 0):
        return across[::-1], along[::-1]
    if np.all(step > 0):
        return across, along
    raise ButterflyError(f"{read_name} rises as fast as the sweep, so the curve folds in the rotated frame")


def lobes(across, separation):
    # separation is positive where the Q = 0 eye lies and negative in the Q = 1 eye
    nonzero = np.flatnonzero(separation)
    sign = np.sign(separation[nonzero])
    rising = np.flatnonzero((sign[:-1] < 0) & (sign[1:] > 0))

    if rising.size == 0:
        middle = separation[np.argmin(np.abs(across))]
        if middle > 0:
            return side(separation), 0.0
        if middle < 0:
            return 0.0, side(-separation)
        return 0.0, 0.0

    # metastable crossing nearest the diagonal q = qb
    centre = 0.5 * (across[nonzero[rising]] + across[nonzero[rising + 1]])
    split = rising[np.argmin(np.abs(centre))]
    q1_side = separation[: nonzero[split] + 1]
    q0_side = separation[nonzero[split + 1]:]
    return side(q0_side), side(-q1_side)


def side(separation):
    return max(float(separation.max()), 0.0) / SQRT2


def butterfly(forced_q_path, forced_qb_path):
    forced_q = vectors(forced_q_path)
    forced_qb = vectors(forced_qb_path)
    return forced_q["v(q)"], forced_q["v(qb)"], forced_qb["v(qb)"], forced_qb["v(q)"]


def vectors(path):
    found = read_raw(path)
    missing = [name for name in ("v(q)", "v(qb)") if name not in found]
    if missing:
        raise ButterflyError(f"{path}: no vector {', '.join(missing)} (found {', '.join(sorted(found))})")
    return found


def main(arguments):
    if len(arguments) != 2:
        print("usage: snm.py FORCED_Q.raw FORCED_QB.raw", file=sys.stderr)
        return 2
    try:
        q0_lobe, q1_lobe = largest_square(*butterfly(*arguments))
    except (RawFileError, ButterflyError) as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"snm_q0_mv = {1e3 * q0_lobe:.3f}")
    print(f"snm_q1_mv = {1e3 * q1_lobe:.3f}")
    print(f"read_snm_mv = {1e3 * min(q0_lobe, q1_lobe):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
