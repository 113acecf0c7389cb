import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import kembias as model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BOLTZMANN = 1.380649e-23
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                   "continuous")


def case(name):
    return os.path.join(CASES, name)


# gate density

def test_rc_filter_noise():
    # a resistor's noise current into R parallel C gives 4kTR / (1 + (wRC)^2)
    resistance, capacitance, temperature = 100e3, 10e-12, 300.0
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.array([corner / 10, corner, corner * 10])
    current = 4 * BOLTZMANN * temperature / resistance * np.ones(3)
    impedance = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    density = model.gate_density({"r": current}, {"r": np.abs(impedance) ** 2})["r"]
    expected = 4 * BOLTZMANN * temperature * resistance \
        / (1 + (frequency / corner) ** 2)
    assert density == pytest.approx(expected, rel=1e-12)
    assert density[1] == pytest.approx(expected[0] / 2 * (1 + 0.01), rel=1e-12)


def test_gain_of_a_test_resistor_across_the_rc_filter():
    # a test resistor across R parallel C puts S_t |Z|^2 at the node, so G is |Z|^2
    resistance, capacitance, temperature = 100e3, 10e-12, 300.0
    frequency = np.array([1e4, 1e5, 1e6])
    impedance = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    own = 4 * BOLTZMANN * temperature / model.TEST_OHM
    gain = model.squared_transfer(own * np.abs(impedance) ** 2, own)
    assert gain == pytest.approx(np.abs(impedance) ** 2, rel=1e-12)
    assert gain[0] == pytest.approx(resistance ** 2 / (1 + (2 * math.pi * 1e4 * 1e-6) ** 2))


def test_gain_refuses_a_silent_or_negative_test_resistor():
    with pytest.raises(model.ModelError):
        model.squared_transfer(np.array([1.0]), 0.0)
    with pytest.raises(model.ModelError):
        model.squared_transfer(np.array([1.0]), np.array([-1.0]))
    with pytest.raises(model.ModelError):
        model.squared_transfer(np.array([-1.0]), 1.0)


def test_gate_density_weights_each_device_by_its_gain():
    ones = np.ones(2)
    density = model.gate_density({"a": ones, "b": 2 * ones}, {"a": 3 * ones, "b": ones})
    assert density["a"] == pytest.approx([3, 3])
    assert density["b"] == pytest.approx([2, 2])


def test_gate_density_refuses_negative_density_or_gain():
    with pytest.raises(model.ModelError):
        model.gate_density({"d": np.array([-1.0])}, {"d": np.array([1.0])})
    with pytest.raises(model.ModelError):
        model.gate_density({"d": np.array([1.0])}, {"d": np.array([-1.0])})


def test_op_voltages_leave_branch_currents_out():
    data = {"v(supply)": np.array([1.8]), "supply": np.array([1.8]),
            "i(vown)": np.array([3e-4]), "vown": np.array([3e-4]),
            "xdut.vn": np.array([0.8 + 0j]), "m.x1#body": np.array([0.1])}
    assert model.op_voltages(data) == {"supply": 1.8, "xdut.vn": 0.8}
    assert model.nodeset_lines({"xdut.vn": 0.8}) == [".nodeset v(xdut.vn)=0.8"]
    with pytest.raises(model.ModelError):
        model.nodeset_lines({})


def test_at_frequency_on_log_axis():
    frequency = np.array([1e4, 1e5, 1e6])
    assert model.at_frequency(frequency, [1.0, 2.0, 3.0], 1e5) == pytest.approx(2.0)
    assert model.at_frequency(frequency, [1.0, 2.0, 3.0], math.sqrt(1e4 * 1e5)) \
        == pytest.approx(1.5)
    with pytest.raises(model.ModelError):
        model.at_frequency(frequency, [1.0, 2.0, 3.0], 2e6)


# shares

def test_shares_largest_first_in_both_orders():
    for contributions in ({"a": 1.0, "b": 3.0}, {"b": 3.0, "a": 1.0}):
        ranked = model.shares(contributions)
        assert ranked[0] == ("b", pytest.approx(0.75))
        assert ranked[1] == ("a", pytest.approx(0.25))


def test_shares_of_nothing_fail():
    with pytest.raises(model.ModelError):
        model.shares({"a": 0.0})


def test_in_phase_shares_add_to_one():
    parts = {"x": 1 + 1j, "y": 2 - 1j}
    total = parts["x"] + parts["y"]
    result = model.in_phase_shares(parts, total)
    assert sum(result.values()) == pytest.approx(1.0)
    assert result["x"] == pytest.approx(((1 + 1j) * np.conj(total)).real / abs(total) ** 2)


# cold end

def test_decoupling_known_answer_and_round_trip():
    omega = 1e9
    cdec = 1 / (omega * 10)
    z_end, e_end = model.with_decoupling(10.0, 1.0, cdec, omega)
    assert z_end == pytest.approx(5 - 5j)
    assert e_end == pytest.approx(1 / (1 + 1j))
    z_back, e_back = model.without_decoupling(z_end, e_end, cdec, omega)
    assert z_back == pytest.approx(10.0)
    assert e_back == pytest.approx(1.0)


def test_added_noise_figure():
    assert model.added_noise_figure_db(2.0, 2.0) == pytest.approx(10 * math.log10(2))
    assert model.added_noise_figure_db(0.0, 1.5) == 0.0
    with pytest.raises(model.ModelError):
        model.added_noise_figure_db(1.0, 0.5)
    with pytest.raises(model.ModelError):
        model.added_noise_figure_db(-1.0, 2.0)


# mismatch

def test_pelgrom_sigma_of_a_typed_case():
    constants = model.kit_constants(case("model_global.spice"))
    nfet = model.subcircuit_text(case("model_devices.spice"), "sky130_fd_pr__nfet_01v8")
    one = model.threshold_sigma(nfet, constants, 5, 0.15, 1)
    assert one == pytest.approx(4e-3 / math.sqrt(0.75) * (0.008 * 8 / 0.15 + 0.992), rel=1e-9)
    assert model.threshold_sigma(nfet, constants, 5, 0.15, 4) == pytest.approx(one / 2)
    pfet = model.subcircuit_text(case("model_devices.spice"), "sky130_fd_pr__pfet_01v8_lvt")
    assert model.threshold_sigma(pfet, constants, 16, 4, 2) == pytest.approx(1e-2 / math.sqrt(128))


def test_pelgrom_sigma_of_the_kit():
    # one finger of the lna device has sigma(vt) of 5.99 mv in the kit's continuous models
    constants = model.kit_constants(os.path.join(KIT, "models_global.spice"))
    nfet = model.subcircuit_text(os.path.join(KIT, "models_fet.spice"), "sky130_fd_pr__nfet_01v8")
    assert model.threshold_sigma(nfet, constants, 5, 0.15, 1) == pytest.approx(5.99e-3, rel=2e-3)


def test_resistor_sigmas_of_a_typed_case():
    constants = model.kit_constants(case("model_global.spice"))
    resistor = model.subcircuit_text(case("model_devices.spice"), "sky130_fd_pr__res_high_po")
    body, head = model.resistor_sigmas(resistor, constants, 0.69, 10, 1)
    assert body == pytest.approx(0.02 / math.sqrt(6.9))
    assert head == pytest.approx(0.06 / math.sqrt(0.69))


def test_missing_kit_text_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.kit_constants(str(tmp_path / "absent.spice"))
    with pytest.raises(model.ModelError):
        model.subcircuit_text(case("model_devices.spice"), "sky130_fd_pr__nokit")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(model.ModelError):
        model.kit_constants(str(empty))


def test_evaluate_refuses_what_it_cannot_read():
    assert model.evaluate("2*x+sqrt(y)", {"x": 1.5, "y": 4.0}) == pytest.approx(5.0)
    with pytest.raises(model.ModelError):
        model.evaluate("open('x')", {})


def test_population_spread_and_curvature():
    values = model.population(10.0, [2.0], [0.0], [0.5], 200000, 1)
    assert values.mean() == pytest.approx(10.0, abs=0.01)
    assert values.std() == pytest.approx(1.0, rel=0.01)
    curved = model.population(10.0, [0.0], [4.0], [0.5], 200000, 1)
    assert curved.mean() == pytest.approx(10.0 + 4.0 * 0.25, rel=1e-3)
    assert np.all(curved >= 10.0)
    with pytest.raises(model.ModelError):
        model.population(1.0, [1.0, 2.0], [0.0], [1.0, 1.0], 10, 1)


def test_largest_of_30_normal_draws():
    # the expected largest of 30 standard normal draws is 2.0427
    assert model.expected_largest_normal(30) == pytest.approx(2.0427, abs=1e-3)
    draws = np.random.default_rng(7).standard_normal(30 * 20000)
    extremes = model.extremes_of(draws, 30)
    assert extremes["largest"] == pytest.approx(2.0427, abs=0.01)
    assert extremes["smallest"] == pytest.approx(-2.0427, abs=0.01)
    # and its standard deviation is 0.496
    assert extremes["largest_spread"] == pytest.approx(0.496, abs=0.01)


def test_extremes_in_both_orders():
    rising = np.arange(60.0)
    falling = rising[::-1].copy()
    for values in (rising, falling):
        extremes = model.extremes_of(values, 30)
        assert sorted([extremes["largest"], extremes["smallest"]]) \
            == pytest.approx([15.0, 44.0])
        assert extremes["largest"] > extremes["smallest"]
    with pytest.raises(model.ModelError):
        model.extremes_of(np.arange(40.0), 30)


# headers

def test_header_settings_and_typical_variant():
    with open(case("model_header.spice")) as handle:
        text = handle.read()
    settings = model.header_settings(text)
    assert settings == {"process": "ff", "resistors": "low", "capacitors": "low",
                        "rescap": "res_low__cap_low", "temperature": "0", "supply": "1.98"}
    typical = model.typical_settings()
    variant = model.header_variant(text, typical)
    assert model.header_settings(variant) == typical
    assert "corners/tt/specialized_cells.spice" in variant
    assert "res_typical__cap_typical__lin.spice" in variant
    moved = model.header_variant(text, dict(typical, process="ff"))
    assert model.header_settings(moved)["process"] == "ff"
    assert model.header_settings(moved)["resistors"] == "nom"


def test_garbled_header_fails():
    with open(case("model_header.spice")) as handle:
        text = handle.read()
    with pytest.raises(model.ModelError):
        model.header_settings(text.replace(".temp 0", ""))
    with pytest.raises(model.ModelError):
        model.header_settings(text + ".temp 85\n")


# netlists and run output

def test_flatten_names_nets_from_the_top():
    subcircuits = model.read_subcircuits([case("model_netlist.spice")])
    devices = {device[0]: device for device in
               model.flatten(subcircuits, "top", ["vdd", "0", "out"], "xdut", keep=("string",))}
    assert devices["xdut.xr"][2] == ["xdut.mid", "out", "0"]
    assert devices["xdut.xr"][3]["l"] == "10"
    assert devices["xdut.xa.xm"][2] == ["xdut.mid", "xdut.xa.g", "0", "0"]
    assert devices["xdut.xa.xs"][1] == "string"
    fingers = {device[0] for device in
               model.flatten(subcircuits, "top", ["vdd", "0", "out"], "xdut", keep=())}
    assert {"xdut.xa.xs.xf1", "xdut.xa.xs.xf2"} <= fingers


def test_flatten_refuses_a_wrong_port_count():
    subcircuits = model.read_subcircuits([case("model_netlist.spice")])
    with pytest.raises(model.ModelError):
        model.flatten(subcircuits, "top", ["vdd", "0"], "xdut")


def test_extracted_net_names():
    assert model.extracted_net("xdut.xcore.xbuf.sl") == "xdut.xcore.xbuf_sl"
    assert model.extracted_net("xdut.xcore.xref.xnc.n3") == "xdut.xcore.xref_xnc_n3"
    assert model.extracted_net("xdut.xcore.fg") == "xdut.xcore.fg"
    assert model.extracted_net("xdut.ird") == "xdut.ird"


def test_noise_terminals():
    assert model.noise_terminals("sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"]) == ("d", "s")
    assert model.noise_terminals("sky130_fd_pr__res_high_po", ["a", "b", "0"]) == ("a", "b")
    assert model.noise_terminals("sky130_fd_pr__cap_mim_m3_1", ["a", "0"]) is None


def test_read_prints():
    text = "gm0 = 2.4607e-02\nnoise\n base3 = -1.5e-03 \n"
    assert model.read_prints(text, ["gm0", "base3"]) == {"gm0": 2.4607e-02, "base3": -1.5e-03}
    with pytest.raises(model.ModelError):
        model.read_prints(text, ["gm0", "base4"])
    with pytest.raises(model.ModelError):
        model.read_prints("gm0 = 2.4e-02x\n", ["gm0"])
    with pytest.raises(model.ModelError):
        model.read_prints("gm0 = nan\n", ["gm0"])


def test_node_voltages_missing_node_fails():
    data = {"xdut.ird": np.array([1.0])}
    assert model.node_voltages(data, ["xdut.ird", "0"]) == {"xdut.ird": 1.0, "0": 0.0}
    with pytest.raises(model.ModelError):
        model.node_voltages(data, ["xdut.vgf"])


def test_corner_needs_its_files(tmp_path):
    with pytest.raises(model.ModelError):
        model.Corner(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def test_main_without_signoff_settings_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1


# running ngspice

def fake_ngspice(folder, script):
    """A stand-in ngspice on PATH that runs a shell script in place of the deck."""
    path = os.path.join(folder, "bin")
    os.makedirs(path)
    with open(os.path.join(path, "ngspice"), "w") as handle:
        handle.write("#!/bin/sh\n" + script)
    os.chmod(os.path.join(path, "ngspice"), 0o755)
    return path


def test_ngspice_reads_figures_from_stdout_alone(tmp_path, monkeypatch):
    # the note on stderr comes before the figure's line ends, as unbuffered notes do
    script = ("printf 'gm = 2.4'\nprintf 'Note: Starting dynamic gmin stepping\\n' >&2\n"
              "printf '59e-02\\nid = -1.5e-3\\n'\n")
    monkeypatch.setenv("PATH", fake_ngspice(str(tmp_path), script) + os.pathsep + os.environ["PATH"])
    text = model.ngspice(str(tmp_path), str(tmp_path / "deck.sp"))
    assert model.read_prints(text, ["gm", "id"]) == {"gm": pytest.approx(0.02459), "id": -1.5e-3}
    assert "gmin" in (tmp_path / "deck.err").read_text()


def test_ngspice_fails_on_an_error_in_either_stream(tmp_path, monkeypatch):
    script = "echo 'gm = 1'\necho 'Error: no such vector xyz' >&2\n"
    monkeypatch.setenv("PATH", fake_ngspice(str(tmp_path), script) + os.pathsep + os.environ["PATH"])
    with pytest.raises(model.ModelError):
        model.ngspice(str(tmp_path), str(tmp_path / "deck.sp"))


def test_ngspice_fails_on_its_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(str(tmp_path), "echo 'gm = 1'\nexit 1\n")
                       + os.pathsep + os.environ["PATH"])
    with pytest.raises(model.ModelError):
        model.ngspice(str(tmp_path), str(tmp_path / "deck.sp"))


def test_read_prints_refuses_a_garbled_figure():
    with pytest.raises(model.ModelError):
        model.read_prints("up68 = 2.48480Note: Starting dynamic gmin stepping\n", ["up68"])
