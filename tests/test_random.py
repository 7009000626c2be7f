import math
import re

import pytest

from test_bench_ctl import DeckError, library, run_deck  # noqa: F401

SEED = 0x9E3779B9
BOUNDS = [math.floor(2**32 * sum(math.exp(-1) / math.factorial(j) for j in range(k + 1))) for k in range(9)]


def electrons_due(conversions):
    """Electrons of conversions 0 to conversions - 1; conversion 0 starts dark."""
    state, counts = SEED, [0]
    for _ in range(1, conversions):
        state = (state * 1664525 + 1013904223) % 2**32
        counts.append(sum(state >= bound for bound in BOUNDS))
    return counts


def printed(log, label):
    match = re.search(rf"(?m)^{label}: ([0-9 ]+)$", log)
    return [int(word) for word in match.group(1).split()] if match else None


def test_reference_draws_are_poisson():
    counts = electrons_due(200001)[1:]
    assert counts.count(0) / len(counts) == pytest.approx(math.exp(-1), abs=0.005)
    assert sum(counts) / len(counts) == pytest.approx(1, abs=0.01)


def test_sequence_scored_against_its_electrons(library, tmp_path):
    result = run_deck("random_standin.sp", tmp_path, ["bit_errors", "scored_conversions"])
    log = (tmp_path / "deck.log").read_text()
    electrons = printed(log, "electrons")
    bits = printed(log, "bits")

    # Scored conversions 5 to 104, drawn from the fixed seed.
    assert electrons == electrons_due(105)[5:]
    assert bits == [int(count >= 1) for count in electrons]
    assert 0 < bits.count(0) < 100
    assert result["bit_errors"] == 0
    assert result["scored_conversions"] == 100


def test_single_electrons_missed(library, tmp_path):
    # A threshold of 1000 uV over the reference reads one electron (500 uV over it) as 0 and two as 1.
    result = run_deck("random_standin.sp", tmp_path, ["bit_errors", "scored_conversions"],
                      params={"cmp_offset": 1000.5})
    electrons = electrons_due(105)[5:]
    assert electrons.count(1) > 10
    assert result["bit_errors"] == electrons.count(1)
    assert result["scored_conversions"] == 100


def test_swapped_dout(library, tmp_path):
    result = run_deck("random_standin.sp", tmp_path, ["bit_errors"], params={"cmp_invert": 1})
    assert result["bit_errors"] == 100


def test_lost_clock_edge(library, tmp_path):
    t_lost = 4 * 40.69e-9 + 50 * 32 * 40.69e-9 + 10.75 * 40.69e-9
    with pytest.raises(DeckError):
        run_deck("random_standin.sp", tmp_path, ["bit_errors"], params={"t_lost": t_lost})
    log = (tmp_path / "deck.log").read_text()
    assert "clk edges were lost" in log
    assert not re.search(r"(?m)^bit_errors\s*=", log)


def test_long_run_empty_share(library, tmp_path):
    result = run_deck("random_long.sp", tmp_path, ["empty_conversions", "electron_total"])
    electrons = electrons_due(2001)[1:]
    assert result["empty_conversions"] == electrons.count(0)
    assert result["electron_total"] == sum(electrons)
    assert result["empty_conversions"] / 2000 == pytest.approx(math.exp(-1), abs=0.03)
    assert result["electron_total"] / 2000 == pytest.approx(1, abs=0.06)
