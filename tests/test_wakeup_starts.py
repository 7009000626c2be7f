import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "wakeup_starts.sh"
STANDIN = ROOT / "tests" / "cases" / "wakeup_standin.sp"


RUN_LOG = "start 0 case 0: stand-in / wake 2 us\nwake_us = 2\n"


def run_starts(run_dir, deck_text=None, log_text=RUN_LOG):
    run_dir.mkdir(parents=True, exist_ok=True)
    if deck_text is not None:
        (run_dir / "run.sp").write_text(deck_text)
    if log_text is not None:
        (run_dir / "run.log").write_text(log_text)
    env = dict(os.environ, HOME=str(run_dir), SIGNOFF_DIR=str(run_dir))
    env.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_starts_pass_on_their_figures(tmp_path):
    proc = run_starts(tmp_path, STANDIN.read_text())
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert [line.split(":")[0] for line in lines if line.startswith("start")] == \
        ["start 0 case 0", "start 1 case 0", "start 2 case 0", "start 3 case 0", "start 4 case 0",
         "start 5 case 0"]
    figures = [float(value) for value in re.findall(r"^wake_us = (\S+)$", proc.stdout, re.MULTILINE)]
    assert figures == [2, 3, 4, 5, 6, 7]


# Each broken input must stop the script before it prints any figure.
BROKEN = {
    "missing deck": dict(deck_text=None),
    "deck without start": dict(deck_text=STANDIN.read_text().replace(".param start=0", ".param start=1")),
    "deck error": dict(deck_text=STANDIN.read_text().replace("r1 a 0 1k", "r1 a 0 1k\n.include absent_cells.spice")),
    "deck without figure": dict(deck_text=STANDIN.read_text().replace('echo "wake_us = $&wake"', "")),
    "missing run log": dict(deck_text=STANDIN.read_text(), log_text=None),
    "run log without figure": dict(deck_text=STANDIN.read_text(), log_text="start 0 case 0: stand-in\n"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_fails(tmp_path, case):
    proc = run_starts(tmp_path, **BROKEN[case])
    assert proc.returncode != 0
    assert "wake_us" not in proc.stdout
