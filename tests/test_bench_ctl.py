import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCE = ROOT / "bench" / "bench_ctl.sv"
BUILD_SCRIPT = ROOT / "bench" / "build_bench_ctl.sh"
LIBRARY = ROOT / "build" / "bench_ctl" / "bench_ctl.so"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

T_CLK = 40.69e-9
T_CONV = 32 * T_CLK
T_START = 4 * T_CLK  # first sync in standin.inc
T_LOST = T_START + 7 * T_CONV + 10.75 * T_CLK  # a quarter cycle before edge 11 of conversion 7
EDGE_DELAY = 1.6e-9  # d_cosim output delay plus half a bridge edge

VALUE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+]?[0-9][0-9.eE+-]*)", re.MULTILINE)


class DeckError(RuntimeError):
    pass


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in ("psp103", "r3_cmc", "mosvar", "psp103_nqs"):
        lines.append(f"osdi {OSDI / (model + '.osdi')}")
    return "\n".join(lines) + "\n"


def run_deck(name, run_dir, names, replace=(), params=None):
    """Run a case deck in run_dir and return the named measurements.

    params go on a .param line at the end of the deck, where they override the deck's own.
    """
    text = (CASES / name).read_text()
    text = text.replace("$PDK_ROOT", str(PDK_ROOT)).replace("$ROOT", str(ROOT))
    for old, new in replace:
        text = text.replace(old, new)
    if params:
        line = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
        text = re.sub(r"(?m)^\.end\s*$", line + "\n.end", text)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(spiceinit())

    env = dict(os.environ, HOME=str(run_dir))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                          capture_output=True, text=True, timeout=300)
    output = proc.stdout + proc.stderr
    (run_dir / "deck.log").write_text(output)

    # ngspice exits with 0 after most deck errors, so the log is checked as well.
    problems = [line for line in output.splitlines()
                if "Error" in line or "failed to load" in line]
    if proc.returncode != 0 or problems:
        raise DeckError(f"{name}: exit {proc.returncode}\n" + "\n".join(problems[:10]))

    values = {key: float(value) for key, value in VALUE.findall(output)}
    missing = [key for key in names if key not in values]
    if missing:
        raise DeckError(f"{name}: no result for {', '.join(missing)}")
    return {key: values[key] for key in names}


@pytest.fixture(scope="session")
def library():
    stale = not LIBRARY.exists() or LIBRARY.stat().st_mtime < SOURCE.stat().st_mtime
    if stale:
        proc = subprocess.run(["bash", str(BUILD_SCRIPT)], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
        assert proc.returncode == 0, proc.stdout + proc.stderr
    assert LIBRARY.exists()
    return LIBRARY


# OFFSET SEARCH

def offset_due(threshold):
    """Middle of the 4 uV step that holds a threshold inside the span."""
    return -2048 + 4 * ((threshold + 2048) // 4) + 2


def log_of(run_dir):
    return (run_dir / "deck.log").read_text()


@pytest.mark.parametrize("threshold", [23.5, -37.5, 1999.5, -1500.5])
def test_offset_search_either_side_of_zero(library, tmp_path, threshold):
    result = run_deck("offset_standin.sp", tmp_path, ["offset_uv", "offset_at_edge", "t_done"],
                      params={"cmp_offset": threshold})
    assert result["offset_uv"] == offset_due(threshold)
    assert abs(result["offset_uv"] - threshold) <= 2
    assert result["offset_at_edge"] == 0
    assert "out of range" not in log_of(tmp_path)
    assert result["t_done"] == pytest.approx(T_START + 15 * T_CONV + EDGE_DELAY, abs=1e-9)


@pytest.mark.parametrize("threshold, edge", [(2044.5, 2044), (2100, 2044), (-2046, -2048), (-2100, -2048)])
def test_offset_search_beyond_span(library, tmp_path, threshold, edge):
    result = run_deck("offset_standin.sp", tmp_path, ["offset_uv", "offset_at_edge"],
                      params={"cmp_offset": threshold})
    assert result["offset_uv"] == edge
    assert result["offset_at_edge"] == 1
    assert "offset search out of range" in log_of(tmp_path)


def test_offset_search_swapped_dout(library, tmp_path):
    # Every trial is dropped when dout is inverted, so the search ends at the low end of the span.
    result = run_deck("offset_standin.sp", tmp_path, ["offset_uv", "offset_at_edge"],
                      params={"cmp_offset": 23.5, "cmp_invert": 1})
    assert result["offset_uv"] == -2048
    assert result["offset_at_edge"] == 1
    assert "offset search out of range" in log_of(tmp_path)


def test_offset_lost_clock_edge(library, tmp_path):
    with pytest.raises(DeckError):
        run_deck("offset_standin.sp", tmp_path, ["offset_uv"], params={"t_lost": T_LOST})
    log = log_of(tmp_path)
    assert "clk edges were lost" in log
    assert not re.search(r"(?m)^offset_uv\s*=", log)


def test_offset_run_too_short(library, tmp_path):
    with pytest.raises(DeckError):
        run_deck("offset_standin.sp", tmp_path, ["offset_uv"], replace=[("tran 50n 23u", "tran 50n 20u")])
    log = log_of(tmp_path)
    assert "the run ends before the schedule" in log
    assert not re.search(r"(?m)^offset_uv\s*=", log)


def test_pixel_timing(library, tmp_path):
    edges = {
        "reset_rise": T_START + 19 * T_CLK,
        "reset_fall": T_START + 21 * T_CLK,
        "transfer_rise": T_START + T_CONV + 12 * T_CLK,
        "transfer_fall": T_START + T_CONV + 13 * T_CLK,
        "window_rise": T_START + T_CONV + 12 * T_CLK,
        "window_fall": T_START + T_CONV + 19 * T_CLK,
    }
    result = run_deck("offset_standin.sp", tmp_path, list(edges))
    for name, time in edges.items():
        assert result[name] == pytest.approx(time + EDGE_DELAY, abs=1e-9), name


# CHANNEL PATTERN

PATTERN = ["t_done", "error_count", "scored_count", "col_earlier", "col_before", "col_event", "col_after"]


def test_pattern_correct_answers(library, tmp_path):
    result = run_deck("pattern_ok.sp", tmp_path, PATTERN)
    assert result["error_count"] == pytest.approx(0, abs=0.01)
    assert result["scored_count"] == pytest.approx(100, abs=0.01)
    # The event takes the 300 uV slot of conversion 55, so 700 uV steps come either side of it.
    assert result["col_earlier"] == pytest.approx(300, abs=0.01)
    assert result["col_before"] == pytest.approx(700, abs=0.01)
    assert result["col_event"] == pytest.approx(20000, abs=0.01)
    assert result["col_after"] == pytest.approx(700, abs=0.01)
    assert result["t_done"] == pytest.approx(T_START + 105 * T_CONV, abs=5e-9)


def test_pattern_wrong_on_low_steps(library, tmp_path):
    # 49 of the 50 odd scored conversions hold 300 uV, and the event holds the 50th.
    result = run_deck("pattern_wrong.sp", tmp_path, PATTERN)
    assert result["error_count"] == pytest.approx(49, abs=0.01)
    assert result["col_event"] == pytest.approx(20000, abs=0.01)
    assert result["scored_count"] == pytest.approx(100, abs=0.01)


# WAKE-UP PATTERN

def run_wake_pattern(tmp_path, mode):
    codes = [f"col_run{k}" for k in range(6)]
    codes += [f"col_{kind}{k}" for k in range(3) for kind in ("wake", "score")]
    names = codes + ["gap_reset_min", "gap_reset_max", "gap_transfer_max", "gap_window_max",
                     "wake_window_rise", "wake_reset_rise", "wake_reset_fall",
                     "ref_min", "ref_max", "stat_max"]
    return run_deck("wake_pattern.sp", tmp_path, names, params={"mode_sel": mode})


def check_wake_pattern(result, first, reset_fall_cycle, gap_reset):
    # The conversion cut short by power-down is counted, so the pattern goes on with the other step.
    second = 1000 - first
    for k in range(6):
        assert result[f"col_run{k}"] == pytest.approx((first, second)[k % 2], abs=0.01), k
    for k in range(3):
        amplitude = (first, second)[k % 2]
        assert result[f"col_wake{k}"] == pytest.approx(amplitude, abs=0.01), k
        assert result[f"col_score{k}"] == pytest.approx(amplitude, abs=0.01), k

    assert result["gap_reset_min"] == pytest.approx(gap_reset, abs=0.01)
    assert result["gap_reset_max"] == pytest.approx(gap_reset, abs=0.01)
    assert result["gap_transfer_max"] == pytest.approx(0, abs=0.01)
    assert result["gap_window_max"] == pytest.approx(0, abs=0.01)

    t_wake = T_START + 26 * T_CONV + 7 * T_CLK
    edges = {
        "wake_reset_fall": t_wake + reset_fall_cycle * T_CLK,
        "wake_window_rise": t_wake + 12 * T_CLK,
        "wake_reset_rise": t_wake + 19 * T_CLK,
    }
    for name, time in edges.items():
        assert result[name] == pytest.approx(time + EDGE_DELAY, abs=1e-9), name

    assert result["ref_min"] == pytest.approx(500, abs=0.01)
    assert result["ref_max"] == pytest.approx(500, abs=0.01)
    assert result["stat_max"] == pytest.approx(0, abs=0.01)


def test_wake_pattern_across_power_down(library, tmp_path):
    # The pixel is held in reset through the power-down and released in cycle 1.
    check_wake_pattern(run_wake_pattern(tmp_path, 3), first=700, reset_fall_cycle=1, gap_reset=1)


def test_low_wake_pattern_across_power_down(library, tmp_path):
    # As the wake-up pattern, held in reset through the power-down, but starting on the low step.
    check_wake_pattern(run_wake_pattern(tmp_path, 7), first=300, reset_fall_cycle=1, gap_reset=1)


def test_unreset_wake_pattern_across_power_down(library, tmp_path):
    # The pixel is not reset from the power-down until cycles 19 and 20 of the first conversion.
    check_wake_pattern(run_wake_pattern(tmp_path, 6), first=300, reset_fall_cycle=21, gap_reset=0)


# FAILURES MUST SHOW

def test_missing_library_fails(library, tmp_path):
    with pytest.raises(DeckError):
        run_deck("offset_standin.sp", tmp_path, ["offset_uv"],
                 replace=[(str(LIBRARY), str(tmp_path / "absent" / "bench_ctl.so"))])


def test_garbled_deck_fails(library, tmp_path):
    with pytest.raises(DeckError):
        run_deck("offset_standin.sp", tmp_path, ["offset_uv"],
                 replace=[("standin.inc", "standin_absent.inc")])


def test_garbled_source_fails_build(tmp_path):
    (tmp_path / "bench").mkdir()
    shutil.copy(BUILD_SCRIPT, tmp_path / "bench")
    text = SOURCE.read_text().replace("endmodule", "")
    (tmp_path / "bench" / "bench_ctl.sv").write_text(text)
    proc = subprocess.run(["bash", "bench/build_bench_ctl.sh"], cwd=tmp_path,
                          env=dict(os.environ, HOME=str(tmp_path)),
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode != 0
    assert not (tmp_path / "build" / "bench_ctl" / "bench_ctl.so").exists()


# BENCH MODELS

def test_pixel_gain(tmp_path):
    names = [f"{side}_{k}" for k in range(1, 6) for side in ("before", "after")]
    result = run_deck("pixel_gain.sp", tmp_path, names)
    droop = result["before_1"] - result["after_1"]
    for k, amplitude in zip(range(2, 6), (300e-6, 700e-6, 4e-3, 20e-3)):
        step = result[f"before_{k}"] - result[f"after_{k}"] - droop
        assert step == pytest.approx(amplitude, rel=0.02), amplitude


def test_bias_source(tmp_path):
    result = run_deck("bias_source.sp", tmp_path, ["load_current", "open_level"])
    assert result["load_current"] == pytest.approx(1e-6, rel=0.02)
    assert result["open_level"] > 1.15


def test_ripple_source(tmp_path):
    names = ["off_before_pp", "off_after_pp", "high", "low", "ripple_pp", "rise_first", "rise_last",
             "rise_time", "fall_time"] + [f"phase_rise{k}" for k in range(8)]
    result = run_deck("ripple_source.sp", tmp_path, names)
    period = T_CONV / 43
    assert result["off_before_pp"] < 1e-6
    assert result["off_after_pp"] < 1e-6
    assert result["ripple_pp"] == pytest.approx(30e-3, rel=0.01)
    assert (result["high"] + result["low"]) / 2 == pytest.approx(1.2, abs=1e-4)
    assert (result["rise_last"] - result["rise_first"]) / 10 == pytest.approx(period, rel=1e-3)
    assert result["rise_time"] == pytest.approx(2e-9, abs=0.1e-9)
    assert result["fall_time"] == pytest.approx(2e-9, abs=0.1e-9)

    # Phase 0 rises through the middle on multiples of the period, and phase k k/8 of one later.
    for k in range(8):
        lag = (result[f"phase_rise{k}"] / period - k / 8 + 0.5) % 1 - 0.5
        assert lag == pytest.approx(0, abs=0.01), k
