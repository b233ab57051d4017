import re
import subprocess
from pathlib import Path

import pytest

from model.margin import last_values

ROOT = Path(__file__).resolve().parents[1]
LATCH = ROOT / "tests" / "cases" / "offset_toy_latch.sp"
DECK = ROOT / "benches" / "sense_offset.sp"
FIGURES = ("offset_mv", "offset_resolution_mv", "offset_runs")


def search(tmp_path, **settings):
    """The offset deck's own control block on the stand-in latch."""
    circuit = LATCH.read_text()
    for name, value in settings.items():
        circuit, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", circuit, count=1)
        assert count == 1, f"no parameter {name} in {LATCH.name}"
    text = DECK.read_text()
    (tmp_path / "search.sp").write_text(circuit + text[text.index("\n.control"):])
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("balance_mv", [3.217, -11.5, 0.05, 63.0])
def test_known_balance_point_both_signs(tmp_path, balance_mv):
    code, log = search(tmp_path, balance=f"{balance_mv}m")
    assert code == 0, log
    found = last_values(log, FIGURES)
    assert 0 < found["offset_resolution_mv"] <= 0.1
    assert found["offset_mv"] == pytest.approx(-balance_mv, abs=found["offset_resolution_mv"])


def test_typical_offset_in_few_runs(tmp_path):
    code, log = search(tmp_path, balance="5m")
    assert code == 0, log
    assert last_values(log, FIGURES)["offset_runs"] <= 5


@pytest.mark.parametrize("balance", ["70m", "-70m"])
def test_offset_beyond_the_range_fails(tmp_path, balance):
    code, log = search(tmp_path, balance=balance)
    assert code != 0
    assert "error: offset beyond the search range" in log
    assert "offset_mv =" not in log


def test_latch_that_never_moves_fails(tmp_path):
    code, log = search(tmp_path, start_gain="0")
    assert code != 0
    assert "error: latch not resolved" in log
