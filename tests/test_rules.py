import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest


ROOT = Path(__file__).resolve().parents[1]
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}


def write_gds(path, boxes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, top_edge) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run_rules(*paths):
    command = [sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# latch-up

def nplus(x, y=0.0, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size))]


def tie(x, y=-5.0, width=2.0, height=11.0):
    """Substrate tie whose left edge is at x. pSD overhangs it on every side."""
    return [(ACTIV, (x, y, x + width, y + height)), (PSD, (x - 0.1, y - 0.1, x + width + 0.1, y + height + 0.1))]


@pytest.mark.parametrize("gap, violations", [(19.0, 0), (21.0, 1)])
def test_tie_reach(tmp_path, gap, violations):
    # the far edge of the N+ square sets the distance
    gds = write_gds(tmp_path / "reach.gds", nplus(0.0) + tie(gap))
    values = figures(run_rules(gds))
    assert values["lu_b_worst_um"] == pytest.approx(gap, abs=0.005)
    assert values["lu_b_violations"] == violations


def test_tie_reach_diagonal(tmp_path):
    # 9 um right and 12 um up from the far corner of the square
    gds = write_gds(tmp_path / "diagonal.gds", nplus(0.0) + tie(9.0, y=12.0, width=1.0, height=1.0))
    values = figures(run_rules(gds))
    assert values["lu_b_worst_um"] == pytest.approx(15.0, abs=0.005)
    assert values["lu_b_violations"] == 0


def test_tie_inside_well_does_not_count(tmp_path):
    boxes = nplus(0.0) + tie(5.0) + [(NWELL, (4.0, -6.0, 8.0, 7.0))] + tie(24.0)
    values = figures(run_rules(write_gds(tmp_path / "well.gds", boxes)))
    assert values["lu_b_worst_um"] == pytest.approx(24.0, abs=0.005)
    assert values["lu_b_violations"] == 1


def test_nplus_inside_well_is_not_measured(tmp_path):
    boxes = nplus(0.0) + [(NWELL, (-1.0, -1.0, 2.0, 2.0))] + tie(40.0)
    values = figures(run_rules(write_gds(tmp_path / "ntap.gds", boxes)))
    assert values["lu_b_worst_um"] == 0.0
    assert values["lu_b_violations"] == 0


@pytest.mark.parametrize("order", [(12.0, 18.0), (18.0, 12.0)])
def test_worst_tie_distance_either_order(tmp_path, order):
    boxes = []
    for row, gap in enumerate(order):
        y = 100.0 * row
        boxes += nplus(0.0, y) + tie(gap, y - 5.0)
    values = figures(run_rules(write_gds(tmp_path / "two.gds", boxes)))
    assert values["lu_b_worst_um"] == pytest.approx(18.0, abs=0.005)
    assert values["lu_b_violations"] == 0


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_worst_over_files_either_order(tmp_path, order):
    gaps = {"near": 12.0, "far": 21.0}
    paths = [write_gds(tmp_path / f"{name}.gds", nplus(0.0) + tie(gaps[name])) for name in order]
    values = figures(run_rules(*paths))
    assert values["lu_b_worst_um"] == pytest.approx(21.0, abs=0.005)
    assert values["lu_b_violations"] == 1


def test_no_tie_prints_no_distance(tmp_path):
    result = run_rules(write_gds(tmp_path / "untied.gds", nplus(0.0) + [(ACTIV, (5.0, 0.0, 6.0, 1.0))]))
    values = figures(result)
    assert "lu_b_worst_um" not in values
    assert values["lu_b_violations"] == 2
    assert "no substrate tie" in result.stderr


# wide-line spacing: (rule, layer, width of the wide line, run, space)
RULES = [
    ("m1_e", "m1", 0.5, 2.0, 0.22),
    ("m1_f", "m1", 10.5, 11.0, 0.60),
    ("m2_e", "m2", 0.5, 2.0, 0.24),
    ("m3_e", "m3", 0.5, 2.0, 0.24),
    ("m4_e", "m4", 0.5, 2.0, 0.24),
    ("m5_e", "m5", 0.5, 2.0, 0.24),
    ("m2_f", "m2", 10.5, 11.0, 0.60),
    ("m5_f", "m5", 10.5, 11.0, 0.60),
    ("tm2_br", "tm2", 6.0, 55.0, 5.0),
]


def pair(layer, width, run, space, y=0.0):
    """A wide line and a narrow neighbour to its right over the run."""
    neighbour = min(width, 2.0)
    return [(layer, (0.0, y, width, y + run)), (layer, (width + space, y, width + space + neighbour, y + run))]


@pytest.mark.parametrize("rule, metal, width, run, space", RULES)
@pytest.mark.parametrize("shift, violations", [(0.0, 0), (-0.01, 1)])
def test_wide_space_at_rule_and_under(tmp_path, rule, metal, width, run, space, shift, violations):
    gds = write_gds(tmp_path / "pair.gds", pair(METALS[metal], width, run, space + shift))
    values = figures(run_rules(gds))
    assert values[f"{rule}_worst_margin_um"] == pytest.approx(shift, abs=0.0005)
    assert values[f"{rule}_violations"] == violations
    assert values["wide_space_violations"] >= violations
    assert values["wide_space_worst_margin_um"] <= shift + 0.0005


def test_narrow_line_has_no_wide_rule(tmp_path):
    # 0.30 um is not wider than 0.30 um, and 0.20 um passes the ordinary Metal1 space
    gds = write_gds(tmp_path / "narrow.gds", pair(METALS["m1"], 0.30, 2.0, 0.20))
    values = figures(run_rules(gds))
    assert values["m1_e_violations"] == 0
    assert values["m1_e_worst_margin_um"] == pytest.approx(0.22, abs=0.0005)


def test_short_run_has_no_wide_rule(tmp_path):
    gds = write_gds(tmp_path / "short.gds", pair(METALS["m2"], 0.5, 1.0, 0.21))
    values = figures(run_rules(gds))
    assert values["m2_e_violations"] == 0


def test_ten_micron_rule_needs_both(tmp_path):
    # wide and long enough for m1_f at 0.30 um, where m1_e passes
    gds = write_gds(tmp_path / "both.gds", pair(METALS["m1"], 10.5, 11.0, 0.30))
    values = figures(run_rules(gds))
    assert values["m1_f_worst_margin_um"] == pytest.approx(-0.30, abs=0.0005)
    assert values["m1_f_violations"] == 1
    assert values["m1_e_violations"] == 0

    gds = write_gds(tmp_path / "run_short.gds", pair(METALS["m1"], 10.5, 9.0, 0.30))
    assert figures(run_rules(gds))["m1_f_violations"] == 0


def stacked_pairs(metal, spaces):
    """One wide pair a space, 10 um apart."""
    boxes = []
    for row, space in enumerate(spaces):
        boxes += pair(METALS[metal], 0.5, 2.0, space, y=10.0 * row)
    return boxes


@pytest.mark.parametrize("order", [(0.25, 0.27), (0.27, 0.25)])
def test_worst_margin_either_order(tmp_path, order):
    values = figures(run_rules(write_gds(tmp_path / "two.gds", stacked_pairs("m3", order))))
    assert values["m3_e_worst_margin_um"] == pytest.approx(0.01, abs=0.0005)
    assert values["m3_e_violations"] == 0


@pytest.mark.parametrize("order", [(0.23, 0.20), (0.20, 0.23)])
def test_violations_counted_either_order(tmp_path, order):
    values = figures(run_rules(write_gds(tmp_path / "two.gds", stacked_pairs("m4", order))))
    assert values["m4_e_worst_margin_um"] == pytest.approx(-0.04, abs=0.0005)
    assert values["m4_e_violations"] == 2


# inputs that must fail

def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rules.py:" in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(run_rules(tmp_path / "absent.gds"))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run_rules(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no layout\n" * 20)
    assert_fails(run_rules(path))


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", nplus(0.0) + tie(5.0))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert_fails(run_rules(path))


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "no_cell.gds"
    layout.write(str(path))
    assert_fails(run_rules(path))


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert_fails(run_rules(path))


def test_one_bad_file_among_good_prints_nothing(tmp_path):
    good = write_gds(tmp_path / "good.gds", nplus(0.0) + tie(5.0))
    assert_fails(run_rules(good, tmp_path / "absent.gds"))


def test_no_arguments_fails():
    result = run_rules()
    assert result.returncode != 0
    assert result.stdout == ""


# --check, which stands in for the rows signoff cannot run on a geometry script

@pytest.mark.parametrize("gap, code", [(19.0, 0), (21.0, 1)])
def test_check_tie_reach(tmp_path, gap, code):
    gds = write_gds(tmp_path / "reach.gds", nplus(0.0) + tie(gap))
    result = run_rules("--check", gds)
    assert result.returncode == code, result.stderr


@pytest.mark.parametrize("shift, code", [(0.0, 0), (-0.01, 1)])
def test_check_wide_space(tmp_path, shift, code):
    boxes = pair(METALS["m2"], 0.5, 2.0, 0.24 + shift) + nplus(30.0) + tie(40.0)
    result = run_rules("--check", write_gds(tmp_path / "pair.gds", boxes))
    assert result.returncode == code, result.stderr


def test_check_without_tie_fails(tmp_path):
    result = run_rules("--check", write_gds(tmp_path / "lone.gds", nplus(0.0)))
    assert result.returncode == 1
    assert "no substrate tie" in result.stderr
