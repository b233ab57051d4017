import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    command = [sys.executable, str(ROOT / "tests" / "cases" / "make_cases.py"), str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make_cases.py wrote no cases\n{result.stdout}{result.stderr}", pytrace=False)
    return folder


def raw_text(vectors, title):
    names = list(vectors)
    lines = [
        f"Title: {title}",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(vectors[names[0]])}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_raw(tmp_path):
    def write(name, vectors, binary=False, title="synthetic butterfly written by tests/conftest.py"):
        path = tmp_path / name
        values = np.column_stack([np.asarray(vectors[key], dtype=float) for key in vectors])
        header = raw_text(vectors, title)
        if binary:
            path.write_bytes((header + "Binary:\n").encode() + values.astype("<f8").tobytes())
            return path

        body = []
        for point, row in enumerate(values):
            body.append(f" {point}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
            body.append("")
        path.write_text(header + "Values:\n" + "\n".join(body) + "\n")
        return path

    return write
