import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import noise_sum  # noqa: E402

SCRIPT = ROOT / "bench" / "noise_sum.py"
VALUE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.MULTILINE)

# Readings close to those of the noise bench at tt.
PARTS = {"gain1": 0.9, "gain2": 4.6, "gain3": 36.5, "gain4": 309.0, "gain_latch": 2145.0,
         "cg2": 3e-13, "cg3": 5.1e-14, "cg4": 2.2e-14, "co2": 7.8e-14, "co3": 2.7e-14, "co4": 2.0e-14,
         "charge1_fire1": 5.7e-13, "charge1_fire2": 5.4e-13,
         "charge2": 7.8e-14, "charge3": 2.6e-14, "charge4": 1.8e-14,
         "nut": 0.033, "kelvin": 300.0, "dt": 2.44e-7}


def frequencies(per_decade=50, start=1e3, stop=1e10):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def pole(s0, fc):
    """Density (V/sqrt(Hz)) of a single-pole spectrum of s0 V^2/Hz below fc."""
    return lambda f: math.sqrt(s0 / (1 + (f / fc) ** 2))


def pole_power(s0, fc, dt):
    """The exact sampled power of a single-pole spectrum: s0*pi*fc*(1 - exp(-2*pi*fc*dt))."""
    return s0 * math.pi * fc * (1 - math.exp(-2 * math.pi * fc * dt))


def write_parts(folder, parts=PARTS, extra=""):
    (folder / noise_sum.PARTS).write_text("\n" + "".join(f"{k} {v:.9g}\n" for k, v in parts.items()) + extra)


def write_spectra(folder, own, pixel, header="frequency onoise_spectrum pixel_spectrum", rows=None,
                  name=noise_sum.SPECTRA, conversion0=True):
    """Writes the spectra file name, and the same spectra as conversion 0's unless told not to."""
    if rows is None:
        rows = [(f, math.hypot(own(f), pixel(f)), pixel(f)) for f in frequencies()]
    lines = [header] + [f" {f:.9e}  {t:.9e}  {p:.9e}" for f, t, p in rows]
    (folder / name).write_text("\n".join(lines) + "\n")
    if conversion0 and name == noise_sum.SPECTRA:
        (folder / noise_sum.SPECTRA_CONVERSION0).write_text("\n".join(lines) + "\n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return proc.returncode, proc.stdout + proc.stderr


def figures(output):
    return {name: float(value) for name, value in VALUE.findall(output)}


# KNOWN ANSWERS

def test_single_pole_sampled_power():
    s0, fc, dt = 1e-14, 1e6, PARTS["dt"]
    rows = [(f, pole(s0, fc)(f), 0.0) for f in frequencies()]
    assert noise_sum.sampled_power(rows, 1, dt) == pytest.approx(pole_power(s0, fc, dt), rel=0.03)


def test_white_noise_doubles_and_slow_noise_drops():
    # Far below 1/dt the two samples share the noise, and far above it their difference doubles it.
    s0, dt = 1e-14, PARTS["dt"]
    slow = [(f, pole(s0, 1e3)(f), 0.0) for f in frequencies()]
    fast = [(f, pole(s0, 5e6)(f), 0.0) for f in frequencies()]
    assert noise_sum.sampled_power(slow, 1, dt) < 0.01 * s0 * math.pi / 2 * 1e3
    assert noise_sum.sampled_power(fast, 1, dt) == pytest.approx(2 * s0 * math.pi / 2 * 5e6, rel=0.03)


def test_column_and_pixel_split(tmp_path):
    own, pixel, dt = pole(4e-15, 3e6), pole(1e-14, 1e6), PARTS["dt"]
    write_parts(tmp_path)
    write_spectra(tmp_path, own, pixel)
    code, output = run_script(tmp_path)
    assert code == 0, output
    got = figures(output)
    assert got["col_uvrms"] == pytest.approx(1e6 * math.sqrt(pole_power(4e-15, 3e6, dt)), rel=0.03)
    assert got["pixel_uvrms"] == pytest.approx(1e6 * math.sqrt(pole_power(1e-14, 1e6, dt)), rel=0.03)
    assert got["total_uvrms"] == pytest.approx(math.hypot(got["noise_uvrms"], got["pixel_uvrms"]), rel=1e-4)


# Where one case has more column noise than the other (conversion 0 had, while the sink's gates
# followed its mirror gate there), the row takes the larger own noise, whichever case has it.
@pytest.mark.parametrize("first_s0, steady_s0", [(8e-15, 2e-15), (2e-15, 8e-15)])
def test_row_takes_the_noisier_case(tmp_path, first_s0, steady_s0):
    dt = PARTS["dt"]
    pixel = pole(1e-14, 1e6)
    write_parts(tmp_path)
    write_spectra(tmp_path, pole(steady_s0, 3e6), pixel, conversion0=False)
    write_spectra(tmp_path, pole(first_s0, 3e6), pixel, name=noise_sum.SPECTRA_CONVERSION0)
    code, output = run_script(tmp_path)
    assert code == 0, output
    got = figures(output)
    assert got["col_uvrms"] == pytest.approx(1e6 * math.sqrt(pole_power(steady_s0, 3e6, dt)), rel=0.03)
    assert got["col_conversion0_uvrms"] == pytest.approx(1e6 * math.sqrt(pole_power(first_s0, 3e6, dt)), rel=0.03)
    rest = got["transfer_uvrms"] ** 2 + got["later_uvrms"] ** 2 + got["latch_uvrms"] ** 2
    assert got["noise_steady_uvrms"] == pytest.approx(math.sqrt(got["col_uvrms"] ** 2 + rest), rel=1e-4)
    assert got["noise_conversion0_uvrms"] == pytest.approx(math.sqrt(got["col_conversion0_uvrms"] ** 2 + rest), rel=1e-4)
    worst = max(got["noise_steady_uvrms"], got["noise_conversion0_uvrms"])
    assert worst > 1.2 * min(got["noise_steady_uvrms"], got["noise_conversion0_uvrms"])
    assert got["noise_uvrms"] == pytest.approx(worst, rel=1e-4)
    assert got["total_uvrms"] == pytest.approx(math.hypot(worst, got["pixel_uvrms"]), rel=1e-4)


def test_sampled_parts_by_hand(tmp_path):
    write_parts(tmp_path)
    write_spectra(tmp_path, pole(1e-30, 1e6), pole(1e-30, 1e6))
    code, output = run_script(tmp_path)
    assert code == 0, output
    got = figures(output)
    assert "reset_uvrms" not in got
    # 2*33 mV*sqrt(q/0.57 pC + q/0.54 pC) = 50.17 uV over a gain of 0.9
    assert got["transfer_uvrms"] == pytest.approx(55.74, rel=1e-3)
    # 1 mV with sqrt(kT/20 fF) = 0.455 mV at the latch inputs, over 2145
    assert got["latch_uvrms"] == pytest.approx(0.5121, rel=1e-3)
    later = math.sqrt(((4.142e-21 / 3e-13 + 0.066 ** 2 * 1.602e-19 / 7.8e-14) / 4.6 ** 2
                       + (4.142e-21 / 5.1e-14 + 4.142e-21 / 7.8e-14 + 0.066 ** 2 * 1.602e-19 / 2.6e-14) / 36.5 ** 2
                       + (4.142e-21 / 2.2e-14 + 4.142e-21 / 2.7e-14 + 0.066 ** 2 * 1.602e-19 / 1.8e-14) / 309.0 ** 2))
    assert got["later_uvrms"] == pytest.approx(1e6 * later, rel=2e-3)
    own = math.sqrt(sum(got[name] ** 2 for name in ["col_uvrms", "transfer_uvrms", "later_uvrms", "latch_uvrms"]))
    assert got["noise_uvrms"] == pytest.approx(own, rel=1e-4)
    assert got["col_uvrms"] < 1e-3


def test_half_gain_doubles_the_transfer_part(tmp_path):
    write_parts(tmp_path, dict(PARTS, gain1=0.45))
    write_spectra(tmp_path, pole(1e-30, 1e6), pole(1e-30, 1e6))
    code, output = run_script(tmp_path)
    assert code == 0, output
    assert figures(output)["transfer_uvrms"] == pytest.approx(111.48, rel=1e-3)


@pytest.mark.parametrize("fire1, fire2, expected", [(5.7e-13, 5.4e-13, 55.74), (5.4e-13, 5.7e-13, 55.74),
                                                    (5.7e-13, 1.35e-13, 88.85)])
def test_each_fire_adds_its_own_partition(tmp_path, fire1, fire2, expected):
    write_parts(tmp_path, dict(PARTS, charge1_fire1=fire1, charge1_fire2=fire2))
    write_spectra(tmp_path, pole(1e-30, 1e6), pole(1e-30, 1e6))
    code, output = run_script(tmp_path)
    assert code == 0, output
    assert figures(output)["transfer_uvrms"] == pytest.approx(expected, rel=1e-3)


# BROKEN INPUTS

def test_missing_files_fail(tmp_path):
    code, output = run_script(tmp_path)
    assert code == 1 and output.startswith("Error:")
    write_parts(tmp_path)
    code, output = run_script(tmp_path)
    assert code == 1 and "no noise spectra" in output


def test_missing_conversion0_spectra_fail(tmp_path):
    write_parts(tmp_path)
    write_spectra(tmp_path, pole(1e-15, 1e6), pole(1e-15, 1e6), conversion0=False)
    code, output = run_script(tmp_path)
    assert code == 1 and "no noise spectra" in output and noise_sum.SPECTRA_CONVERSION0 in output


@pytest.mark.parametrize("name", ["co3", "charge1_fire1", "charge1_fire2"])
def test_missing_part_fails(tmp_path, name):
    parts = dict(PARTS)
    del parts[name]
    write_parts(tmp_path, parts)
    write_spectra(tmp_path, pole(1e-15, 1e6), pole(1e-15, 1e6))
    code, output = run_script(tmp_path)
    assert code == 1 and name in output


# The stage-1 parts of the single-fire deck (cgate1, charge1) are refused too.
@pytest.mark.parametrize("extra", ["nut 0.03\n", "dt oops\n", "dt\n", "other 1\n", "cgate1 4e-12\n",
                                   "charge1 4.6e-13\n"])
def test_garbled_parts_fail(tmp_path, extra):
    parts = dict(PARTS)
    name = extra.split()[0]
    parts.pop(name, None)
    write_parts(tmp_path, parts if name != "nut" else PARTS, extra)
    write_spectra(tmp_path, pole(1e-15, 1e6), pole(1e-15, 1e6))
    code, output = run_script(tmp_path)
    assert code == 1 and output.startswith("Error:")


# A reading that the deck could not take is written as -1.
@pytest.mark.parametrize("name", ["charge1_fire1", "charge1_fire2", "gain1", "dt"])
def test_unread_part_fails(tmp_path, name):
    write_parts(tmp_path, dict(PARTS, **{name: -1}))
    write_spectra(tmp_path, pole(1e-15, 1e6), pole(1e-15, 1e6))
    code, output = run_script(tmp_path)
    assert code == 1 and name in output


def test_swapped_columns_fail(tmp_path):
    # A pixel column above the total means the columns were swapped or the sum is wrong.
    write_parts(tmp_path)
    rows = [(f, pole(1e-15, 1e6)(f), pole(4e-15, 1e6)(f)) for f in frequencies()]
    write_spectra(tmp_path, None, None, rows=rows)
    code, output = run_script(tmp_path)
    assert code == 1 and "exceeds" in output


@pytest.mark.parametrize("name", [noise_sum.SPECTRA, noise_sum.SPECTRA_CONVERSION0])
@pytest.mark.parametrize("case", ["header", "falling", "short", "text"])
def test_garbled_spectra_fail(tmp_path, case, name):
    write_parts(tmp_path)
    rows = [(f, 1e-7, 1e-8) for f in frequencies()]
    header = "frequency onoise_spectrum pixel_spectrum"
    if case == "header":
        header = "frequency pixel_spectrum onoise_spectrum"
    elif case == "falling":
        rows[5], rows[6] = rows[6], rows[5]
    elif case == "short":
        rows = rows[:5]
    write_spectra(tmp_path, pole(1e-15, 1e6), pole(1e-16, 1e6))
    write_spectra(tmp_path, None, None, header=header, rows=rows, name=name, conversion0=False)
    if case == "text":
        path = tmp_path / name
        path.write_text(path.read_text().replace("1.000000000e-07", "nan", 1))
    code, output = run_script(tmp_path)
    assert code == 1 and output.startswith("Error:")
