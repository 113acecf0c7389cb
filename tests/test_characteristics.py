import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import characteristics  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def values():
    return characteristics.read_values(os.path.join(CASES, "characteristics_values.csv"))


def test_read_values_places_samples_and_statistics():
    read = values()
    assert read["gm"] == [("tt", None, 24.5), ("slow", None, 21.0), ("fast", None, 28.0)]
    assert read["gm_mismatch"][1] == ("tt", 2, 23.0)
    assert read["gm_sigma"] == [("tt", None, 0.035)]


def test_summary_least_typical_greatest():
    least, typical, greatest, corners = characteristics.summary({"name": "gm"}, values())
    assert (least, typical, greatest) == (21.0, 24.5, 28.0)
    assert corners == ["tt", "slow", "fast"]


def test_summary_in_both_orders():
    forward = {"gm": [("tt", None, 1.0), ("slow", None, 3.0)]}
    backward = {"gm": [("slow", None, 3.0), ("tt", None, 1.0)]}
    for read in (forward, backward):
        least, typical, greatest, _ = characteristics.summary({"name": "gm"}, read)
        assert (least, typical, greatest) == (1.0, 1.0, 3.0)


def test_summary_of_samples_alone_takes_the_tt_mean():
    least, typical, greatest, _ = characteristics.summary({"name": "gm_mismatch"}, values())
    assert (least, typical, greatest) == (20.0, 24.0, 25.0)


def test_summary_of_a_missing_row_is_none():
    assert characteristics.summary({"name": "absent"}, values()) is None


@pytest.mark.parametrize("line", [
    "gm,nowhere,1.0,mS,schematic",
    "gm,tt sample x,1.0,mS,schematic",
    "gm,tt,abc,mS,schematic",
    "gm,tt,nan,mS,schematic",
    "gm,tt",
])
def test_garbled_values_fail(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.read_values(str(path))


def test_missing_values_fail(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.read_values(str(tmp_path / "absent.csv"))
    headless = tmp_path / "headless.csv"
    headless.write_text("gm,tt,1.0,mS,schematic\n")
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.read_values(str(headless))


def test_status_reads_the_report():
    report = {"checks": {"spec": {
        "items": [{"name": "gm", "status": "pass"},
                  {"name": "gm_mismatch_crossings", "status": "fail", "pending": "out of reach"},
                  {"name": "ripple", "status": "fail"}],
        "notes": ["stretch row gm_stretch, missed on the schematic: 21.5 mS",
                  "stretch row nf_choke, measured on the schematic: 0.08 dB"]}}}
    assert characteristics.status({"name": "gm"}, report) == "met"
    assert characteristics.status({"name": "gm_mismatch_crossings"}, report) == "missed, pending"
    assert characteristics.status({"name": "ripple"}, report) == "missed"
    assert characteristics.status({"name": "gm_stretch", "stretch": True, "min": 1},
                                  report) == "stretch, missed"
    assert characteristics.status({"name": "nf_choke", "stretch": True}, report) == "reported"
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.status({"name": "absent"}, report)


def test_limit_text():
    assert characteristics.limit_text({"min": 19.125, "max": 30.625}) == "19.125 to 30.625"
    assert characteristics.limit_text({"max": 0.05}) == "at most 0.05"
    assert characteristics.limit_text({"min": 45}) == "at least 45"
    assert characteristics.limit_text({}) == "reported"
