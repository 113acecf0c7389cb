import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

GM = crossings.Limit("gm", "op.gm_ms", "mS", "", 19.125, 30.625)
Z_BACK = crossings.Limit("z_back", "zback.z10meg_ohm", "ohm", "", None, 100)
MARGIN = crossings.Limit("stability_fvf", "stability.pm_fvf_deg", "deg", "", 45, None)


def case(name):
    return os.path.join(CASES, name)


# judging

def test_margin_known_answers():
    assert crossings.margin(25.0, GM) == pytest.approx(5.625)
    assert crossings.margin(29.0, GM) == pytest.approx(1.625)
    assert crossings.margin(31.0, GM) == pytest.approx(-0.375)
    assert crossings.margin(18.0, GM) == pytest.approx(-1.125)
    assert crossings.margin(80.0, Z_BACK) == pytest.approx(20.0)
    assert crossings.margin(52.0, MARGIN) == pytest.approx(7.0)


def test_judge_each_side():
    assert crossings.judge(28.4, GM) == "met"
    assert crossings.judge(30.625, GM) == "met"
    assert crossings.judge(30.7, GM) == "missed"
    assert crossings.judge(19.0, GM) == "missed"
    assert crossings.judge(101.0, Z_BACK) == "missed"
    assert crossings.judge(-5.0, Z_BACK) == "met"
    assert crossings.judge(44.9, MARGIN) == "missed"
    assert crossings.judge(None, GM) == "failed"


def test_judge_rejects_what_is_not_a_figure():
    for value in ("28.4", math.nan, math.inf, True):
        with pytest.raises(crossings.CrossingError):
            crossings.judge(value, GM)
    with pytest.raises(crossings.CrossingError):
        crossings.margin(1.0, crossings.Limit("x", "b.x", "", ""))


# worst

def test_worst_in_both_orders():
    for figures in ({"a": 25.0, "b": 29.0}, {"b": 29.0, "a": 25.0}):
        assert crossings.worst(figures, GM) == ("b", 29.0)
    for figures in ({"a": 20.0, "b": 29.0}, {"b": 29.0, "a": 20.0}):
        assert crossings.worst(figures, GM) == ("a", 20.0)
    for figures in ({"a": 93.2, "b": 67.1}, {"b": 67.1, "a": 93.2}):
        assert crossings.worst(figures, Z_BACK) == ("a", 93.2)
    for figures in ({"a": 52.3, "b": 54.0}, {"b": 54.0, "a": 52.3}):
        assert crossings.worst(figures, MARGIN) == ("a", 52.3)


def test_worst_takes_a_failed_run_over_a_miss():
    for figures in ({"a": 31.0, "b": None}, {"b": None, "a": 31.0}):
        assert crossings.worst(figures, GM) == ("b", None)


def test_worst_of_nothing_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.worst({}, GM)


# limits

def test_load_limits_in_given_order():
    limits = crossings.load_limits(case("crossings.limits.toml"), ["z_back", "gm", "stability_fvf"])
    assert [limit.row for limit in limits] == ["z_back", "gm", "stability_fvf"]
    assert (limits[0].low, limits[0].high) == (None, 100.0)
    assert (limits[1].low, limits[1].high) == (19.125, 30.625)
    assert (limits[2].low, limits[2].high) == (45.0, None)
    assert limits[1].figure == "op.gm_ms"


def test_load_limits_fails_on_a_missing_row_or_limit(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.load_limits(case("crossings.limits.toml"), ["ripple"])
    with pytest.raises(crossings.CrossingError):
        crossings.load_limits(case("crossings.limits.toml"), ["nf_choke"])
    with pytest.raises(crossings.CrossingError):
        crossings.load_limits(str(tmp_path / "absent.toml"), ["gm"])


def test_load_limits_fails_on_garbled_files(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('[[spec]]\nname = "gm"\nfigure = "op.gm_ms"\nmax = "thirty"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.load_limits(str(path), ["gm"])
    path.write_text('[[spec]\nname = "gm"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.load_limits(str(path), ["gm"])


# values

def test_read_values_case():
    values = crossings.read_values(case("crossings_values.csv"))
    assert values[("gm", "ss_cold_low_1v98")] == pytest.approx(31.2)
    assert values[("rref", "track_tt_27c")] == pytest.approx(10.792919604)
    assert ("gm", "fs_typical") not in values


def test_read_values_fails_on_garbled_or_missing(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(case("crossings_values_garbled.csv"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(str(tmp_path / "absent.csv"))
    path = tmp_path / "headless.csv"
    path.write_text("gm,tt,24.56,mS,schematic\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(str(path))
    path.write_text("row,where,value,unit,netlist\ngm,tt\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(str(path))


def test_missing_corner_is_judged_failed():
    values = crossings.read_values(case("crossings_values.csv"))
    figures = {name: values.get(("gm", name)) for name in ("ss_cold_low_1v62", "fs_typical")}
    assert crossings.judge(figures["fs_typical"], GM) == "failed"
    assert crossings.worst(figures, GM) == ("fs_typical", None)


# run messages

def test_run_failures_keeps_errors_only():
    output = ("op tt: gm_ms=24.56, id_ma=1.654\n"
              "ramp tt: ngspice: Error: timestep too small; see build/x/run.log\n"
              "row gm, met on the schematic: 24.56 mS (at least 19.125) at tt\n"
              "other tt: ngspice: Error: elsewhere\n")
    failures = crossings.run_failures(output, ["op", "ramp"], ["tt"])
    assert failures == {("ramp", "tt"): "ngspice: Error: timestep too small; see build/x/run.log"}


# signoff runs

def test_simulate_passes_the_seed_and_raises_when_strict(tmp_path, monkeypatch):
    commands = []

    def refused(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 2, "", "signoff: no such bench\n")

    monkeypatch.setattr(crossings.subprocess, "run", refused)
    out = str(tmp_path / "run")
    values, failures = crossings.simulate("scratch.toml", ["op"], ["cold_fast"], out, 2,
                                          samples=5, seed=11)
    assert commands[0][commands[0].index("--seed") + 1] == "11"
    assert commands[0][commands[0].index("--corner") + 1] == "cold_fast"
    assert values == {}
    assert failures[("op", "cold_fast")] == "signoff sim exited with 2"
    with pytest.raises(crossings.CrossingError):
        crossings.simulate("scratch.toml", ["op"], ["cold_fast"], out, 2, strict=True)
    assert "--seed" not in commands[1]


# reference resistor

def test_reference_resistor_found_and_missing(tmp_path):
    path = tmp_path / "ref.spice"
    path.write_text(".subckt r a b\n"
                    "xrref ns vss vss sky130_fd_pr__res_high_po w=2.85 l=93.5 mult=1 m=1\n.ends\n")
    assert crossings.reference_resistor(str(path)) == \
        ("sky130_fd_pr__res_high_po", "w=2.85 l=93.5 mult=1 m=1")
    path.write_text(".subckt r a b\nxrother ns vss vss sky130_fd_pr__res_high_po w=2.85 l=9\n.ends\n")
    with pytest.raises(crossings.CrossingError):
        crossings.reference_resistor(str(path))
    path.write_text("xrref ns vss vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n")
    with pytest.raises(crossings.CrossingError):
        crossings.reference_resistor(str(path))
