import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import linearity  # noqa: E402


def side(iip3, tone_slope=1.0, product_slope=3.0):
    return {"iip3_dbm": iip3, "tone_slope": tone_slope, "product_slope": product_slope}


def result(lower, upper, gate=0.5e-6):
    sides = [lower, upper]
    return {"sides": sides, "worst": min(sides, key=lambda entry: entry["iip3_dbm"]),
            "records": [{"gate_beat_v": gate}, {"gate_beat_v": gate / 2}]}


def feeds(active, passive):
    labels = [label for _, _, label in linearity.FEEDS]
    return {labels[0]: {2e6: result(side(active), side(active + 1))},
            labels[1]: {2e6: result(side(passive), side(passive + 1))}}


def test_slopes_hold_on_both_sides():
    assert linearity.slopes_hold(result(side(-8.0), side(-7.0)))
    assert not linearity.slopes_hold(result(side(-8.0, product_slope=2.5), side(-7.0)))
    assert not linearity.slopes_hold(result(side(-8.0), side(-7.0, product_slope=3.4)))
    assert not linearity.slopes_hold(result(side(-8.0, tone_slope=0.85), side(-7.0)))


def test_finding_names_the_better_feed_in_both_orders():
    text = " ".join(linearity.finding(feeds(-6.0, -9.0)))
    assert "-6.00 dBm with kembias" in text and "+3.00 dB apart" in text
    assert "in favour of kembias" in text
    text = " ".join(linearity.finding(feeds(-9.0, -6.0)))
    assert "-3.00 dB apart" in text
    assert "in favour of the passive feed" in text


def test_finding_of_equal_feeds():
    text = " ".join(linearity.finding(feeds(-8.60, -8.62)))
    assert "at most 0.02 dB" in text
    assert "under 0.5 µV" in text
    assert "in favour" not in text
    assert "less than 0.01 dB" in " ".join(linearity.finding(feeds(-8.600, -8.605)))


def test_results_of_a_missing_run_fail(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.results_of(str(tmp_path))
