import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def environment_without_kit(**changes):
    env = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS")}
    env.update(changes)
    return env


@pytest.mark.parametrize("kit", [None, ""])
def test_run_stops_without_the_kit(tmp_path, kit):
    env = environment_without_kit(SIGNOFF_DIR=str(tmp_path))
    if kit is not None:
        env["PDK_ROOT"] = kit
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "flow").exists()


def test_flow_config_stops_without_the_kit():
    if shutil.which("make") is None:
        pytest.fail("make is not installed; the flow configuration cannot be read")
    result = subprocess.run(["make", "-n", "-f", str(ROOT / "flow" / "config.mk")], env=environment_without_kit(),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
