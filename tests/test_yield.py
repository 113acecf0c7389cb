import importlib
import os
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import crossings  # noqa: E402

yield_ = importlib.import_module("yield")

CASES = os.path.join(os.path.dirname(__file__), "cases")
GM = crossings.Limit("gm_mismatch_crossings", "op.gm_ms", "mS", "", 19.125, 30.625)


def case(name):
    return os.path.join(CASES, name)


def test_population_takes_one_row_at_one_corner_in_sample_order():
    values = crossings.read_values(case("yield_values.csv"))
    assert yield_.population(values, "gm_mismatch_crossings", "cold_fast") == [
        28.0, 29.0, 30.7, 28.8, 27.5]
    assert yield_.population(values, "gm_mismatch_crossings", "hot_slow") == [
        21.0, 19.0, 22.0, 20.5, 21.5]
    assert yield_.population(values, "gm_mismatch_crossings", "tt") == []


def test_summary_known_answer():
    figures = [28.0, 29.0, 30.7, 28.8, 27.5]
    result = yield_.summary(figures, GM)
    assert result["samples"] == 5
    assert result["mean"] == pytest.approx(28.8)
    assert result["sigma_pct"] == pytest.approx(100 * statistics.stdev(figures) / 28.8)
    assert result["sigma_pct"] == pytest.approx(4.2455, abs=1e-3)
    assert result["least"] == 27.5
    assert result["largest"] == 30.7
    assert (result["below"], result["above"]) == (0, 1)


def test_summary_counts_each_side_in_both_orders():
    low_first = yield_.summary([19.0, 21.0, 31.0], GM)
    high_first = yield_.summary([31.0, 21.0, 19.0], GM)
    for result in (low_first, high_first):
        assert (result["below"], result["above"]) == (1, 1)
        assert result["least"] == 19.0
        assert result["largest"] == 31.0
    on_the_limits = yield_.summary([19.125, 30.625], GM)
    assert (on_the_limits["below"], on_the_limits["above"]) == (0, 0)


def test_summary_refuses_too_few_or_garbled_figures():
    with pytest.raises(yield_.YieldError):
        yield_.summary([28.0], GM)
    with pytest.raises(yield_.YieldError):
        yield_.summary([28.0, float("nan")], GM)
    with pytest.raises(yield_.YieldError):
        yield_.summary([28.0, "29.0"], GM)


def test_summary_line_names_the_window():
    result = yield_.summary([28.0, 29.0, 30.7, 28.8, 27.5], GM)
    text = yield_.line("cold_fast", result, GM)
    assert "5 samples" in text
    assert "19.125 to 30.625" in text
    assert "1 outside" in text
