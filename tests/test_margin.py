import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.margin import LogError, last_values, margins, read_log

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 0.1694
SEED = 2
SAMPLES = 30
SIGMA = 10.0

GOOD_LOG = """\
Circuit: sense path
No. of Data Rows : 412
split0_mv = 12.5
split1_mv = 50.25
offset_mv = -2.0
split0_mv           =  4.000000e+01
"""

LATER_LOG = """\
split0_mv = 30
offset_mv = 1.5
"""


def run_margin(*paths):
    command = [sys.executable, str(ROOT / "model" / "margin.py"), *map(str, paths)]
    return subprocess.run(command, capture_output=True, text=True)


def sigma_over_mean(samples):
    return np.std(samples, ddof=1) / np.mean(samples)


def offsets(mean=0.0):
    return np.random.default_rng(SEED).normal(mean, SIGMA, SAMPLES)


def test_known_margins_both_offset_signs():
    assert margins(40.0, 50.0, 6.0) == pytest.approx((34.0, 56.0), abs=1e-12)
    assert margins(40.0, 50.0, -6.0) == pytest.approx((46.0, 44.0), abs=1e-12)


def swapped_margins(split0, split1, offset):
    return split0 + offset, split1 - offset


def test_swapped_offset_sign_is_caught():
    known = (34.0, 56.0)
    assert margins(40.0, 50.0, 6.0) == pytest.approx(known, abs=1e-12)
    assert swapped_margins(40.0, 50.0, 6.0) != pytest.approx(known, abs=1.0)


def test_margins_per_sample():
    margin0, margin1 = margins(np.array([40.0, 41.0]), np.array([50.0, 52.0]), np.array([6.0, -3.0]))
    assert margin0 == pytest.approx([34.0, 44.0], abs=1e-12)
    assert margin1 == pytest.approx([56.0, 49.0], abs=1e-12)


def test_last_occurrence_wins():
    assert last_values(GOOD_LOG) == {"split0_mv": 40.0, "split1_mv": 50.25, "offset_mv": -2.0}


def test_ngspice_log(cases):
    assert read_log(cases / "sense_ok.log") == {"split0_mv": 44.0, "split1_mv": 52.0, "offset_mv": -3.5}

    result = run_margin(cases / "sense_ok.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "margin0_mv = 47.500\nmargin1_mv = 48.500\n"


def test_ngspice_failed_measure(cases):
    with pytest.raises(LogError, match="offset_mv failed"):
        read_log(cases / "sense_failed.log")

    result = run_margin(cases / "sense_failed.log")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "offset_mv failed" in result.stderr


@pytest.mark.parametrize(
    "text, message",
    [
        (GOOD_LOG.replace("split1_mv = 50.25\n", ""), "split1_mv is not in the log"),
        (GOOD_LOG + "offset_mv = failed\n", "offset_mv failed"),
        (GOOD_LOG + " .meas tran split1_mv when v(bl)=0.6 failed!\n", "split1_mv failed"),
        (GOOD_LOG + "split0_mv = nan\n", "not a finite number"),
        (GOOD_LOG + "split0_mv = -inf\n", "not a finite number"),
        (GOOD_LOG + "offset_mv = 1.2.3\n", "not a number"),
        (GOOD_LOG + "offset_mv =\n", "not a number"),
        ("", "split0_mv is not in the log"),
    ],
)
def test_bad_log_fails(tmp_path, text, message):
    with pytest.raises(LogError, match=message):
        last_values(text)

    path = tmp_path / "sense.log"
    path.write_text(text)
    result = run_margin(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_later_value_replaces_failure():
    assert last_values(GOOD_LOG + "offset_mv = failed\noffset_mv = 1.5\n")["offset_mv"] == 1.5


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError, match="cannot read"):
        read_log(tmp_path / "absent.log")
    assert run_margin(tmp_path / "absent.log").returncode != 0
    assert run_margin().returncode != 0


@pytest.mark.parametrize(
    "order, values, output",
    [
        ((GOOD_LOG, LATER_LOG), {"split0_mv": 30.0, "split1_mv": 50.25, "offset_mv": 1.5},
         "margin0_mv = 28.500\nmargin1_mv = 51.750\n"),
        ((LATER_LOG, GOOD_LOG), {"split0_mv": 40.0, "split1_mv": 50.25, "offset_mv": -2.0},
         "margin0_mv = 42.000\nmargin1_mv = 48.250\n"),
    ],
)
def test_later_log_wins(tmp_path, order, values, output):
    paths = []
    for index, text in enumerate(order):
        path = tmp_path / f"sense{index}.log"
        path.write_text(text)
        paths.append(path)
    assert read_log(*paths) == values

    result = run_margin(*paths)
    assert result.returncode == 0, result.stderr
    assert result.stdout == output


def test_later_ngspice_log_wins(cases):
    ok = cases / "sense_ok.log"
    failed = cases / "sense_failed.log"
    assert read_log(failed, ok) == {"split0_mv": 44.0, "split1_mv": 52.0, "offset_mv": -3.5}
    with pytest.raises(LogError, match="offset_mv failed"):
        read_log(ok, failed)

    assert run_margin(failed, ok).stdout == "margin0_mv = 47.500\nmargin1_mv = 48.500\n"
    result = run_margin(ok, failed)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "offset_mv failed" in result.stderr


@pytest.mark.parametrize("position", [0, 1, 2])
def test_missing_log_among_several_fails(cases, tmp_path, position):
    paths = [cases / "sense_ok.log", cases / "sense_ok.log"]
    absent = tmp_path / "absent.log"
    paths.insert(position, absent)
    with pytest.raises(LogError, match=re.escape(f"{absent}: cannot read")):
        read_log(*paths)

    result = run_margin(*paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{absent}: cannot read" in result.stderr


def test_split_of_4_4_sigma_fails():
    margin0, margin1 = margins(4.4 * SIGMA, 4.4 * SIGMA, offsets())
    assert sigma_over_mean(margin0) > LIMIT
    assert sigma_over_mean(margin1) > LIMIT


def test_split_of_8_sigma_passes():
    margin0, margin1 = margins(8 * SIGMA, 8 * SIGMA, offsets())
    assert sigma_over_mean(margin0) < LIMIT
    assert sigma_over_mean(margin1) < LIMIT


def test_flipped_offset_sign_changes_the_verdict():
    # an amplifier leaning 30 mV toward a 1 must fail the 0 side at 8 sigma of split
    offset = offsets(mean=30.0)
    margin0, margin1 = margins(8 * SIGMA, 8 * SIGMA, offset)
    flipped0, flipped1 = margins(8 * SIGMA, 8 * SIGMA, -offset)

    assert sigma_over_mean(margin0) > LIMIT
    assert sigma_over_mean(margin1) < LIMIT
    assert sigma_over_mean(flipped0) < LIMIT
    assert sigma_over_mean(flipped1) > LIMIT


def test_folded_offset_hides_a_failure():
    split = 4.4 * SIGMA
    hidden = []
    for seed in range(10):
        offset = np.random.default_rng(seed).normal(0.0, SIGMA, SAMPLES)
        margin0, margin1 = margins(split, split, offset)
        folded = np.minimum(margin0, margin1)
        assert folded == pytest.approx(split - np.abs(offset), abs=1e-12)

        signed = sigma_over_mean(margin0)
        folded = sigma_over_mean(folded)
        if signed > LIMIT and folded <= LIMIT:
            hidden.append(seed)
    assert hidden
