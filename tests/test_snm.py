import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.snm import ButterflyError, largest_square

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def step_vtc(threshold, low, points=121):
    # a 1 nV wide edge keeps the forced sweep strictly increasing
    edge = threshold + 1e-9
    forced = np.union1d(np.linspace(0, VDD, points), [threshold, edge])
    return forced, np.interp(forced, [0, threshold, edge, VDD], [VDD, VDD, low, low])


def tanh_vtc(forced, threshold, gain, low):
    return low + (VDD - low) * 0.5 * (1 - np.tanh(gain * (forced - threshold)))


def step_cell(threshold_q, low_qb, threshold_qb, low_q):
    q_forced, qb_read = step_vtc(threshold_q, low_qb)
    qb_forced, q_read = step_vtc(threshold_qb, low_q)
    return q_forced, qb_read, qb_forced, q_read


def mirrored(cell):
    q_forced, qb_read, qb_forced, q_read = cell
    return qb_forced, q_read, q_forced, qb_read


def write_cell(write_raw, cell, binary=False):
    q_forced, qb_read, qb_forced, q_read = cell
    forced_q = write_raw("forced_q.raw", {"v(v-sweep)": q_forced, "v(q)": q_forced, "v(qb)": qb_read}, binary)
    forced_qb = write_raw("forced_qb.raw", {"v(v-sweep)": qb_forced, "v(q)": q_read, "v(qb)": qb_forced}, binary)
    return forced_q, forced_qb


def run_snm(*paths):
    command = [sys.executable, str(ROOT / "model" / "snm.py"), *map(str, paths)]
    return subprocess.run(command, capture_output=True, text=True)


def expect_failure(*paths, message):
    result = run_snm(*paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# the Q = 0 eye spans 0.10 to 0.65 V in Q and 0.55 to 1.2 V in QB, and the Q = 1 eye
# spans 0.65 to 1.2 V in Q and 0.15 to 0.55 V in QB
STEP_CELL = (0.65, 0.15, 0.55, 0.10)


def test_step_cell_known_squares():
    q0_lobe, q1_lobe = largest_square(*step_cell(*STEP_CELL))
    assert q0_lobe == pytest.approx(0.55, abs=1e-6)
    assert q1_lobe == pytest.approx(0.40, abs=1e-6)


def test_step_cell_other_side_binds():
    # the Q = 0 eye is 0.40 V wide and 0.50 V high, the Q = 1 eye 0.75 V wide and 0.50 V high
    q0_lobe, q1_lobe = largest_square(*step_cell(0.45, 0.20, 0.70, 0.05))
    assert q0_lobe == pytest.approx(0.40, abs=1e-6)
    assert q1_lobe == pytest.approx(0.50, abs=1e-6)


def test_mirrored_cell_swaps_lobes():
    cell = step_cell(*STEP_CELL)
    assert largest_square(*mirrored(cell)) == pytest.approx(largest_square(*cell)[::-1], abs=1e-12)
    assert largest_square(*mirrored(cell)) == pytest.approx((0.40, 0.55), abs=1e-6)


@pytest.mark.parametrize("binary", [False, True])
def test_command_line(write_raw, binary):
    result = run_snm(*write_cell(write_raw, step_cell(*STEP_CELL), binary))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_q0_mv = 550.000\nsnm_q1_mv = 400.000\nread_snm_mv = 400.000\n"


def test_command_line_mirrored(write_raw):
    result = run_snm(*write_cell(write_raw, mirrored(step_cell(*STEP_CELL))))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_q0_mv = 400.000\nsnm_q1_mv = 550.000\nread_snm_mv = 400.000\n"


def closed_cell():
    # only Q = 1 holds, because Q reads 0.70 V against a 0.65 V threshold. the 1.18 V
    # high level of Q leaves a 20 mV sliver beyond the Q = 1 point, which must not count.
    q_forced, qb_read = step_vtc(0.65, 0.15)
    qb_forced, q_read = step_vtc(0.55, 0.70)
    return q_forced, qb_read, qb_forced, np.minimum(q_read, VDD - 0.02)


def test_closed_lobe_reads_zero():
    q0_lobe, q1_lobe = largest_square(*closed_cell())
    assert q0_lobe == 0.0
    assert q1_lobe == pytest.approx(0.40, abs=1e-6)

    q0_lobe, q1_lobe = largest_square(*mirrored(closed_cell()))
    assert q1_lobe == 0.0
    assert q0_lobe == pytest.approx(0.40, abs=1e-6)


def test_closed_lobe_command_line(write_raw):
    result = run_snm(*write_cell(write_raw, closed_cell()))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_q0_mv = 0.000\nsnm_q1_mv = 400.000\nread_snm_mv = 0.000\n"


def brute_force_q0(qb_of_q, q_of_qb):
    # bottom-left corner on the curve of Q read, top-right corner under the curve of QB read
    qb_corner = np.linspace(0, VDD, 20001)
    q_corner = q_of_qb(qb_corner)
    low = np.zeros_like(qb_corner)
    high = VDD - q_corner
    for _ in range(60):
        side = 0.5 * (low + high)
        fits = qb_of_q(q_corner + side) >= qb_corner + side
        low = np.where(fits, side, low)
        high = np.where(fits, high, side)
    fits_at_all = qb_of_q(q_corner) >= qb_corner
    return np.max(np.where(fits_at_all, low, 0.0))


def test_smooth_cell_matches_brute_force():
    sweep = np.linspace(0, VDD, 601)

    def qb_of_q(q):
        return tanh_vtc(q, 0.60, 12, 0.12)

    def q_of_qb(qb):
        return tanh_vtc(qb, 0.55, 10, 0.08)

    q0_lobe, q1_lobe = largest_square(sweep, qb_of_q(sweep), sweep, q_of_qb(sweep))
    assert q0_lobe == pytest.approx(brute_force_q0(qb_of_q, q_of_qb), abs=1e-4)
    assert q1_lobe == pytest.approx(brute_force_q0(q_of_qb, qb_of_q), abs=1e-4)
    assert q0_lobe - q1_lobe > 0.05


def test_missing_file(write_raw, tmp_path):
    forced_q, _ = write_cell(write_raw, step_cell(*STEP_CELL))
    expect_failure(forced_q, tmp_path / "absent.raw", message="cannot read")
    expect_failure(forced_q, message="usage")


def test_truncated_file(write_raw, cases):
    forced_q, forced_qb = write_cell(write_raw, step_cell(*STEP_CELL), binary=True)
    forced_qb.write_bytes(forced_qb.read_bytes()[:-100])
    expect_failure(forced_q, forced_qb, message="truncated")
    expect_failure(forced_q, cases / "truncated_ascii.raw", message="truncated")


def test_garbled_number(write_raw):
    forced_q, forced_qb = write_cell(write_raw, step_cell(*STEP_CELL))
    text = forced_q.read_text()
    forced_q.write_text(text.replace("\t5.500000000000000e-01", "\t5.5000000O0000000e-01", 1))
    expect_failure(forced_q, forced_qb, message="bad number")


def test_garbled_header(write_raw):
    forced_q, forced_qb = write_cell(write_raw, step_cell(*STEP_CELL))
    forced_qb.write_text(forced_qb.read_text().replace("Flags: real\n", ""))
    expect_failure(forced_q, forced_qb, message="lacks Flags:")


def test_nan_in_curve(write_raw):
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    qb_read = qb_read.copy()
    qb_read[40] = np.nan
    expect_failure(*write_cell(write_raw, (q_forced, qb_read, qb_forced, q_read)), message="is nan")


def test_missing_vector(cases):
    expect_failure(cases / "divider_ascii.raw", cases / "divider_binary.raw", message="no vector v(q), v(qb)")


def test_non_monotonic_sweep(write_raw):
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    q_forced = q_forced.copy()
    q_forced[[30, 31]] = q_forced[[31, 30]]
    cell = (q_forced, qb_read, qb_forced, q_read)
    with pytest.raises(ButterflyError, match="not a monotonic sweep"):
        largest_square(*cell)
    expect_failure(*write_cell(write_raw, cell), message="not a monotonic sweep")


def test_too_few_points(write_raw):
    q_forced, qb_read = step_vtc(0.65, 0.15, points=40)
    qb_forced, q_read = step_vtc(0.55, 0.10, points=40)
    cell = (q_forced, qb_read, qb_forced, q_read)
    with pytest.raises(ButterflyError, match="at least 50 needed"):
        largest_square(*cell)
    expect_failure(*write_cell(write_raw, cell), message="at least 50 needed")


def test_sweep_not_from_zero(write_raw):
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    keep = q_forced >= 0.1
    cell = (q_forced[keep], qb_read[keep], qb_forced, q_read)
    with pytest.raises(ButterflyError, match="not 0 to VDD"):
        largest_square(*cell)
    expect_failure(*write_cell(write_raw, cell), message="not 0 to VDD")


def test_read_curve_outside_supply():
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    with pytest.raises(ButterflyError, match="leaves the supply range"):
        largest_square(q_forced, qb_read + 0.1, qb_forced, q_read)


def test_sweeps_to_different_supplies():
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    keep = qb_forced <= 1.1
    with pytest.raises(ButterflyError, match="different supplies"):
        largest_square(q_forced, qb_read, qb_forced[keep], q_read[keep])


def test_swapped_files_fail(write_raw):
    forced_q, forced_qb = write_cell(write_raw, step_cell(*STEP_CELL))
    expect_failure(forced_qb, forced_q, message="forced v(q)")


def test_descending_sweep_is_accepted():
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    flipped = largest_square(q_forced[::-1], qb_read[::-1], qb_forced, q_read)
    assert flipped == pytest.approx((0.55, 0.40), abs=1e-6)


def test_folding_curve_fails():
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    qb_read = np.where((q_forced > 0.8) & (q_forced < 0.9), qb_read + 2 * (q_forced - 0.8), qb_read)
    with pytest.raises(ButterflyError, match="folds in the rotated frame"):
        largest_square(q_forced, qb_read, qb_forced, q_read)


def test_nan_in_arrays_fails():
    q_forced, qb_read, qb_forced, q_read = step_cell(*STEP_CELL)
    with pytest.raises(ButterflyError, match="NaN"):
        largest_square(q_forced, qb_read, qb_forced, np.where(q_read > 1, np.nan, q_read))
