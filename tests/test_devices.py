from pathlib import Path

import pytest

from model.devices import Device, NetlistError, alter_path, cell_roles, parse_subckt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = (ROOT / "spice" / "alpzet_bitcell.sp").read_text()
RENUMBERED = (CASES / "bitcell_renumbered.spice").read_text()


def test_schematic_roles():
    roles = cell_roles(SCHEMATIC)
    assert {role: device.name for role, device in roles.items()} == {
        "pd_q": "xpd1", "pd_qb": "xpd2", "pu_q": "xpu1", "pu_qb": "xpu2", "pg_q": "xpg1", "pg_qb": "xpg2",
    }
    assert roles["pd_q"] == Device("xpd1", "sg13_lv_nmos", "q", "qb", "vss", "vss", 0.50, 0.13, 1)
    assert (roles["pu_qb"].w_um, roles["pu_qb"].l_um) == (0.15, 0.20)


def test_renumbered_roles():
    roles = cell_roles(RENUMBERED)
    assert {role: device.name for role, device in roles.items()} == {
        "pd_q": "x4", "pd_qb": "x12", "pu_q": "x3", "pu_qb": "x1", "pg_q": "x9", "pg_qb": "x7",
    }
    assert roles["pg_q"] == Device("x9", "sg13_lv_nmos", "q", "wl", "bl", "vss", 0.15, 0.15, 1)
    assert (roles["pd_q"].w_um, roles["pd_q"].ng) == (0.52, 2)
    assert roles["pd_qb"].w_um == 0.5


def test_other_subcircuits_are_apart():
    assert [device.name for device in parse_subckt(RENUMBERED, "alpzet_dummy")] == ["x0"]
    assert parse_subckt(RENUMBERED, "ALPZET_OTHER")[0].model == "sg13_lv_pmos"


def test_alter_path():
    roles = cell_roles(RENUMBERED)
    assert alter_path("xcell", roles["pd_q"]) == "@n.xcell.x4.nsg13_lv_nmos[delvto]"
    assert alter_path("X1.XCELL", roles["pu_qb"], "factuo") == "@n.x1.xcell.x1.nsg13_lv_pmos[factuo]"
    with pytest.raises(NetlistError, match="bad instance path"):
        alter_path("", roles["pd_q"])


def test_garbled_cell_fails():
    with pytest.raises(NetlistError, match="x3 .* fits no role"):
        cell_roles((CASES / "bitcell_garbled.spice").read_text())


def test_missing_role_fails():
    text = RENUMBERED.replace("X1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.2u pre_layout=0\n", "")
    with pytest.raises(NetlistError, match="no device for pu_qb"):
        cell_roles(text)


def test_doubled_role_fails():
    text = RENUMBERED.replace("X1 qb q vdd", "X2 vdd q qb vdd sg13_lv_pmos w=0.15u l=0.2u\nX1 qb q vdd")
    with pytest.raises(NetlistError, match=r"pu_qb is ambiguous, 2 devices fit it \(x2, x1\)"):
        cell_roles(text)


def test_missing_port_fails():
    text = SCHEMATIC.replace("q qb vdd vss\n", "q qbar vdd vss\n", 1)
    with pytest.raises(NetlistError, match="has no port qb"):
        cell_roles(text)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("X12 vss q qb vss", "X12 vss q qb", "needs drain, gate, source and bulk, got 3"),
        ("w=0.5u l=0.13u pre_layout=0", "w=0.5u pre_layout=0", "no l="),
        ("w=0.52u", "w=0.5x2u", "not a number"),
        (".ENDS alpzet_bitcell", "", "inside .subckt alpzet_bitcell"),
        ("X3 vdd qb q vdd", "X3 vdd qb q vdd w=1u", "net or model follows a parameter"),
    ],
)
def test_bad_lines_fail(old, new, message):
    assert old in RENUMBERED
    with pytest.raises(NetlistError, match=message):
        cell_roles(RENUMBERED.replace(old, new, 1))


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit alpzet_bitcell"):
        cell_roles("* empty\n")
    with pytest.raises(NetlistError, match="defined 2 times"):
        cell_roles(SCHEMATIC + SCHEMATIC)
