import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import ripple_shift  # noqa: E402

SCRIPT = ROOT / "bench" / "ripple_shift.py"
VALUE = re.compile(r"^([a-z_0-9]+) = (\S+)(.*)$", re.MULTILINE)


def latch(excess_uv, gain=2e-3, swing_pos=0.3, swing_neg=0.3):
    """outp - outn of a cascade with slope gain (V/uV), compressed towards its swing on each side."""
    level = gain * excess_uv
    swing = swing_pos if level > 0 else swing_neg
    return swing * math.tanh(level / swing)


def readings_for(shifts, offset=0.0, **cascade):
    """Readings of a channel whose threshold sits offset uV above the column at the base."""
    def at(column_uv):
        return latch(column_uv + offset, **cascade)

    readings = {"chord_high": at(100), "chord_low": at(-100), "base": at(0)}
    for k, shift in enumerate(shifts):
        readings[f"phase{k}"] = at(-shift)
    return readings


def write(path, readings, extra=""):
    path.write_text("\n" + "".join(f"{name} {value:.9g}\n" for name, value in readings.items()) + extra)
    return path


def run_script(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    proc = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return proc.returncode, proc.stdout + proc.stderr


# KNOWN ANSWERS

def test_linear_cascade_reads_every_shift():
    shifts = [10, -20, 35, -50, 0, 65, -80, 95]
    _, _, found = ripple_shift.threshold_shifts(readings_for(shifts, gain=2e-3, swing_pos=1e3, swing_neg=1e3))
    for (shift, beyond), due in zip(found, shifts):
        assert shift == pytest.approx(due, abs=1e-3)
        assert not beyond


@pytest.mark.parametrize("gain", [2e-3, -2e-3])
def test_chord_shift_reads_exactly_on_both_sides(gain):
    # Compression differs on the two sides, and the cascade may invert.
    shifts = [100, -100, 100, -100, 100, -100, 100, -100]
    _, _, found = ripple_shift.threshold_shifts(readings_for(shifts, gain=gain, swing_pos=0.3, swing_neg=0.12))
    for (shift, beyond), due in zip(found, shifts):
        assert shift == pytest.approx(due, abs=1e-6)
        assert not beyond


def test_compressed_side_uses_its_own_chord():
    cascade = {"gain": 2e-3, "swing_pos": 0.3, "swing_neg": 0.12}
    readings = readings_for([50, -50, 0, 0, 0, 0, 0, 0], **cascade)
    gain_high, gain_low, found = ripple_shift.threshold_shifts(readings)

    high_chord = (latch(100, **cascade) - latch(0, **cascade)) / 100
    low_chord = (latch(0, **cascade) - latch(-100, **cascade)) / 100
    assert gain_high == pytest.approx(high_chord, rel=1e-9)
    assert gain_low == pytest.approx(low_chord, rel=1e-9)
    assert gain_low < 0.8 * gain_high

    # A threshold that rises by 50 uV leaves the base 50 uV below it, on the low side.
    assert found[0][0] == pytest.approx(-latch(-50, **cascade) / low_chord, rel=1e-6)
    assert found[1][0] == pytest.approx(-latch(50, **cascade) / high_chord, rel=1e-6)
    # Smaller shifts than the chord read high, and by more on the compressed side.
    assert 50 < -found[1][0] < found[0][0]
    assert found[0][0] > 50 * 1.2


def test_threshold_off_the_base_column():
    # The coarse search leaves the base a few uV from the threshold.
    shifts = [0, 100, 0, 0, -100, 0, 0, 0]
    _, _, found = ripple_shift.threshold_shifts(readings_for(shifts, offset=-3, swing_pos=0.3, swing_neg=0.2))
    assert found[1][0] == pytest.approx(100, abs=3)
    assert found[4][0] == pytest.approx(-100, abs=3)
    assert found[0][0] == pytest.approx(0, abs=1e-9)


def test_beyond_the_chord_is_marked():
    shifts = [0, 0, 130, 0, 0, -99, 0, -140]
    lines = ripple_shift.report(readings_for(shifts, swing_pos=0.3, swing_neg=0.2))
    text = "\n".join(lines)
    assert re.search(r"(?m)^phase2_shift_uv = \S+ beyond the chord, extrapolated$", text)
    assert re.search(r"(?m)^phase7_shift_uv = \S+ beyond the chord, extrapolated$", text)
    assert re.search(r"(?m)^phase5_shift_uv = -?[0-9.]+$", text)
    assert re.search(r"(?m)^shift_uv = \S+ at phase 7, beyond the chord, extrapolated$", text)


# WORST PHASE

@pytest.mark.parametrize("shifts, worst", [
    ([-70, 10, 20, 30, 40, 50, 60, 5], 0),
    ([5, 60, 50, 40, 30, 20, 10, -70], 7),
    ([5, 20, -30, 90, -91, 10, 0, 0], 4),
    ([5, 20, -30, -91, 90, 10, 0, 0], 3),
])
def test_worst_phase_in_either_order(shifts, worst):
    readings = readings_for(shifts, gain=2e-3, swing_pos=1e3, swing_neg=1e3)
    lines = ripple_shift.report(readings)
    values = {name: float(value) for name, value, _ in VALUE.findall("\n".join(lines))}
    assert values["shift_uv"] == pytest.approx(abs(shifts[worst]), abs=1e-3)
    assert f"at phase {worst}" in lines[-1]
    assert values["shift_uv"] >= 0


# THE SCRIPT

def test_script_prints_figures(tmp_path):
    shifts = [12, -34, 56, -78, 9, -21, 43, -65]
    write(tmp_path / "latch_inputs.txt", readings_for(shifts, swing_pos=1e3, swing_neg=1e3))
    code, output = run_script(tmp_path)
    assert code == 0, output
    values = {name: float(value) for name, value, _ in VALUE.findall(output)}
    assert values["shift_uv"] == pytest.approx(78, abs=1e-3)
    for k, shift in enumerate(shifts):
        assert values[f"phase{k}_shift_uv"] == pytest.approx(shift, abs=1e-3)
    assert values["chord_gain_high"] == pytest.approx(2000, rel=1e-6)


def broken(readings, name):
    readings = dict(readings)
    del readings[name]
    return readings


GOOD = readings_for([10, -20, 30, -40, 50, -60, 70, -80])


@pytest.mark.parametrize("text", [
    "".join(f"{name} {value}\n" for name, value in broken(GOOD, "phase5").items()),
    "".join(f"{name} {value}\n" for name, value in broken(GOOD, "base").items()),
    "".join(f"{name} {value}\n" for name, value in GOOD.items()).replace("chord_low", "chord_lo"),
    "".join(f"{name} {value}\n" for name, value in GOOD.items()) + "phase3 0.1\n",
    "".join(f"{name} {value}\n" for name, value in GOOD.items()).replace(f"phase2 {GOOD['phase2']}", "phase2 nan"),
    "".join(f"{name} {value}\n" for name, value in GOOD.items()).replace(f"phase2 {GOOD['phase2']}", "phase2"),
    "".join(f"{name} {value}\n" for name, value in GOOD.items()).replace(f"phase2 {GOOD['phase2']}", "phase2 0.0.1"),
    "",
], ids=["missing phase", "missing base", "unknown name", "read twice", "nan", "no value", "garbled", "empty"])
def test_bad_readings_print_no_figure(tmp_path, text):
    (tmp_path / "latch_inputs.txt").write_text(text)
    code, output = run_script(tmp_path)
    assert code != 0
    assert "Error:" in output
    assert "shift_uv" not in output


def test_missing_file_prints_no_figure(tmp_path):
    code, output = run_script(tmp_path)
    assert code != 0
    assert "Error:" in output
    assert "shift_uv" not in output


def test_chord_gains_of_opposite_sign(tmp_path):
    readings = dict(GOOD)
    readings["chord_low"] = readings["base"] + 0.1
    write(tmp_path / "latch_inputs.txt", readings)
    code, output = run_script(tmp_path)
    assert code != 0
    assert "differ in sign" in output
    assert "shift_uv" not in output


@pytest.mark.parametrize("side", ["chord_high", "chord_low"])
def test_chord_gain_implausibly_small(tmp_path, side):
    readings = dict(GOOD)
    sign = 1 if side == "chord_high" else -1
    readings[side] = readings["base"] + sign * 50e-6 * 100  # 50 V/V
    write(tmp_path / "latch_inputs.txt", readings)
    code, output = run_script(tmp_path)
    assert code != 0
    assert "implausibly small" in output
    assert "shift_uv" not in output
