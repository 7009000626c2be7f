import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "check_args.sh"


def check(corner, temp=""):
    return subprocess.run(["bash", str(SCRIPT), corner, temp], capture_output=True, text=True)


@pytest.mark.parametrize("corner, temp", [("tt", ""), ("ss", "0"), ("ff", "85"), ("tt", "27.5")])
def test_allowed(corner, temp):
    assert check(corner, temp).returncode == 0


def test_unknown_corner_lists_the_allowed_ones():
    result = check("nokit")
    assert result.returncode != 0
    assert "tt ss ff" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("temp", ["-1", "85.1", "90", "hot", "1e2"])
def test_temperature_outside_the_range(temp):
    result = check("tt", temp)
    assert result.returncode != 0
    assert "0 to 85" in result.stderr
