import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"


def run_flow(tmp_path, **settings):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment.update(settings, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, env=environment)


def test_no_flow_home_fails(tmp_path):
    result = run_flow(tmp_path)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "route_violations" not in result.stdout


def test_missing_flow_fails(tmp_path):
    result = run_flow(tmp_path, FLOW_HOME=str(tmp_path / "missing"))
    assert result.returncode != 0
    assert "the flow stopped" in result.stderr
    assert "route_violations" not in result.stdout
