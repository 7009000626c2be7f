import re

import pytest

from test_bench_ctl import DeckError, run_deck

FIGURES = ["bit_errors", "scored_conversions", "power_uw", "cm_latch_v", "gain1", "gain2", "gain3", "gain4",
           "event_shift_uv", "stage2_low_v"]


def score(tmp_path, **params):
    # A later .param wins, so the case's defaults are overridden on the same line.
    text_params = " ".join(f"{name}={value}" for name, value in params.items())
    result = run_deck("score_standin.sp", tmp_path, FIGURES,
                      replace=[(".param low_conv=50 low_cm=0.4 flip_conv=40", f".param low_conv=50 low_cm=0.4 flip_conv=40 {text_params}")])
    log = (tmp_path / "deck.log").read_text()
    bits = re.search(r"bits: ([01 ]+)", log)
    return result, bits.group(1).split() if bits else None


def figure_printed(tmp_path, name):
    return re.search(rf"(?m)^{name}\s*=", (tmp_path / "deck.log").read_text()) is not None


def test_known_answers(tmp_path):
    result, bits = score(tmp_path)
    assert result["bit_errors"] == 3
    assert result["scored_conversions"] == 100
    assert result["power_uw"] == pytest.approx(2.4, rel=0.01)
    assert result["cm_latch_v"] == pytest.approx(0.4, abs=1e-3)
    for stage, gain in enumerate([5, 8, 8.5, 6], 1):
        assert result[f"gain{stage}"] == pytest.approx(gain, rel=1e-3)

    # Scored conversions 5 to 104: 300 uV on odd conversions reads 0, the event in conversion 55
    # reads 1, and conversion 40 is flipped.
    expected = ["0" if conversion % 2 else "1" for conversion in range(5, 105)]
    expected[55 - 5] = "1"
    expected[40 - 5] = "1" if expected[40 - 5] == "0" else "0"
    assert bits == expected

    # No memory, and no dip below the source's resting level
    assert result["event_shift_uv"] == pytest.approx(0, abs=0.5)
    assert result["stage2_low_v"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("low_conv", [8, 100])
def test_lowest_common_mode_early_and_late(tmp_path, low_conv):
    result, _ = score(tmp_path, low_conv=low_conv, low_cm=0.55)
    assert result["cm_latch_v"] == pytest.approx(0.55, abs=1e-3)


def test_missing_done_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck("score_standin.sp", tmp_path, FIGURES,
                 replace=[("vdone st3_a 0 pwl(", "vdone st3_a 0 0\n* pwl(")])


# EVENT MEMORY

@pytest.mark.parametrize("gain_o2", [40e-6, -25e-6])
@pytest.mark.parametrize("memory_uv", [140, -60])
def test_event_shift_known_memory(tmp_path, gain_o2, memory_uv):
    result, _ = score(tmp_path, gain_o2=gain_o2, memory_uv=memory_uv)
    assert result["event_shift_uv"] == pytest.approx(memory_uv, abs=0.5)


def test_event_not_found_fails(tmp_path):
    with pytest.raises(DeckError):
        score(tmp_path, event_conv=57, memory_uv=140)
    assert "not the 20 mV event" in (tmp_path / "deck.log").read_text()
    assert not figure_printed(tmp_path, "event_shift_uv")
    assert figure_printed(tmp_path, "stage2_low_v")


def test_missing_stage2_outputs_fail(tmp_path):
    with pytest.raises(DeckError):
        run_deck("score_standin.sp", tmp_path, FIGURES,
                 replace=[("bo2p o2p 0", "bo2p o2p_absent 0"), ("bo2n o2n 0", "bo2n o2n_absent 0")])
    assert "conversion 53 cannot be read for the event memory" in (tmp_path / "deck.log").read_text()
    assert not figure_printed(tmp_path, "event_shift_uv")
    assert figure_printed(tmp_path, "stage2_low_v")


def test_flat_stage2_fails(tmp_path):
    with pytest.raises(DeckError):
        score(tmp_path, gain_o2=0)
    assert "give no stage-2 slope" in (tmp_path / "deck.log").read_text()
    assert not figure_printed(tmp_path, "event_shift_uv")


# STAGE-2 LOW LEVEL

@pytest.mark.parametrize("g2p_low, source_low, lowest", [(-0.09, 0.03, -0.09), (0.07, -0.04, -0.04)])
def test_stage2_low_gate_and_source(tmp_path, g2p_low, source_low, lowest):
    result, _ = score(tmp_path, g2p_low=g2p_low, g2p_conv=30, g2p_cycle=17,
                      source_low=source_low, source_conv=71, source_cycle=20)
    assert result["stage2_low_v"] == pytest.approx(lowest, abs=1e-4)


def test_stage2_low_negative_gate(tmp_path):
    result, _ = score(tmp_path, g2n_low=-0.12, g2n_conv=64, g2n_cycle=19, source_low=0.05, source_conv=64)
    assert result["stage2_low_v"] == pytest.approx(-0.12, abs=1e-4)


@pytest.mark.parametrize("conv, cycle", [(5, 16), (104, 21), (5, 21), (104, 16)])
def test_stage2_low_window_edges(tmp_path, conv, cycle):
    result, _ = score(tmp_path, g2p_low=-0.2, g2p_conv=conv, g2p_cycle=cycle, source_low=0.1, source_conv=50)
    assert result["stage2_low_v"] == pytest.approx(-0.2, abs=1e-4)


@pytest.mark.parametrize("conv, cycle", [(40, 15), (40, 22), (4, 18), (105, 18)])
def test_stage2_low_outside_window_ignored(tmp_path, conv, cycle):
    # The deeper dip falls in cycle 15 or 22, or in a warm-up or unscored conversion.
    result, _ = score(tmp_path, g2p_low=-0.2, g2p_conv=conv, g2p_cycle=cycle, source_low=0.1, source_conv=50)
    assert result["stage2_low_v"] == pytest.approx(0.1, abs=1e-4)


def test_missing_source_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck("score_standin.sp", tmp_path, FIGURES, replace=[("bs s 0", "bs s_absent 0")])
    assert "cannot be read in 100 scored conversions" in (tmp_path / "deck.log").read_text()
    assert not figure_printed(tmp_path, "stage2_low_v")
    assert figure_printed(tmp_path, "event_shift_uv")
