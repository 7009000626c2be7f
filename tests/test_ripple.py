import math
import os
import re
import subprocess
import sys

import pytest

from test_bench_ctl import ROOT, T_LOST, DeckError, library, run_deck  # noqa: F401

VALUE = re.compile(r"^([a-z_0-9]+) = (\S+)(.*)$", re.MULTILINE)

# The stand-in's latch slope, and its compression towards 0.3 V above and 0.15 V below.
CASCADE = {"latch_gain": 2e-3, "swing_pos": 0.3, "swing_neg": 0.15}


def latch(excess_uv, latch_gain, swing_pos, swing_neg):
    level = latch_gain * excess_uv
    swing = swing_pos if level > 0 else swing_neg
    return swing * math.tanh(level / swing)


def phase_shifts(step, centre):
    return [step * (k - centre) for k in range(8)]


def readout_due(threshold, base_column, shifts, cascade):
    """The latch inputs of each reading, and the shifts that the chord arithmetic gives from them."""
    def at(column, shift=0):
        return latch(column - threshold - shift, **cascade)

    readings = {"chord_high": at(base_column + 100), "chord_low": at(base_column - 100), "base": at(base_column)}
    readings |= {f"phase{k}": at(base_column, shift) for k, shift in enumerate(shifts)}
    gain_high = (readings["chord_high"] - readings["base"]) / 100
    gain_low = (readings["base"] - readings["chord_low"]) / 100
    found = []
    for k in range(8):
        step = readings[f"phase{k}"] - readings["base"]
        found.append(-step / (gain_high if step / gain_high >= 0 else gain_low))
    return readings, found


def post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    proc = subprocess.run([sys.executable, str(ROOT / "bench" / "ripple_shift.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return proc.returncode, proc.stdout + proc.stderr


def latch_inputs(run_dir):
    text = (run_dir / "latch_inputs.txt").read_text()
    return {name: float(value) for name, value in (line.split() for line in text.splitlines() if line.strip())}


# READOUT FROM THE LATCH INPUTS

@pytest.mark.parametrize("step, centre, worst", [(30, 3, 7), (-30, 4, 0)])
def test_readout_against_known_latch(library, tmp_path, step, centre, worst):
    # Stage 1 of the stand-in keeps 5 % of the last input, so a reading taken on the first
    # conversion of a chord or base pair would be off by several uV.
    threshold = -37.5
    params = {"cmp_offset": threshold, "phase_step": step, "phase_centre": centre, "memory": 0.05} | CASCADE
    result = run_deck("ripple_standin.sp", tmp_path, ["threshold_uv", "threshold_at_edge"], params=params)
    assert result["threshold_uv"] == -38
    assert result["threshold_at_edge"] == 0

    shifts = phase_shifts(step, centre)
    readings, found = readout_due(threshold, result["threshold_uv"], shifts, CASCADE)
    read = latch_inputs(tmp_path)
    assert set(read) == set(readings)
    for name, value in readings.items():
        assert read[name] == pytest.approx(value, abs=2e-5), name

    code, output = post(tmp_path)
    assert code == 0, output
    values = {name: float(value) for name, value, _ in VALUE.findall(output)}
    for k, shift in enumerate(found):
        assert values[f"phase{k}_shift_uv"] == pytest.approx(shift, abs=0.05), k
        assert math.copysign(1, values[f"phase{k}_shift_uv"]) == math.copysign(1, shifts[k]) or shifts[k] == 0
    assert values["shift_uv"] == pytest.approx(abs(found[worst]), abs=0.05)
    assert re.search(rf"(?m)^shift_uv = \S+ at phase {worst}, beyond the chord, extrapolated$", output)


def test_readout_threshold_out_of_span(library, tmp_path):
    run_deck("ripple_standin.sp", tmp_path, ["threshold_uv"], params={"cmp_offset": 2100, "phase_step": 30})
    log = (tmp_path / "deck.log").read_text()
    assert "ripple threshold search out of range" in log
    code, output = post(tmp_path)
    assert code != 0
    assert "missing latch-input readings" in output
    assert "shift_uv" not in output


def test_readout_lost_clock_edge(library, tmp_path):
    with pytest.raises(DeckError):
        run_deck("ripple_standin.sp", tmp_path, ["threshold_uv"], params={"phase_step": 30, "t_lost": T_LOST})
    assert "clk edges were lost" in (tmp_path / "deck.log").read_text()
    code, output = post(tmp_path)
    assert code != 0
    assert "shift_uv" not in output


# FULL SEARCH

SEARCH = ["coarse_uv", "threshold_none_uv", "shift_uv"] + [f"phase{k}_shift_uv" for k in range(8)]


@pytest.mark.parametrize("step, centre, worst", [(30, 3, 7), (-30, 4, 0)])
def test_full_search_finds_each_phase(library, tmp_path, step, centre, worst):
    threshold = -37.5
    params = {"cmp_offset": threshold, "phase_step": step, "phase_centre": centre}
    result = run_deck("ripple_search_standin.sp", tmp_path, SEARCH, params=params)
    log = (tmp_path / "deck.log").read_text()
    assert "out of range" not in log

    # Each fine search ends in the middle of the 2 uV step that holds its threshold.
    assert result["coarse_uv"] == -38
    assert result["threshold_none_uv"] == -37
    shifts = phase_shifts(step, centre)
    for k, shift in enumerate(shifts):
        assert result[f"phase{k}_shift_uv"] == shift, k
    assert result["shift_uv"] == abs(shifts[worst])
    assert re.search(rf"(?m)^shift_uv = \S+ at phase {worst}$", log)


def test_full_search_at_its_edge(library, tmp_path):
    # Phase 7 moves the threshold by 280 uV, beyond the 256 uV that the fine search spans.
    params = {"cmp_offset": -37.5, "phase_step": 70, "phase_centre": 3}
    result = run_deck("ripple_search_standin.sp", tmp_path, SEARCH, params=params)
    log = (tmp_path / "deck.log").read_text()
    assert "ripple search out of range: search 8 ends at an end of its span" in log
    assert len(re.findall("out of range", log)) == 1
    assert result["phase6_shift_uv"] == 210
    assert result["phase7_shift_uv"] == (-38 + 254) - (-37)
    assert result["shift_uv"] == 253
