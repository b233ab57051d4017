#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SOURCES = {
    "bist": ["tb/bist_tb.sv", "rtl/alpzet.v", "rtl/alpzet_bist.sv"],
    "bist_reset": ["tb/bist_reset_tb.sv", "rtl/alpzet_bist.sv"],
}

CASE = re.compile(
    r"^case (?P<name>\S+)\s+expect (?P<expected>high|low|unknown)"
    r"\s+fail (?P<result>high|low|unknown|hung)\s+(?P<verdict>ok|ERROR)"
    r"(?:\s+timing violations (?P<violations>\d+) unknown compares (?P<unknown>\d+))?"
    r"(?:\s+listed miss: (?P<reason>\S.*))?$"
)
FIGURE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>-?\d+)$")

BIST_FIGURES = [
    "sequence_mismatches",
    "unknown_compares",
    "timing_violations",
    "cases",
    "detected",
    "listed_misses",
    "timing_caught",
    "errors",
]
RESET_FIGURES = ["unknown_before_reset", "samples", "unknown_outputs"]


class BenchError(Exception):
    pass


def read_figures(lines, names):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name = match["name"]
        if name not in names:
            raise BenchError(f"unknown figure: {line}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(match["value"])
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no result line for {', '.join(missing)}")
    return figures


def check_lines(lines, allowed):
    for line in lines:
        if not line.strip() or line.startswith("note: "):
            continue
        if not any(pattern.match(line) for pattern in allowed):
            raise BenchError(f"unparsed line: {line}")


def check_timing(case):
    if case["expected"] == "unknown":
        if case["violations"] is None:
            raise BenchError(f"no timing figures for a timing case: {case.group(0)}")
        spoiled = int(case["violations"]) > 0 and int(case["unknown"]) > 0
        if case["verdict"] == "ok" and not spoiled:
            raise BenchError(f"a timing case passed without violations and unknown compares: {case.group(0)}")
    elif case["violations"] is not None and int(case["violations"]) > 0 and case["verdict"] == "ok":
        raise BenchError(f"a case with timing violations passed: {case.group(0)}")


def parse_bist(text):
    lines = text.splitlines()
    check_lines(lines, [CASE, FIGURE])
    figures = read_figures(lines, BIST_FIGURES)

    cases = [case for case in map(CASE.match, lines) if case]
    names = [case["name"] for case in cases]
    if not cases:
        raise BenchError("no case lines")
    if len(set(names)) != len(names):
        raise BenchError("a case is printed twice")
    if "clean" not in names:
        raise BenchError("no clean case")
    if len(cases) != figures["cases"]:
        raise BenchError(f"{len(cases)} case lines against cases = {figures['cases']}")

    for case in cases:
        if case["result"] != case["expected"] and case["verdict"] == "ok":
            raise BenchError(f"a result against its expectation passed: {case.group(0)}")
        check_timing(case)

    case_errors = sum(case["verdict"] == "ERROR" for case in cases)
    detected = sum(case["verdict"] == "ok" and case["expected"] == "high" for case in cases)
    misses = sum(case["verdict"] == "ok" and case["reason"] is not None for case in cases)
    caught = sum(case["verdict"] == "ok" and case["expected"] == "unknown" for case in cases)
    if detected != figures["detected"] or misses != figures["listed_misses"]:
        raise BenchError("detected or listed_misses disagrees with the case lines")
    if caught != figures["timing_caught"]:
        raise BenchError("timing_caught disagrees with the case lines")

    # violations outside the timing cases are errors, and some may fall between cases
    unexpected = sum(int(case["violations"] or 0) for case in cases if case["expected"] != "unknown")
    if figures["timing_violations"] < unexpected:
        raise BenchError(
            f"timing_violations = {figures['timing_violations']} against {unexpected} on the case lines"
        )

    errors = case_errors + sum(
        figures[name] for name in ("sequence_mismatches", "unknown_compares", "timing_violations")
    )
    if errors != figures["errors"]:
        raise BenchError(f"errors = {figures['errors']} against {errors} from the lines")

    report = [case.group(0) for case in cases]
    report += [f"{name} = {figures[name]}" for name in BIST_FIGURES if name != "errors"]
    report.append(f"errors = {errors}")
    return report


def parse_reset(text):
    lines = text.splitlines()
    check_lines(lines, [FIGURE])
    figures = read_figures(lines, RESET_FIGURES)

    # a controller that came up known would not test the reset at all
    if figures["unknown_before_reset"] <= 0:
        raise BenchError("the outputs were known before reset, so reset was not tested")
    if figures["samples"] <= 0:
        raise BenchError("no output was sampled")
    return [f"{name} = {figures[name]}" for name in RESET_FIGURES]


def run(bench, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    sources = [str(ROOT / source) for source in SOURCES[bench]]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{bench}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}\n{simulated.stdout}{simulated.stderr}")
    return simulated.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(SOURCES))
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / arguments.bench)
    try:
        output = run(arguments.bench, folder)
        report = parse_bist(output) if arguments.bench == "bist" else parse_reset(output)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
