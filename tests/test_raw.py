import numpy as np
import pytest

from model.raw import RawFileError, read_raw


@pytest.mark.parametrize("name", ["divider_ascii.raw", "divider_binary.raw"])
def test_ngspice_divider(cases, name):
    vectors = read_raw(cases / name)
    sweep = np.linspace(0, 1, 11)

    assert list(vectors) == ["v(v-sweep)", "v(a)", "v(b)"]
    assert np.allclose(vectors["v(v-sweep)"], sweep, rtol=0, atol=1e-12)
    assert np.allclose(vectors["v(a)"], sweep, rtol=0, atol=1e-12)
    assert np.allclose(vectors["v(b)"], sweep / 2, rtol=0, atol=1e-12)


def test_ascii_and_binary_agree(cases):
    ascii_vectors = read_raw(cases / "divider_ascii.raw")
    binary_vectors = read_raw(cases / "divider_binary.raw")
    for name in ascii_vectors:
        assert np.allclose(ascii_vectors[name], binary_vectors[name], rtol=1e-14, atol=0)


@pytest.mark.parametrize("binary", [False, True])
def test_round_trip(write_raw, binary):
    values = np.random.default_rng(11).uniform(-2, 2, size=(3, 60))
    path = write_raw("round.raw", {"v(v-sweep)": values[0], "V(Q)": values[1], "v(qb)": values[2]}, binary)
    vectors = read_raw(path)

    assert list(vectors) == ["v(v-sweep)", "v(q)", "v(qb)"]
    assert np.allclose(vectors["v(q)"], values[1], rtol=1e-14, atol=0)
    assert np.allclose(vectors["v(qb)"], values[2], rtol=1e-14, atol=0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("truncated_ascii.raw", "truncated"),
        ("truncated_binary.raw", "truncated, 10 of 11"),
        ("bad_number_ascii.raw", "bad number"),
        ("bad_header_ascii.raw", "unknown header field"),
        ("no_points_ascii.raw", "lacks No. Points"),
        ("few_points_ascii.raw", "unexpected bytes"),
        ("many_points_binary.raw", "truncated, 11 of 12"),
        ("extra_variable_ascii.raw", "variable 3 expected"),
        ("fewer_variables_binary.raw", "follows the variable list"),
        ("nan_ascii.raw", r"v\(b\) is nan at point 3"),
        ("nan_binary.raw", r"v\(b\) is nan at point 4"),
        ("complex_ascii.raw", "complex"),
        ("complex_binary.raw", "complex"),
        ("two_plots_ascii.raw", "second plot"),
        ("two_plots_binary.raw", "second plot"),
    ],
)
def test_bad_file_fails(cases, name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_infinity_fails(write_raw):
    sweep = np.linspace(0, 1, 5)
    path = write_raw("inf.raw", {"v(v-sweep)": sweep, "v(q)": [0, 1, np.inf, 1, 0]}, binary=True)
    with pytest.raises(RawFileError, match=r"v\(q\) is inf at point 2"):
        read_raw(path)


def test_duplicate_names_must_agree(write_raw):
    sweep = np.linspace(0, 1, 5)
    same = write_raw("same.raw", {"v(q)": sweep, "V(Q)": sweep})
    assert list(read_raw(same)) == ["v(q)"]

    different = write_raw("different.raw", {"v(q)": sweep, "V(Q)": sweep[::-1]})
    with pytest.raises(RawFileError, match="two different vectors"):
        read_raw(different)


def test_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)
