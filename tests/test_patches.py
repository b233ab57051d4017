import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests").glob("faults/*.patch")) + sorted((ROOT / "tests").glob("cases/*.patch"))


def test_patches_are_found():
    assert PATCHES, "no patch under tests/faults or tests/cases"


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if listed.returncode != 0 or not listed.stdout:
        pytest.fail(f"git ls-files listed nothing\n{listed.stderr}", pytrace=False)

    copy = tmp_path_factory.mktemp("tree")
    for name in listed.stdout.split("\0"):
        source = ROOT / name
        if name and source.is_file():
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return copy


@pytest.mark.parametrize("path", PATCHES, ids=[path.name for path in PATCHES])
def test_patch_applies(tree, path):
    # patch reads past the explanation on top, as git apply does
    command = ["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "--input", str(path)]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, f"{path.name} no longer applies\n{result.stdout}{result.stderr}"
