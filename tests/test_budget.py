import numpy as np
import pytest
from scipy.special import ndtri

from model.budget import p_fail, z_for_bits, z_of


def test_z_for_a_hundred_million_bits():
    assert z_for_bits(1e8) == pytest.approx(5.61, abs=0.01)


def test_one_failing_bit_in_a_hundred_million():
    assert p_fail(z_for_bits(1e8)) * 1e8 == pytest.approx(1.0, rel=0.03)


@pytest.mark.parametrize("n_bits", [256, 1e4, 1e8])
def test_z_matches_the_normal_quantile(n_bits):
    assert z_for_bits(n_bits) == pytest.approx(ndtri(1 - 1 / n_bits), rel=1e-9)


def test_p_fail_known_values():
    assert p_fail(0.0) == pytest.approx(0.5, abs=1e-15)
    assert p_fail(1.0) == pytest.approx(0.15865525393145707, rel=1e-12)
    assert p_fail(-1.0) == pytest.approx(1 - 0.15865525393145707, rel=1e-12)
    assert p_fail(3.0) == pytest.approx(1.3498980316301e-3, rel=1e-9)


def test_z_of_mean_and_sigma():
    assert z_of(59.0, 10.0) == pytest.approx(5.9, abs=1e-12)
    assert z_of(10.0, 59.0) == pytest.approx(1 / 5.9, abs=1e-12)
    assert z_of(-59.0, 10.0) == pytest.approx(-5.9, abs=1e-12)
    assert 1 / z_of(5.9, 1.0) == pytest.approx(0.1694, abs=1e-4)


@pytest.mark.parametrize("sigma", [0.0, -1.0, np.nan, np.inf])
def test_z_of_bad_sigma_fails(sigma):
    with pytest.raises(ValueError):
        z_of(1.0, sigma)


def test_z_of_nan_mean_fails():
    with pytest.raises(ValueError):
        z_of(np.nan, 1.0)


@pytest.mark.parametrize("n_bits", [1, 0, -5, np.nan, np.inf])
def test_bad_bit_count_fails(n_bits):
    with pytest.raises(ValueError):
        z_for_bits(n_bits)


def test_nan_z_fails():
    with pytest.raises(ValueError):
        p_fail(np.nan)
