import re
from pathlib import Path

import pytest

from benches.idle import IdleError, check, listings, nodeset_lines, read_levels

ROOT = Path(__file__).resolve().parents[1]


def listing(**nodes):
    rows = [f"{name:<38}{value:>10}" for name, value in nodes.items()]
    return "\n".join(["", "Initial Transient Solution", "--------------------------", "",
                      "Node                                   Voltage", "----                                   -------",
                      *rows, "vsupply#branch                    -5.05061e-09", "", "No. of Data Rows : 140", ""])


IDLE = dict(vdd="1.2", q="0", qb="1.19", tail="1.1", clk="3.1e-08")


def levels():
    return read_levels("\n".join(nodeset_lines(listings(listing(**IDLE))[0])))


def test_levels_known_answer():
    lines = nodeset_lines(listings(listing(**IDLE))[0])
    assert lines == [".nodeset v(vdd)={vdd}", ".nodeset v(q)=0", ".nodeset v(qb)={vdd}",
                     ".nodeset v(tail)={0.917*vdd}", ".nodeset v(clk)=0"]
    assert levels() == {"vdd": 1.0, "q": 0.0, "qb": 1.0, "tail": pytest.approx(0.917), "clk": 0.0}


def test_idle_run_passes_at_another_supply():
    assert check(listing(vdd="1.08", q="0.02", qb="1.07", tail="0.5", clk="0"), levels()) == ([], [])


@pytest.mark.parametrize("node, value", [("q", "0.6"), ("qb", "0.6"), ("q", "1.2"), ("qb", "0")])
def test_latch_off_its_rail_is_caught(node, value):
    strays, _ = check(listing(**{**IDLE, node: value}), levels())
    assert len(strays) == 1 and strays[0].startswith(f"{node} at ")


def test_stray_in_a_later_run_is_caught():
    strays, _ = check(listing(**IDLE) + listing(**{**IDLE, "q": "0.55"}), levels())
    assert strays == ["q at 0.55 V in run 1, idle at 0 V"]


def test_missing_node_is_reported():
    nodes = dict(IDLE)
    del nodes["qb"]
    assert check(listing(**nodes), levels()) == ([], ["qb"])


@pytest.mark.parametrize("text, message", [
    ("Circuit: sense path\nNo. of Data Rows : 140\n", "no operating point"),
    (listing(**{**IDLE, "q": "nan-ish"}), "not a number"),
    (listing(q="0", qb="1.2"), "no positive vdd"),
    ("Initial Transient Solution\n\nNo. of Data Rows : 1\n", "no node table"),
])
def test_unreadable_log_fails(text, message):
    with pytest.raises(IdleError, match=message):
        check(text, levels())


@pytest.mark.parametrize("line", [".nodeset v(q)=0.5", ".nodeset v(q)={vdd/2}", ".ic v(q)=0", "v(q)=0"])
def test_garbled_idle_file_fails(line):
    with pytest.raises(IdleError, match="is not a nodeset"):
        read_levels(f".nodeset v(qb)={{vdd}}\n{line}\n")


@pytest.mark.parametrize("deck", ["sense_column", "sense_offset"])
def test_committed_levels_hold_every_ic_rail(deck):
    """The idle file of each sense deck puts every node that the deck sets by .ic on the same rail."""
    found = read_levels((ROOT / "benches" / f"{deck}_idle.inc").read_text())
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    settings = re.findall(r"v\(([^)]+)\)=(0|\{vdd\})", "\n".join(line for line in text.splitlines()
                                                          if line.startswith(".ic ")))
    assert len(settings) > 10
    for node, value in settings:
        assert found[node] == (0.0 if value == "0" else 1.0), node
