import math
import re
from pathlib import Path

import pytest

from model.budget import p_fail
from model.devices import Device
from model.sensing import (
    SensingError, amplifier_groups, column_deck, column_terms, kit_coefficients, noise_deck, noise_terms, offset_deck,
    offset_terms, one_sigma, quadrature, sensing_terms, sensing_z, simulate,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_HEADER = f".lib {CASES / 'sensing_kit' / 'cornerMOSlv.lib'} mos_sf\n.param vdd=1.08\n"
PROBES = {(data, pair): {"name": f"probe{data}_{pair}"} for data in "01" for pair in ("access", "pull_down", "mux")}


def case_text(name):
    return (CASES / name).read_text()


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(KIT_HEADER)
    return path


def cells(*names):
    return "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names)


# quadrature and Z

def test_quadrature_and_z_known_answer():
    assert quadrature([12, 9, 0]) == pytest.approx(15.0)
    assert sensing_z(200, 12, 9, 0) == pytest.approx(200 / 15)
    assert sensing_z(200, 12, 9, 20) == pytest.approx(8.0)


def test_offset_sign_lowers_a_zero_and_raises_a_one():
    assert sensing_z(200, 12, 9, 0, offset_mv=10, data="0") == pytest.approx(190 / 15)
    assert sensing_z(200, 12, 9, 0, offset_mv=10, data="1") == pytest.approx(210 / 15)


def test_doubled_split_sigma_moves_p_fail():
    before = sensing_z(100, 10, 10, 0)
    after = sensing_z(100, 20, 10, 0)
    assert before == pytest.approx(7.0711, abs=1e-4)
    assert after == pytest.approx(4.4721, abs=1e-4)
    assert float(p_fail(before)) == pytest.approx(7.687e-13, rel=1e-3)
    assert float(p_fail(after)) == pytest.approx(3.872e-6, rel=1e-3)


@pytest.mark.parametrize("split", [-200.0, 0.0, math.nan])
def test_split_the_wrong_way_fails(split):
    with pytest.raises(SensingError, match="wrong way"):
        sensing_z(split, 12, 9, 0)


def test_missing_sigma_fails():
    with pytest.raises(SensingError, match="finite"):
        sensing_z(200, math.nan, 9, 0)


# column log

def test_column_terms_known_answer():
    terms = column_terms(case_text("sensing_column_log.txt"), PROBES)
    assert terms["split0_mv"] == 200
    assert terms["split1_mv"] == 190
    assert terms["split_sigma0_mv"] == pytest.approx(math.sqrt(100 + 4 + 9))
    assert terms["split_sigma1_mv"] == pytest.approx(math.sqrt(81 + 4 + 0.25))
    assert terms["split_sigma0_access_mv"] == pytest.approx(10)
    assert terms["access1_step_mv"] == pytest.approx(27.6)


def test_truncated_column_log_fails():
    with pytest.raises(SensingError, match="mux"):
        column_terms(case_text("sensing_column_truncated_log.txt"), PROBES)


def test_garbled_column_figure_fails():
    text = case_text("sensing_column_log.txt").replace("split1_mv = 188", "split1_mv = 18#8")
    with pytest.raises(SensingError, match="pull_down.*split1_mv"):
        column_terms(text, PROBES)


def test_column_log_without_cases_fails():
    with pytest.raises(SensingError, match="no case"):
        column_terms("split0_mv = 200\nsplit1_mv = 190\n", PROBES)


# offset log

def test_offset_terms_known_answer():
    terms, shares, point = offset_terms(case_text("sensing_offset_log.txt"))
    # gain 21.6 mV/mV; the pair's equivalent input is 0.1 + 4.0 mV, over root 2 for its two halves
    assert terms["latch_gain"] == pytest.approx(21.6)
    assert shares["pair:xin1:xin2:delvto"] == pytest.approx(-4.1 / math.sqrt(2))
    assert shares["single:xtail:l"] == pytest.approx(1.0)
    assert terms["offset_sigma_mv"] == pytest.approx(math.sqrt(4.1 ** 2 / 2 + 1))
    assert terms["offset_sigma_delvto_mv"] == pytest.approx(4.1 / math.sqrt(2))
    assert terms["offset_sigma_l_mv"] == pytest.approx(1.0)
    assert terms["offset_sigma_factuo_mv"] == 0
    assert terms["offset_mv"] == 0
    assert point["middle_sa_v"] == pytest.approx(0.41)


def test_swapped_latch_fails():
    with pytest.raises(SensingError, match="swapped"):
        offset_terms(case_text("sensing_offset_swapped_log.txt"))


def test_garbled_offset_figure_fails():
    with pytest.raises(SensingError, match="pair:xin1:xin2:delvto.*y_mv"):
        offset_terms(case_text("sensing_offset_garbled_log.txt"))


def test_step_beyond_the_linear_range_fails():
    with pytest.raises(SensingError, match="linear range"):
        offset_terms(case_text("sensing_offset_saturated_log.txt"))


def test_offset_log_without_operating_point_fails():
    text = re.sub(r"(?m)^window_ns = .*\n", "", case_text("sensing_offset_log.txt"))
    with pytest.raises(SensingError, match="window_ns"):
        offset_terms(text)


# noise log

def test_noise_figure():
    assert noise_terms("noise_estimate_mv = 0.27\n") == pytest.approx(0.27)


@pytest.mark.parametrize("text", ["", "noise_estimate_mv = nan\n", "noise_estimate_mv = 0\n", "noise_estimate_mv = x\n"])
def test_missing_or_garbled_noise_fails(text):
    with pytest.raises(SensingError):
        noise_terms(text)


# kit coefficients

def test_kit_sigma_known_answer():
    kit = kit_coefficients(KIT_HEADER)
    access = Device("x3", "sg13_lv_nmos", "bl", "wl", "q", "vss", 0.15, 0.15, 1)
    mux = Device("xr0", "sg13_lv_pmos", "bl0", "rsel0_b", "sa", "vdd", 0.6, 0.13, 1)
    assert one_sigma(access, kit)["delvto"][1] == pytest.approx(0.026)
    assert one_sigma(access, kit)["factuo"][1] == pytest.approx(1 + 0.005 / 0.15)
    assert one_sigma(access, kit)["l"] == pytest.approx((0.15e-6, 0.152e-6))
    assert one_sigma(mux, kit)["delvto"][1] == pytest.approx(0.0022 / math.sqrt(0.078))


def test_mismatch_header_fails():
    with pytest.raises(SensingError, match="nominal devices"):
        kit_coefficients(KIT_HEADER.replace("mos_sf", "mos_sf_mismatch"))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(SensingError, match="cannot read"):
        kit_coefficients(f".lib {tmp_path / 'cornerMOSlv.lib'} mos_tt\n")


def test_header_without_corner_fails():
    with pytest.raises(SensingError, match="no cornerMOSlv.lib"):
        kit_coefficients(".param vdd=1.2\n")


# circuits picked by nets

def test_amplifier_pairs_in_either_order():
    text = cells("alpzet_sense")
    lines = text.splitlines()
    body = [line for line in lines[1:-1] if line.startswith("x")]
    reordered = "\n".join([lines[0], *reversed(body), lines[-1]])
    expected = {("xin1", "xin2"), ("xn1", "xn2"), ("xp1", "xp2"), ("xr1", "xr2"), ("xr3", "xr4"), ("xb1", "xb3"),
                ("xb2", "xb4")}
    for netlist in (text, reordered):
        pairs, single, outer, inputs = amplifier_groups(netlist)
        assert {tuple(sorted((first.name, second.name))) for first, second in pairs} == expected
        assert [device.name for device in single] == ["xtail"]
        assert {device.name for device in outer} == {f"xs{index}" for index in range(1, 9)} | {"xo1", "xo2", "xo3",
                                                                                             "xo4", "xd1", "xd2"}
        assert {device.name for device in inputs} == {"xin1", "xin2"}


def renumbered_cell():
    """The schematic cell as an extraction writes it: devices renamed and reordered, one access device reversed."""
    text = cells("alpzet_bitcell")
    names = {"xpg2": "x0", "xpd1": "x1", "xpu2": "x2", "xpg1": "x3", "xpu1": "x4", "xpd2": "x5"}
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            if fields[0] == "xpg1":
                fields[1], fields[3] = fields[3], fields[1]
            fields[0] = names[fields[0]]
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines)


def test_column_deck_steps_each_read_side_by_nets(tmp_path, header):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([renumbered_cell(), cells("alpzet_colmux", "alpzet_sense")]))
    deck, probes = column_deck(header, netlist, netlist.read_text(), kit_coefficients(KIT_HEADER))
    # reading a 0 pulls bl down through the q side (x3, x1), reading a 1 through the qb side (x0, x5)
    assert "alter @n.xcell0.x3.nsg13_lv_nmos[delvto]=$probe0_access_step" in deck
    assert "alter @n.xcell0.x1.nsg13_lv_nmos[delvto]=$probe0_pull_down_step" in deck
    assert "alter @n.xcell1.x0.nsg13_lv_nmos[delvto]=$probe1_access_step" in deck
    assert "alter @n.xcell1.x5.nsg13_lv_nmos[delvto]=$probe1_pull_down_step" in deck
    assert "alter @n.xmux0.xr0.nsg13_lv_pmos[delvto]=$probe0_mux_step" in deck
    assert "alter @n.xmux1.xrb0.nsg13_lv_pmos[delvto]=$probe1_mux_step" in deck
    # the high side goes the other way by its own sigma
    assert "alter @n.xcell0.x0.nsg13_lv_nmos[delvto]=-0.026" in deck
    assert "alter @n.xmux0.xrb0.nsg13_lv_pmos[delvto]=-0.00787726" in deck
    # the copies of x3 follow its extracted order, drain on q0 and source on bl0
    assert "eprobe0_access_drain probe0_access_drain 0 q0 0 1" in deck
    assert "eprobe0_access_source probe0_access_source 0 bl0 0 1" in deck
    assert probes["0", "access"]["nets"]["bulk"] == "0"
    assert deck.count("case: ") == 4


def test_offset_deck_steps_pairs_the_opposite_way(tmp_path, header):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells("alpzet_sense"))
    kit = kit_coefficients(KIT_HEADER)
    deck = offset_deck(header, netlist, netlist.read_text(), kit)
    sigma = 0.0039 / math.sqrt(10 * 0.13)
    assert f"alter @n.xsa.xin1.nsg13_lv_nmos[delvto]={sigma:.9g}" in deck
    assert f"alter @n.xsa.xin2.nsg13_lv_nmos[delvto]={-sigma:.9g}" in deck
    assert "alter @n.xsa.xin2.nsg13_lv_nmos[l]=1.28e-07" in deck
    assert len(re.findall(r'echo "case: pair:', deck)) == 7 * 4
    assert len(re.findall(r'echo "case: single:xtail:', deck)) == 4
    assert len(re.findall(r'echo "case: outer"', deck)) == 1


def test_noise_deck_band(tmp_path):
    point = {"middle_sa_v": 0.41, "middle_sab_v": 0.39, "middle_da_v": 0.31, "middle_db_v": 0.29}
    deck = noise_deck(tmp_path / "header.spice", cells("alpzet_sense"), point, 4.0)
    assert "noise v(difference) vinput dec 20 1000 1.25e+08" in deck
    assert "vcommon common 0 0.4" in deck
    assert "xsecond drain_mirror common tail 0 sg13_lv_nmos w=10u l=0.13u ng=4" in deck
    assert not re.search(r"(?im)^\.option.*klu", deck)


def test_missing_netlist_fails(tmp_path, header):
    with pytest.raises(SensingError, match="cannot read"):
        sensing_terms(tmp_path, header, tmp_path / "absent.spice")


@pytest.mark.parametrize("commands, message", [
    ("op\necho \"error: forced\"\nquit 1", "stopped with 1: error: forced"),
    ("op\nlet figure = absent_vector", "absent_vector"),
])
def test_failed_simulation_fails(tmp_path, commands, message):
    deck = f"forced failure\nv1 a 0 1\nr1 a 0 1k\n.control\n{commands}\n.endc\n.end\n"
    with pytest.raises(SensingError, match=message):
        simulate(tmp_path, "broken", deck)
