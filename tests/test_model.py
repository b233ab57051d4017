import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import cell, cell_deck
from model.budget import p_fail, z_for_bits, z_of
from model.devices import cell_roles
from model.raw import RawFileError

ROOT = Path(__file__).resolve().parents[1]
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
Z = 5.61
HEADER = """* tt vdd=1.08
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.temp 27
"""


def test_two_points_give_alpha_and_beta():
    assert cell.fit_line([0.9, 1.32], [0.200, 0.284]) == pytest.approx((0.2, 0.02), abs=1e-12)
    assert cell.fit_line([1.32, 0.9], [0.284, 0.200]) == pytest.approx((0.2, 0.02), abs=1e-12)
    assert cell.fit_line([0.9, 1.32], [0.284, 0.200]) == pytest.approx((-0.2, 0.464), abs=1e-12)


def test_fit_needs_two_supplies():
    with pytest.raises(cell.ModelError, match="two different supplies"):
        cell.fit_line([1.08, 1.08], [0.2, 0.21])
    with pytest.raises(cell.ModelError, match="not finite"):
        cell.fit_line([0.9, 1.32], [0.2, np.nan])


def test_vmin_known_answer():
    # 0.25 V + (-0.05) = 5.61 x 0.02 at 0.6488 V
    assert cell.vmin(0.25, -0.05, 0.0, 0.02, Z) == pytest.approx(0.6488, abs=1e-9)
    # sigma 0.03 - 0.01 V: (5.61 x 0.03 + 0.05) / (0.25 + 5.61 x 0.01)
    assert cell.vmin(0.25, -0.05, -0.01, 0.03, Z) == pytest.approx(0.2183 / 0.3061, abs=1e-9)


def test_vmin_moves_with_sigma_and_sign():
    base = cell.vmin(0.25, -0.05, 0.0, 0.02, Z)
    assert cell.vmin(0.25, -0.05, 0.0, 0.04, Z) == pytest.approx(1.0976, abs=1e-9)
    assert cell.vmin(0.25, -0.05, 0.0, 0.01, Z) == pytest.approx(0.4244, abs=1e-9)
    assert cell.vmin(0.25, 0.05, 0.0, 0.02, Z) == pytest.approx(0.2488, abs=1e-9)
    assert base != cell.vmin(0.25, -0.05, 0.0, 0.02, 5.9)


def test_vmin_takes_the_worse_lobe_in_both_orders():
    strong = (0.30, -0.05, 0.0, 0.015)
    weak = (0.20, -0.02, 0.0, 0.020)
    assert cell.vmin(*strong, Z) == pytest.approx(0.13415 / 0.30, abs=1e-9)
    assert cell.vmin(*weak, Z) == pytest.approx(0.661, abs=1e-9)
    assert cell.cell_vmin([strong, weak], Z) == pytest.approx(0.661, abs=1e-9)
    assert cell.cell_vmin([weak, strong], Z) == pytest.approx(0.661, abs=1e-9)

    # each lobe with the other's sigma
    swapped = [(0.30, -0.05, 0.0, 0.020), (0.20, -0.02, 0.0, 0.015)]
    assert cell.cell_vmin(swapped, Z) == pytest.approx(0.1622 / 0.30, abs=1e-9)


def test_vmin_without_a_crossing_fails():
    with pytest.raises(cell.ModelError, match="never crosses"):
        cell.vmin(0.05, -0.05, 0.01, 0.02, Z)
    with pytest.raises(cell.ModelError, match="finite"):
        cell.vmin(np.nan, -0.05, 0.0, 0.02, Z)
    with pytest.raises(cell.ModelError, match="VMIN at -0.351 V"):
        cell.vmin(0.25, 0.2, 0.0, 0.02, Z)


def test_anti_correlated_lobes_fail_twice():
    draw = np.random.default_rng(7).standard_normal(400_000)
    sigma = 0.010
    q0 = 4.35 * sigma + sigma * draw
    q1 = 4.35 * sigma - sigma * draw
    z_q0 = z_of(q0.mean(), q0.std())
    z_q1 = z_of(q1.mean(), q1.std())
    assert z_q0 == pytest.approx(4.35, abs=0.02)
    assert z_q1 == pytest.approx(4.35, abs=0.02)
    assert np.corrcoef(q0, q1)[0, 1] == pytest.approx(-1.0, abs=1e-9)

    assert cell.tails([4.35, 4.35]) == pytest.approx(1.3e-5, rel=0.05)
    assert cell.tails([z_q0, z_q1]) == pytest.approx(1.3e-5, rel=0.15)

    # the smaller lobe folds both tails into one and reads about 5.9
    smaller = np.minimum(q0, q1)
    assert z_of(smaller.mean(), smaller.std()) == pytest.approx(5.89, abs=0.03)
    assert cell.tails([4.35, 4.35]) / p_fail(4.35) == pytest.approx(2.0, rel=1e-12)


def test_bit_fail_adds_sensing_tails():
    expected = 2 * p_fail(4.35) + p_fail(5.0) + p_fail(6.0)
    assert cell.bit_fail([4.35, 4.35], [5.0, 6.0]) == pytest.approx(expected, rel=1e-12)
    assert cell.bit_fail([4.35, 4.35], [6.0, 5.0]) == pytest.approx(expected, rel=1e-12)
    # a sensing sigma twice as large halves its Z
    assert cell.bit_fail([6.0, 6.0], [2.5, 3.0]) > 100 * cell.bit_fail([6.0, 6.0], [5.0, 6.0])


def test_bit_fail_inputs():
    with pytest.raises(cell.ModelError, match="no sensing Z"):
        cell.bit_fail([6.0, 6.0], [])
    with pytest.raises(cell.ModelError, match="two lobes"):
        cell.bit_fail([6.0], [6.0, 6.0])
    with pytest.raises(cell.ModelError, match="not finite"):
        cell.bit_fail([6.0, np.nan], [6.0, 6.0])


def test_z_target():
    assert float(z_for_bits(1e8)) == pytest.approx(Z, abs=0.005)


def test_kit_coefficients():
    if not (KIT_MODELS / cell.KIT_FILE).is_file():
        pytest.fail(f"no kit mismatch file under {KIT_MODELS}", pytrace=False)
    kit = cell.kit_mismatch(KIT_MODELS)
    assert kit["nmos"] == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert kit["pmos"] == {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}


def test_one_sigma_steps():
    kit = {"nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
           "pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}}
    roles = cell_roles((ROOT / "spice" / "alpzet_bitcell.sp").read_text())
    pull_down = cell.one_sigma(roles["pd_q"], kit)
    assert pull_down["delvto"] == pytest.approx((0.0, 0.0039 / np.sqrt(0.50 * 0.13)), abs=1e-12)
    assert pull_down["delvto"][1] == pytest.approx(0.015297, abs=1e-6)
    assert pull_down["factuo"] == pytest.approx((1.0, 1.0196116), abs=1e-7)
    assert pull_down["w"] == pytest.approx((0.50e-6, 0.504e-6), abs=1e-15)
    assert pull_down["l"] == pytest.approx((0.13e-6, 0.132e-6), abs=1e-15)
    pull_up = cell.one_sigma(roles["pu_q"], kit)
    assert pull_up["delvto"][1] == pytest.approx(0.0022 / np.sqrt(0.15 * 0.20), abs=1e-12)
    assert cell.sigma_vt(roles["pg_q"], kit) == pytest.approx(0.026, abs=1e-12)


def test_garbled_kit_file_fails(tmp_path):
    with pytest.raises(cell.ModelError, match="cannot read"):
        cell.kit_mismatch(tmp_path)
    (tmp_path / cell.KIT_FILE).write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(cell.ModelError, match="no nmos mismatch coefficient for factuo, dw, dl"):
        cell.kit_mismatch(tmp_path)
    lines = [f".param sg13g2_lv_{kind}_{term}_mm = 1e-3" for kind in ("nmos", "pmos")
             for term in ("delvto", "factuo", "dw", "dl")]
    (tmp_path / cell.KIT_FILE).write_text("\n".join(lines).replace("1e-3", "1e-3x", 1))
    with pytest.raises(cell.ModelError, match="not a number"):
        cell.kit_mismatch(tmp_path)


def test_header_gives_the_kit_folder():
    assert cell_deck.kit_models(HEADER) == Path("/kit/models")
    with pytest.raises(cell.ModelError, match="steps nominal devices"):
        cell_deck.kit_models(HEADER.replace("mos_tt\n", "mos_tt_mismatch\n", 1))
    with pytest.raises(cell.ModelError, match="no cornerMOSlv.lib"):
        cell_deck.kit_models(HEADER.replace("cornerMOSlv", "cornerRES"))


def test_log_with_an_error_fails(tmp_path):
    cell_deck.check_log("No. of Data Rows : 541\nbinary raw file \"a.raw\"\n", "run.log")
    text = "Error: no such device or model name n.xforced_q.x9.nsg13_lv_nmos\nNo. of Data Rows : 541\n"
    with pytest.raises(cell_deck.SimulationError, match="run.log: Error: no such device"):
        cell_deck.check_log(text, "run.log")
    with pytest.raises(cell_deck.SimulationError, match="no writable vector found"):
        cell_deck.check_log("Error during 'write': no writable vector found.\n", "run.log")


def test_missing_or_garbled_raw_fails(tmp_path, write_raw, cases):
    with pytest.raises(RawFileError, match="cannot read"):
        cell_deck.lobes(tmp_path, "s1v08")
    shutil.copy(cases / "truncated_binary.raw", tmp_path / "s1v08.raw")
    with pytest.raises(RawFileError, match="truncated"):
        cell_deck.lobes(tmp_path, "s1v08")
    sweep = np.linspace(0, 1.08, 60)
    path = write_raw("s0v90.raw", {"v(force)": sweep, "v(qb_read)": 1.08 - sweep})
    with pytest.raises(RawFileError, match=r"no vector v\(q_read\)"):
        cell_deck.lobes(path.parent, "s0v90")


def test_deck_alters_every_term_and_restores_it():
    roles = cell_roles((ROOT / "tests" / "cases" / "bitcell_renumbered.spice").read_text())
    kit = {"nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
           "pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}}
    steps = {role: cell.one_sigma(device, kit) for role, device in roles.items()}
    text = cell_deck.deck("header.spice", "cells.spice", roles, steps)
    lines = text.splitlines()
    assert lines.count("set num_threads=1") == 1
    assert sum(line.startswith("dc vforce") for line in lines) == 3 * (1 + 6 * 4)
    assert "alter @n.xforced_qb.x4.nsg13_lv_nmos[w]=5.24e-07" in lines
    assert "alter @n.xforced_qb.x4.nsg13_lv_nmos[w]=5.2e-07" in lines
    assert "alter @n.xforced_q.x3.nsg13_lv_pmos[delvto]=0.0127017059" in lines
    stepped = lines.index("alter @n.xforced_q.x3.nsg13_lv_pmos[delvto]=0.0127017059")
    assert lines[stepped + 3].startswith("dc vforce 0 0.9 ")
    assert lines[stepped + 4] == "write s0v90_pu_q_delvto.raw v(force) v(qb_read) v(q_read)"
    assert lines[stepped + 5] == "alter @n.xforced_q.x3.nsg13_lv_pmos[delvto]=0"


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_without_sensing_fails(tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model", ignore=shutil.ignore_patterns("sensing.py", "__pycache__"))
    result = subprocess.run([sys.executable, str(tmp_path / "model" / "bench.py")], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "No module named 'model.sensing'" in result.stderr


def bent(bend):
    """SNM of 0.2 V/V + 20 mV above 0.6 V, bending by bend (V/V2) below it."""
    return lambda supply: 0.2 * supply + 0.02 - bend * max(0.0, 0.6 - supply) ** 2


def lobes_of(*curves, sigma=0.015):
    return lambda supply: ([curve(supply) for curve in curves], [sigma] * len(curves))


def anchor_of(measure):
    snm, sigma = measure(0.9)
    return (0.9, snm, sigma)


def test_refinement_of_a_straight_line_stays_on_it():
    straight = lobes_of(lambda supply: 0.25 * supply - 0.05, sigma=0.02)
    vmin, steps = cell.refine_vmin(0.5, anchor_of(straight), straight, Z)
    assert vmin == pytest.approx(0.6488, abs=1e-9)
    assert [step[0] for step in steps] == pytest.approx([0.5, 0.6488], abs=1e-9)

    # twice the sigma
    doubled = lobes_of(lambda supply: 0.25 * supply - 0.05, sigma=0.04)
    assert cell.refine_vmin(0.5, anchor_of(doubled), doubled, Z)[0] == pytest.approx(1.0976, abs=1e-9)


def test_refinement_raises_vmin_where_snm_bends_down():
    # the line through 0.9 and 1.32 V crosses 5.61 x 15 mV at 0.32075 V, the curve at 0.3725 V
    measure = lobes_of(bent(0.2))
    line = cell.vmin(0.2, 0.02, 0.0, 0.015, Z)
    assert line == pytest.approx(0.32075, abs=1e-9)
    vmin, steps = cell.refine_vmin(line, anchor_of(measure), measure, Z)
    assert vmin == pytest.approx(0.3725, abs=0.003)
    assert len(steps) == 3

    # bent up instead, the curve crosses at 0.2979 V, under the line
    measure = lobes_of(bent(-0.05))
    vmin, _ = cell.refine_vmin(line, anchor_of(measure), measure, Z)
    assert vmin == pytest.approx(0.2979, abs=0.003)


def test_refinement_takes_the_worse_lobe_in_both_orders():
    straight, curved = (lambda supply: 0.2 * supply + 0.02), bent(0.2)
    for measure in (lobes_of(straight, curved), lobes_of(curved, straight)):
        vmin, _ = cell.refine_vmin(0.32075, anchor_of(measure), measure, Z)
        assert vmin == pytest.approx(0.3725, abs=0.003)


def test_refinement_through_a_sharp_bend_settles():
    # the anchor's line alone swings about 0.41 V (0.3207, 0.4666, 0.3747, 0.4335, ...), the last two steps' does not
    measure = lobes_of(bent(0.5))
    vmin, steps = cell.refine_vmin(0.32075, anchor_of(measure), measure, Z)
    assert vmin == pytest.approx(0.4105, abs=0.003)
    assert [step[0] for step in steps] == pytest.approx([0.32075, 0.4666, 0.4167, 0.4100], abs=5e-4)


def test_refinement_that_never_settles_fails():
    # a lobe that loses 30 mV below 0.35 V has no supply where Z equals 5.61
    measure = lobes_of(lambda supply: 0.2 * supply + 0.02 - (0.03 if supply < 0.35 else 0.0))
    with pytest.raises(cell.ModelError, match=r"did not settle to 10 mV in 6 steps \(0.3207, 0.4399"):
        cell.refine_vmin(0.32075, anchor_of(measure), measure, Z)


def test_refinement_with_a_missing_or_garbled_step_fails():
    measure = lobes_of(bent(0.2), bent(0.2))
    with pytest.raises(cell.ModelError, match="not finite"):
        cell.refine_vmin(0.32075, anchor_of(measure), lambda supply: ([np.nan, 0.1], [0.015, 0.015]), Z)
    with pytest.raises(cell.ModelError, match="gave 1 SNM and 1 sigma values, the anchor has 2"):
        cell.refine_vmin(0.32075, anchor_of(measure), lambda supply: ([0.1], [0.015]), Z)
    with pytest.raises(cell.ModelError, match="reached a supply of -0.1 V"):
        cell.refine_vmin(-0.1, anchor_of(measure), measure, Z)


def test_sampled_sigma_with_its_prediction_as_control_variate():
    draws = np.random.default_rng(3).standard_normal((20_000, 2))
    linear = 0.08 + 0.010 * draws
    # samples on their prediction give the first-order sigma whatever the draws
    assert cell.sampled_sigma(linear[:32], linear[:32], [0.010, 0.010]) == pytest.approx([0.010, 0.010], abs=1e-15)
    # samples that swing twice as far as predicted give twice the sigma
    doubled = 0.08 + 0.020 * draws
    assert cell.sampled_sigma(doubled, linear, [0.010, 0.010]) == pytest.approx([0.020, 0.020], rel=0.02)
    # a lobe that bends away from its prediction adds its own variance
    curved = linear - 0.004 * draws ** 2
    expected = np.sqrt(0.010 ** 2 + 2 * 0.004 ** 2)
    assert cell.sampled_sigma(curved, linear, [0.010, 0.010]) == pytest.approx([expected, expected], rel=0.02)


def test_sampled_sigma_with_garbled_samples_fails():
    with pytest.raises(cell.ModelError, match="do not match"):
        cell.sampled_sigma(np.zeros((4, 2)), np.zeros((4, 1)), [0.01, 0.01])
    with pytest.raises(cell.ModelError, match="two samples at least"):
        cell.sampled_sigma(np.zeros((1, 2)), np.zeros((1, 2)), [0.01, 0.01])
    with pytest.raises(cell.ModelError, match="not finite"):
        cell.sampled_sigma([[0.1, np.nan], [0.1, 0.1]], [[0.1, 0.1], [0.1, 0.1]], [0.01, 0.01])
    # samples far tighter than their prediction leave no variance
    with pytest.raises(cell.ModelError, match="not positive"):
        cell.sampled_sigma([[0.1, 0.1], [0.1, 0.1]], [[0.0, 0.0], [1.0, 1.0]], [0.01, 0.01])


def test_deck_with_draws_sets_every_term_a_sample():
    roles = cell_roles((ROOT / "tests" / "cases" / "bitcell_renumbered.spice").read_text())
    kit = {"nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
           "pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}}
    steps = {role: cell.one_sigma(device, kit) for role, device in roles.items()}
    draws = np.zeros((3, 6, 4))
    draws[1, 2, 0] = -2.0
    text = cell_deck.deck("header.spice", "cells.spice", roles, steps, (0.41,), "step1_", draws)
    lines = text.splitlines()
    assert sum(line.startswith("dc vforce 0 0.41 ") for line in lines) == 1 + 6 * 4 + 3
    assert "write step1_s0v41_sample002.raw v(force) v(qb_read) v(q_read)" in lines
    assert sum(line.startswith("alter @n.xforced_q.") for line in lines) == 2 * 6 * 4 + 3 * 6 * 4 + 6 * 4

    # the third role (pu_q) at minus two sigma of threshold in the second sample, then restored
    delvto = f"alter @n.xforced_q.{roles['pu_q'].name}.nsg13_lv_pmos[delvto]="
    values = [line[len(delvto):] for line in lines if line.startswith(delvto)]
    assert values[2:] == ["0", "-0.0254034118", "0", "0"]

    with pytest.raises(cell.ModelError, match=r"samples x 6 devices x 4 terms, got \(3, 6, 3\)"):
        cell_deck.deck("header.spice", "cells.spice", roles, steps, (0.41,), "step1_", draws[:, :, :3])
    with pytest.raises(cell.ModelError, match="not finite"):
        cell_deck.deck("header.spice", "cells.spice", roles, steps, (0.41,), "step1_", draws * np.nan)
