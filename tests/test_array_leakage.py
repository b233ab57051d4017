import re

from benches.make_array_leakage import run, state
from benches.make_stimulus import checkerboard_cell
from spice.make_array import netlist


def test_checkerboard_parity():
    assert not checkerboard_cell(0, 0)
    assert checkerboard_cell(0, 1)
    assert checkerboard_cell(1, 0)
    assert not checkerboard_cell(15, 15)


def test_every_node_is_set_once():
    nodes = re.findall(r"v\((xarray\.qb?\d+_\d+)\)=", state())
    assert len(nodes) == 512
    assert len(set(nodes)) == 512


def test_initial_state_matches_the_check():
    text = state()
    assert "v(xarray.q0_1)={vdd} v(xarray.qb0_1)=0" in text
    assert "v(xarray.q1_1)=0 v(xarray.qb1_1)={vdd}" in text
    checks = run()
    assert "let lost = lost + ((q0_1 - qb0_1) lt 0.9 * supply)" in checks
    assert "let lost = lost + ((qb1_1 - q1_1) lt 0.9 * supply)" in checks
    assert checks.count("let lost = lost +") == 256


def test_stand_ins_hold_every_line():
    text = state()
    assert len(re.findall(r"^xnd\d+ wl\d+ drive 0 0 sg13_lv_nmos w=2u l=0.13u", text, re.M)) == 16
    assert len(re.findall(r"^xpcblb?\d+ blb?\d+ 0 drive drive sg13_lv_pmos w=0.50u l=0.13u", text, re.M)) == 32


def test_array_netlist_has_cells_only():
    text = netlist()
    assert len(re.findall(r"^xc\d+_\d+ ", text, re.M)) == 256
    assert not re.search(r"^c", text, re.M)
