import re

import pytest

from test_bench_ctl import DeckError, run_deck

FIGURES = ["bit_errors", "scored_conversions", "power_uw", "cm_latch_v", "gain1", "gain2", "gain3", "gain4"]


def score(tmp_path, **params):
    # A later .param wins, so the case's defaults are overridden on the same line.
    text_params = " ".join(f"{name}={value}" for name, value in params.items())
    result = run_deck("score_standin.sp", tmp_path, FIGURES,
                      replace=[(".param low_conv=50 low_cm=0.4 flip_conv=40", f".param low_conv=50 low_cm=0.4 flip_conv=40 {text_params}")])
    log = (tmp_path / "deck.log").read_text()
    bits = re.search(r"bits: ([01 ]+)", log)
    return result, bits.group(1).split() if bits else None


def test_known_answers(tmp_path):
    result, bits = score(tmp_path)
    assert result["bit_errors"] == 3
    assert result["scored_conversions"] == 100
    assert result["power_uw"] == pytest.approx(2.4, rel=0.01)
    assert result["cm_latch_v"] == pytest.approx(0.4, abs=1e-3)
    for stage, gain in enumerate([5, 8, 8.5, 6], 1):
        assert result[f"gain{stage}"] == pytest.approx(gain, rel=1e-3)

    # Scored conversions 5 to 104: 300 uV on odd conversions reads 0, and conversion 40 is flipped.
    expected = ["0" if conversion % 2 else "1" for conversion in range(5, 105)]
    expected[40 - 5] = "1" if expected[40 - 5] == "0" else "0"
    assert bits == expected


@pytest.mark.parametrize("low_conv", [8, 100])
def test_lowest_common_mode_early_and_late(tmp_path, low_conv):
    result, _ = score(tmp_path, low_conv=low_conv, low_cm=0.55)
    assert result["cm_latch_v"] == pytest.approx(0.55, abs=1e-3)


def test_missing_done_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck("score_standin.sp", tmp_path, FIGURES,
                 replace=[("vdone st3_a 0 pwl(", "vdone st3_a 0 0\n* pwl(")])
