import numpy as np
from scipy.special import erfc, erfinv


def z_for_bits(n_bits):
    # Lacord et al., "A Comparative Study of Minimal Supply Voltage of 6T-SRAM at the
    # 16nm node using MASTAR into a Conventional CAD Environment", Eq. 6
    n_bits = np.asarray(n_bits, dtype=float)
    if not np.all(np.isfinite(n_bits) & (n_bits >= 2)):
        raise ValueError(f"bit count must be a finite number of at least 2, got {n_bits}")
    return np.sqrt(2) * erfinv(1 - 2 / n_bits)


def p_fail(z):
    z = np.asarray(z, dtype=float)
    if np.any(np.isnan(z)):
        raise ValueError("Z is NaN")
    return 0.5 * erfc(z / np.sqrt(2))


def z_of(mean, sigma):
    mean = np.asarray(mean, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if not np.all(np.isfinite(mean)):
        raise ValueError(f"mean must be finite, got {mean}")
    if not np.all(np.isfinite(sigma) & (sigma > 0)):
        raise ValueError(f"sigma must be finite and positive, got {sigma}")
    return mean / sigma
