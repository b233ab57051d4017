import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "run_bist.py"
PATCH = ROOT / "tests" / "faults" / "bist_descending_up.patch"

specification = importlib.util.spec_from_file_location("run_bist", SCRIPT)
run_bist = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_bist)

BIST_OUTPUT = """\
case clean                        expect low  fail low     ok
case stuck_at_0_w7_b2             expect high fail high    ok
note: the scoreboard saw nothing wrong
case retention_w13_b6             expect low  fail low     ok  listed miss: March C- has no wait element
case dout3_dout4_and              expect high fail low     ERROR
case late_inputs_9500ps           expect unknown fail unknown ok  timing violations 2804 unknown compares 640
sequence_mismatches = 2
unknown_compares = 0
timing_violations = 0
cases = 5
detected = 1
listed_misses = 1
timing_caught = 1
errors = 3
"""

RESET_OUTPUT = """\
unknown_before_reset = 6
samples = 92
unknown_outputs = 0
"""


def test_bist_output_is_read():
    report = run_bist.parse_bist(BIST_OUTPUT)
    assert report[-1] == "errors = 3"
    assert sum(line.startswith("case ") for line in report) == 5


@pytest.mark.parametrize(
    "old, new",
    [
        ("errors = 3\n", ""),
        ("errors = 3", "errors = three"),
        ("errors = 3", "errors = 0"),
        ("expect high fail high    ok", "expect high fail hi      ok"),
        ("case clean                        expect low  fail low     ok\n", ""),
        ("cases = 5", "cases = 6"),
        ("detected = 1", "detected = 2"),
        ("listed_misses = 1\n", "listed_misses = 1\nlisted_misses = 1\n"),
        ("expect high fail low     ERROR", "expect high fail low     ok"),
        ("note: the scoreboard saw nothing wrong", "vvp: stack overflow"),
        ("sequence_mismatches = 2\n", "sequence_mismatches = 2\nmutants = 1\n"),
        ("timing_violations = 0\n", ""),
        ("timing_caught = 1", "timing_caught = 0"),
        ("  timing violations 2804 unknown compares 640", ""),
        ("timing violations 2804 unknown compares 640", "timing violations 0 unknown compares 640"),
        ("timing violations 2804 unknown compares 640", "timing violations 2804 unknown compares 0"),
        ("timing violations 2804 unknown compares 640", "timing violations 2804 unknown compares many"),
        ("fail unknown ok", "fail low     ok"),
        (
            "expect low  fail low     ok  listed",
            "expect low  fail low     ok  timing violations 3 unknown compares 0  listed",
        ),
        ("timing_violations = 0", "timing_violations = 5"),
    ],
    ids=[
        "errors_missing",
        "errors_garbled",
        "errors_disagree",
        "case_garbled",
        "case_missing",
        "count_disagrees",
        "detected_disagrees",
        "figure_twice",
        "error_called_ok",
        "stray_line",
        "unknown_figure",
        "timing_figure_missing",
        "timing_caught_disagrees",
        "timing_case_without_figures",
        "timing_case_without_violations",
        "timing_case_without_unknown_compares",
        "timing_figures_garbled",
        "timing_case_known_result",
        "violation_in_plain_case_passed",
        "timing_violations_not_in_errors",
    ],
)
def test_bad_bist_output_fails(old, new):
    assert old in BIST_OUTPUT
    with pytest.raises(run_bist.BenchError):
        run_bist.parse_bist(BIST_OUTPUT.replace(old, new))


def test_violations_outside_timing_cases_are_errors():
    text = BIST_OUTPUT.replace(
        "case clean                        expect low  fail low     ok",
        "case clean                        expect low  fail low     ERROR  timing violations 3 unknown compares 0",
    )
    text = text.replace("timing_violations = 0", "timing_violations = 3").replace("errors = 3", "errors = 7")
    assert run_bist.parse_bist(text)[-1] == "errors = 7"
    with pytest.raises(run_bist.BenchError):
        run_bist.parse_bist(text.replace("timing_violations = 3", "timing_violations = 2"))


def test_empty_bist_output_fails():
    with pytest.raises(run_bist.BenchError):
        run_bist.parse_bist("")


def test_reset_output_is_read():
    assert run_bist.parse_reset(RESET_OUTPUT)[-1] == "unknown_outputs = 0"


@pytest.mark.parametrize(
    "old, new",
    [
        ("unknown_outputs = 0\n", ""),
        ("unknown_outputs = 0", "unknown_outputs = x"),
        ("unknown_before_reset = 6", "unknown_before_reset = 0"),
        ("samples = 92", "samples = 0"),
    ],
    ids=["missing", "garbled", "known_before_reset", "no_samples"],
)
def test_bad_reset_output_fails(old, new):
    with pytest.raises(run_bist.BenchError):
        run_bist.parse_reset(RESET_OUTPUT.replace(old, new))


def copy_sources(folder):
    for name in ("rtl", "tb"):
        shutil.copytree(ROOT / name, folder / name)
    return folder / "tb" / "run_bist.py"


def run_script(script, bench, folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "work"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(script), bench], capture_output=True, text=True, env=environment)


def errors_of(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("errors = ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout + result.stderr
    return int(lines[0].split("=")[1])


def test_missing_simulator_fails(tmp_path):
    script = copy_sources(tmp_path)
    result = run_script(script, "bist", tmp_path, path=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "not on PATH" in result.stderr


def test_compile_failure_fails(tmp_path):
    script = copy_sources(tmp_path)
    model = tmp_path / "rtl" / "alpzet.v"
    model.write_text(model.read_text().replace("endmodule", ""))
    assert run_script(script, "bist", tmp_path).returncode != 0


def test_clean_copy_has_no_errors(tmp_path):
    script = copy_sources(tmp_path)
    assert errors_of(run_script(script, "bist", tmp_path)) == 0


def test_pins_changing_at_the_edge_are_caught(tmp_path):
    script = copy_sources(tmp_path)
    bench = tmp_path / "tb" / "bist_tb.sv"
    text = bench.read_text()
    assert "real       pin_delay = 1.0;" in text
    bench.write_text(text.replace("real       pin_delay = 1.0;", "real       pin_delay = 0.0;"))
    result = run_script(script, "bist", tmp_path)
    assert "expect low     fail unknown ERROR" in result.stdout, result.stdout + result.stderr
    assert errors_of(result) > 0


def test_planted_fault_is_caught(tmp_path):
    script = copy_sources(tmp_path)
    command = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--input", str(PATCH)]
    patched = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert errors_of(run_script(script, "bist", tmp_path)) > 0
