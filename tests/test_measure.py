import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# raw reader

def test_read_raw_real_case():
    data = measure.read_raw(case("noise_rf.raw"))
    assert data["frequency"][0] == pytest.approx(2.4e9)
    assert data["onoise_rport"][0] == pytest.approx(2e-9)


def test_read_raw_complex(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(
        "Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(va)\tvoltage\nValues:\n"
        " 0\t1.0e+00,0.0e+00\n\t2.0e+00,-3.0e+00\n"
        " 1\t1.0e+01,0.0e+00\n\t4.0e+00,5.0e+00\n")
    data = measure.read_raw(str(path))
    assert data["va"][1] == complex(4, 5)
    assert data["v(va)"][0] == complex(2, -3)


def test_read_raw_truncated_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_raw(case("noise_rf_truncated.raw"))


def test_read_raw_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "absent.raw"))


def test_read_raw_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text(
        "Title: t\nPlotname: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\tnonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


# noise bookkeeping

def test_device_totals_drop_parts():
    data = measure.read_raw(case("noise_rf.raw"))
    totals = measure.device_totals(data.keys())
    assert sorted(totals) == sorted([
        "onoise.m.xdut.xcore.xbuf.xf.msky130_fd_pr__nfet_03v3_nvt",
        "onoise_r.xdut.xcore.xbuf.xriso.rsky130_fd_pr__res_generic_po",
        "onoise_r.xlna.rchoke",
        "onoise_rport",
    ])


def test_noise_power_by_instance():
    data = measure.read_raw(case("noise_rf.raw"))
    assert measure.noise_power(data, "xdut.")[0] == pytest.approx(0.3e-9 ** 2 + 0.4e-9 ** 2)
    assert measure.noise_power(data, "xlna.rchoke")[0] == pytest.approx(0.5e-9 ** 2)
    with pytest.raises(measure.MeasureError):
        measure.noise_power(data, "xnothing.")


def test_added_noise_figure():
    assert measure.added_noise_figure_db(2.0, 1.0) == pytest.approx(10 * math.log10(2))
    assert measure.added_noise_figure_db(4.0, 1.0) == pytest.approx(10 * math.log10(4 / 3))
    with pytest.raises(measure.MeasureError):
        measure.added_noise_figure_db(1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.added_noise_figure_db(1.0, -0.1)


def test_bench_noise_rf_case():
    figures = measure.bench_noise_rf(CASES)
    total = 2.121320343559643e-09 ** 2
    chain = 0.3e-9 ** 2 + 0.4e-9 ** 2
    choke = 0.5e-9 ** 2
    assert figures["nf_added_db"] == pytest.approx(10 * math.log10(total / (total - chain)))
    assert figures["nf_choke_db"] == pytest.approx(10 * math.log10(total / (total - choke)))
    assert figures["nf_db"] == pytest.approx(10 * math.log10(total / 4e-18))


# band integral

def test_integrate_flicker_and_white():
    frequency = np.logspace(3, 7, 81)
    assert measure.integrate_band(frequency, 1e-10 / frequency, 1e4, 1e6) == \
        pytest.approx(1e-10 * math.log(100), rel=1e-9)
    assert measure.integrate_band(frequency, np.full(81, 2e-18), 1e4, 1e6) == \
        pytest.approx(2e-18 * (1e6 - 1e4), rel=1e-9)
    assert measure.integrate_band(frequency, 1e-30 * frequency ** 2, 1e4, 1e6) == \
        pytest.approx(1e-30 * (1e18 - 1e12) / 3, rel=1e-9)


def test_integrate_band_outside_sweep_fails():
    frequency = np.logspace(4.5, 7, 20)
    with pytest.raises(measure.MeasureError):
        measure.integrate_band(frequency, np.ones(20), 1e4, 1e6)


# settling

def test_settle_rising_and_falling():
    time = np.linspace(0, 500e-6, 50001)
    tau = 10e-6
    rising = 1 - np.exp(-time / tau)
    falling = 1 + np.exp(-time / tau)
    expected = tau * math.log(100)
    assert measure.settle_time(time, rising, 0.0, final=1.0) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, falling, 0.0, final=1.0) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_start_and_takes_last_exit():
    time = np.linspace(0, 400e-6, 40001)
    value = np.ones_like(time)
    value[(time > 50e-6) & (time < 60e-6)] = 1.05
    value[(time > 120e-6) & (time < 130e-6)] = 0.95
    settle = measure.settle_time(time, value, 20e-6, final=1.0)
    assert settle == pytest.approx(130e-6 - 20e-6, abs=0.05e-6)


def test_settle_unsettled_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1 - np.exp(-time / 50e-6), 0.0, final=1.0)


# overshoot

def spike(time, at, height, width=0.3e-6):
    return height * np.exp(-((time - at) / width) ** 2)


def test_overshoot_known_answer():
    time = np.linspace(0, 100e-6, 100001)
    final = 1.6e-3
    current = final * (1 - np.exp(-time / 5e-6)) + spike(time, 60e-6, 0.8e-3)
    assert measure.overshoot(time, current, 0.0) == pytest.approx(0.5, rel=1e-4)


def test_overshoot_of_undershoot_is_zero():
    time = np.linspace(0, 100e-6, 10001)
    current = 1.6e-3 * (1 - 0.4 * np.exp(-time / 5e-6))
    assert measure.overshoot(time, current, 0.0) == pytest.approx(0, abs=1e-12)


def test_overshoot_takes_highest_spike_in_both_orders():
    time = np.linspace(0, 100e-6, 100001)
    final = np.full_like(time, 1.6e-3)
    first = final + spike(time, 20e-6, 0.4e-3) + spike(time, 40e-6, 0.8e-3)
    second = final + spike(time, 20e-6, 0.8e-3) + spike(time, 40e-6, 0.4e-3)
    assert measure.overshoot(time, first, 0.0) == pytest.approx(0.5, rel=1e-6)
    assert measure.overshoot(time, second, 0.0) == pytest.approx(0.5, rel=1e-6)


def test_overshoot_ignores_spike_before_start():
    time = np.linspace(0, 100e-6, 100001)
    current = 1.6e-3 + spike(time, 10e-6, 3.2e-3) + spike(time, 30e-6, 0.4e-3)
    assert measure.overshoot(time, current, 20e-6) == pytest.approx(0.25, rel=1e-6)


def test_overshoot_bad_input_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, np.ones(101), 200e-6)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, -np.ones(101), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, np.ones(100), 0.0)


# impedance peak

def tank(frequency, resistance, centre, quality):
    """Parallel RLC, whose |Z| peaks at exactly resistance at centre."""
    ratio = frequency / centre
    return resistance / (1 + 1j * quality * (ratio - 1 / ratio))


def test_impedance_peak_of_tank():
    frequency = np.logspace(6, 8, 201)
    peak, at = measure.impedance_peak(frequency, tank(frequency, 114.0, 22.3e6, 1.5), 1e6, 100e6)
    assert peak == pytest.approx(114.0, rel=1e-3)
    assert at == pytest.approx(22.3e6, rel=2e-3)


def test_impedance_peak_takes_higher_in_both_orders():
    frequency = np.logspace(6, 8, 201)
    for centres in ((3e6, 29e6), (29e6, 3e6)):
        impedance = np.abs(tank(frequency, 60.0, centres[0], 5)) \
            + np.abs(tank(frequency, 103.0, centres[1], 5))
        peak, at = measure.impedance_peak(frequency, impedance, 1e6, 100e6)
        dense = np.logspace(6, 8, 200001)
        exact = np.abs(tank(dense, 60.0, centres[0], 5)) + np.abs(tank(dense, 103.0, centres[1], 5))
        assert at == pytest.approx(dense[np.argmax(exact)], rel=2e-3)
        assert peak == pytest.approx(exact.max(), rel=1e-3)


def test_impedance_peak_stays_in_band():
    frequency = np.logspace(5, 9, 401)
    impedance = tank(frequency, 80.0, 20e6, 2) + tank(frequency, 500.0, 400e6, 5)
    peak, at = measure.impedance_peak(frequency, impedance, 1e6, 100e6)
    assert at < 100e6
    assert peak < 200


def test_impedance_peak_at_band_end():
    frequency = np.logspace(6, 8, 21)
    peak, at = measure.impedance_peak(frequency, 10 + frequency / 1e6, 1e6, 100e6)
    assert at == pytest.approx(100e6)
    assert peak == pytest.approx(110)


def test_impedance_peak_short_sweep_fails():
    frequency = np.logspace(6, 7.5, 20)
    with pytest.raises(measure.MeasureError):
        measure.impedance_peak(frequency, np.ones(20), 1e6, 100e6)
    with pytest.raises(measure.MeasureError):
        measure.impedance_peak(frequency, np.ones(19), 1e6, 10e6)


# loop gain and phase margin

def two_port_case(frequency, resistance=500.0):
    """Injection voltages of a known loop: driver A/(1+jf/fp) behind 1 kohm, gate of 1 pF."""
    s = 2j * np.pi * frequency
    gain = 300 / (1 + s / (2 * np.pi * 1e5))
    z_out = 1e3
    z_in = 1 / (s * 1e-12)
    expected = gain * z_in / (z_in + z_out)
    node_a, node_b = [[], []], [[], []]
    for index in range(len(frequency)):
        rest = np.array([[1 / z_out, gain[index] / z_out], [0, 1 / z_in[index]]])
        link = np.array([[1, -1], [-1, 1]]) / resistance
        impedance = np.linalg.inv(rest + link)
        node_a[0].append(impedance[0, 0])
        node_a[1].append(impedance[1, 0])
        node_b[0].append(impedance[0, 1])
        node_b[1].append(impedance[1, 1])
    return expected, node_a, node_b


def test_loop_gain_recovers_known_loop():
    frequency = np.logspace(-2, 9, 111)
    expected, node_a, node_b = two_port_case(frequency)
    gains = measure.loop_gain(frequency, node_a, node_b)
    assert np.allclose(gains, expected, rtol=1e-4)


def test_loop_gain_without_resistor_fails():
    frequency = np.logspace(0, 3, 4)
    flat = [np.ones(4), np.ones(4)]
    with pytest.raises(measure.MeasureError):
        measure.loop_gain(frequency, flat, flat)


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 10, 2001)
    s = 2j * np.pi * frequency
    gain = 1e3 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    margin, crossover = measure.phase_margin(frequency, gain)
    # |T| = 1 where (1 + x / 1e8)(1 + x / 1e14) = 1e6, x = f^2
    a, b, c = 1e-22, 1e-8 + 1e-14, 1 - 1e6
    f_cross = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = -math.degrees(math.atan(f_cross / 1e4) + math.atan(f_cross / 1e7))
    assert crossover == pytest.approx(f_cross, rel=2e-3)
    assert margin == pytest.approx(180 + phase, abs=0.2)
    flipped, _ = measure.phase_margin(frequency, -gain)
    assert abs(flipped - margin) > 90


def test_phase_margin_takes_first_crossing():
    frequency = np.logspace(0, 9, 901)
    magnitude = np.where(frequency < 1e5, 10.0, np.where(frequency < 1e7, 0.5, 2.0))
    gain = magnitude * np.exp(-1j * np.radians(np.where(frequency < 1e7, 120.0, 170.0)))
    margin, crossover = measure.phase_margin(frequency, gain)
    assert 9e4 < crossover < 1.1e5
    assert margin == pytest.approx(60, abs=0.5)


def test_phase_margin_needs_gain():
    frequency = np.logspace(0, 3, 4)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(4, 0.5 + 0j))


# command line

def test_main_missing_files_fails(tmp_path, capsys):
    assert measure.main(["noise_lf", "--dir", str(tmp_path)]) == 1


def test_main_prints_figures(capsys):
    assert measure.main(["noise_rf", "--dir", CASES]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("nf_added_db = ") for line in lines)


# whole testbenches on written raw files

def write_raw(path, columns, plot="Transient Analysis"):
    names = list(columns)
    points = len(columns[names[0]])
    complex_data = any(np.iscomplexobj(columns[name]) for name in names)

    def text(value):
        if complex_data:
            value = complex(value)
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{value:.15e}"

    lines = [f"Title: {path.name}", f"Plotname: {plot}",
             "Flags: complex" if complex_data else "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tx" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{text(columns[names[0]][point])}")
        lines += [f"\t{text(columns[name][point])}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_pdrelease_settles_from_its_start(tmp_path):
    time = np.linspace(0, 420e-6, 4201)
    start = 20e-6
    current = np.where(time < start, 0.0, 1.6e-3 * (1 - np.exp(-(time - start) / 8e-6)))
    write_raw(tmp_path / "pdrelease.raw",
              {"time": time, "lna_current": current, "start": np.full_like(time, start)})
    figures = measure.bench_pdrelease(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(8 * math.log(100), rel=1e-2)
    assert "ibias_ua" not in figures


def test_pdpulse_settles_from_the_release(tmp_path):
    time = np.linspace(0, 330e-6, 3301)
    start = 10.2e-6
    current = np.where(time < start, 1.6e-3,
                       1.6e-3 * (1 - 0.5 * np.exp(-(time - start) / 12e-6)))
    write_raw(tmp_path / "pdpulse.raw",
              {"time": time, "lna_current": current, "start": np.full_like(time, start)})
    figures = measure.bench_pdpulse(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(12 * math.log(50), rel=1e-2)


def test_pdpulse_without_its_record_fails(tmp_path):
    time = np.linspace(0, 1e-4, 101)
    write_raw(tmp_path / "pdrelease.raw",
              {"time": time, "lna_current": 1 + 0 * time, "start": 0 * time})
    assert measure.main(["pdpulse", "--dir", str(tmp_path)]) == 1


def test_ramp_gives_own_current(tmp_path):
    time = np.linspace(0, 400e-6, 4001)
    current = 1.6e-3 * (1 - np.exp(-time / 10e-6))
    own = np.where(time < 380e-6, 300e-6, 240e-6)
    write_raw(tmp_path / "ramp.raw", {"time": time, "lna_current": current,
                                      "own_current": own, "start": 0 * time})
    figures = measure.bench_ramp(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(10 * math.log(100), rel=1e-2)
    assert figures["ibias_ua"] == pytest.approx(240, rel=1e-3)


def test_transient_gives_overshoot(tmp_path):
    time = np.linspace(0, 420e-6, 42001)
    start = 20e-6
    current = np.where(time < start, 0.0, 1.6e-3 * (1 - np.exp(-(time - start) / 8e-6)))
    current += spike(time, 100e-6, 0.8e-3)
    write_raw(tmp_path / "pdrelease.raw",
              {"time": time, "lna_current": current, "start": np.full_like(time, start)})
    figures = measure.bench_pdrelease(str(tmp_path))
    assert figures["overshoot_pct"] == pytest.approx(50, abs=1)


def test_transient_without_start_fails(tmp_path):
    time = np.linspace(0, 1e-4, 101)
    write_raw(tmp_path / "ramp.raw", {"time": time, "lna_current": 1 + 0 * time})
    assert measure.main(["ramp", "--dir", str(tmp_path)]) == 1


def test_transient_with_negative_current_fails(tmp_path):
    time = np.linspace(0, 1e-4, 101)
    write_raw(tmp_path / "ramp.raw",
              {"time": time, "lna_current": -1 + 0 * time, "start": 0 * time})
    with pytest.raises(measure.MeasureError):
        measure.bench_ramp(str(tmp_path))


def test_noise_lf_shares_and_gate_density(tmp_path):
    frequency = np.logspace(3, 7, 81)
    flicker = 1e-18 * 1e4 / frequency
    white = np.full_like(frequency, 4e-22)
    write_raw(tmp_path / "noise_lf_op.raw", {"lna_id": np.array([1.6e-3])}, "Operating Point")
    write_raw(tmp_path / "noise_lf_drain.raw", {
        "frequency": frequency,
        "onoise.m.xdut.xcore.xbuf.xrep.msky130_fd_pr__nfet_01v8": np.sqrt(flicker),
        "onoise_r.xdut.xcore.xref.xrref.rbody": np.sqrt(white),
        "onoise_r.xdut.xmirror.xrf.rbody": np.sqrt(white),
        "onoise_r.xdut.xpd.xdelayres.rbody": np.sqrt(white),
        "onoise_r.xlna.rchoke": np.sqrt(white * 100),
    }, "Noise Spectral Density Curves")
    gate_frequency = np.logspace(4, 6, 41)
    write_raw(tmp_path / "noise_lf_gate.raw", {
        "frequency": gate_frequency,
        "onoise_r.xdut.xcore.xbuf.xrg.rbody": 2e-8 * np.sqrt(1e5 / gate_frequency),
        "onoise_r.xlna.rchoke": np.full_like(gate_frequency, 1e-6),
    }, "Noise Spectral Density Curves")
    figures = measure.bench_noise_lf(str(tmp_path))
    buffer_power = 1e-18 * 1e4 * math.log(100)
    other_power = 4e-22 * (1e6 - 1e4)
    expected = 100 * math.sqrt(buffer_power + 3 * other_power) / 1.6e-3
    # the sum of two power laws is only log-log linear between points to about 1e-5
    assert figures["idnoise_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures["idnoise_core_pct"] == pytest.approx(
        100 * math.sqrt(buffer_power + other_power) / 1.6e-3, rel=1e-4)
    assert figures["idnoise_pd_pct"] == pytest.approx(
        100 * math.sqrt(other_power) / 1.6e-3, rel=1e-6)
    assert figures["vn100k_nv"] == pytest.approx(20, rel=1e-6)


def test_noise_lf_missing_block_fails(tmp_path):
    frequency = np.logspace(3, 7, 81)
    write_raw(tmp_path / "noise_lf_op.raw", {"lna_id": np.array([1.6e-3])}, "Operating Point")
    write_raw(tmp_path / "noise_lf_drain.raw", {
        "frequency": frequency,
        "onoise_r.xdut.xcore.xref.xrref.rbody": np.full_like(frequency, 1e-11),
    }, "Noise Spectral Density Curves")
    with pytest.raises(measure.MeasureError):
        measure.bench_noise_lf(str(tmp_path))


def write_injections(folder, name, frequency, *sides):
    """The raw files of a double-injection run, one a side in the order a, b."""
    for side, nodes in zip("ab", sides):
        write_raw(folder / f"{name}_{side}.raw",
                  {"frequency": frequency.astype(complex), "v(va)": np.array(nodes[0]),
                   "v(vb)": np.array(nodes[1])}, "AC Analysis")


def test_stability_from_written_injections(tmp_path):
    frequency = np.logspace(-2, 9, 111)
    expected, node_a, node_b = two_port_case(frequency)
    for loop in ("fvf", "replica"):
        write_injections(tmp_path, f"stability_{loop}", frequency, node_a, node_b)
    figures = measure.bench_stability(str(tmp_path))
    margin, crossover = measure.phase_margin(frequency, expected)
    assert figures["pm_fvf_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["crossover_replica_mhz"] == pytest.approx(crossover / 1e6, rel=1e-4)


def test_zback_peak_from_written_sweep(tmp_path):
    frequency = np.logspace(6, 8, 201)
    write_raw(tmp_path / "zback.raw",
              {"frequency": frequency.astype(complex), "z": tank(frequency, 103.0, 29e6, 1.5)},
              "AC Analysis")
    figures = measure.bench_zback(str(tmp_path))
    assert figures["zpeak_ohm"] == pytest.approx(103, rel=1e-3)
    assert figures["zpeak_mhz"] == pytest.approx(29, rel=2e-3)


def test_zback_missing_file_fails(tmp_path):
    assert measure.main(["zback", "--dir", str(tmp_path)]) == 1


def test_stability_release_from_written_injections(tmp_path):
    frequency = np.logspace(-2, 9, 111)
    expected, node_a, node_b = two_port_case(frequency)
    write_injections(tmp_path, "stability_release", frequency, node_a, node_b)
    figures = measure.bench_stability_release(str(tmp_path))
    margin, crossover = measure.phase_margin(frequency, expected)
    assert figures["pm_release_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["crossover_release_mhz"] == pytest.approx(crossover / 1e6, rel=1e-4)


def test_stability_release_missing_side_fails(tmp_path):
    frequency = np.logspace(-2, 9, 111)
    _, node_a, _ = two_port_case(frequency)
    write_injections(tmp_path, "stability_release", frequency, node_a)
    assert measure.main(["stability_release", "--dir", str(tmp_path)]) == 1


# two-tone spectrum

def uneven_time(stop, step, seed=3):
    """Points spread between 0.6 and 1.0 of step, as ngspice's own steps are."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.6 * step, step, int(stop / (0.6 * step)) + 2))))
    return time[time <= stop]


def test_fourier_component_amplitude_and_phase():
    time = uneven_time(1.2e-6, 13e-12)
    value = 0.3 * np.cos(2 * np.pi * 2.4e9 * time + 0.4) + 0.7
    component = measure.fourier_component(time, value, 2.4e9, 0.2e-6, 0.7e-6)
    assert abs(component) == pytest.approx(0.3, rel=5e-3)
    assert np.angle(component) == pytest.approx(0.4, abs=1e-3)
    sine = measure.fourier_component(time, np.sin(2 * np.pi * 2.4e9 * time), 2.4e9, 0.2e-6, 0.7e-6)
    assert np.angle(sine) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_fourier_component_on_an_even_grid_is_exact_for_a_line():
    time = np.linspace(0, 1e-6, 1001)
    # a ramp of 5 over one period has a fundamental of 5 / pi, and of 5 / (2 pi) at twice the rate
    assert abs(measure.fourier_component(time, 5 * time / 1e-6, 1e6, 0, 1e-6)) == \
        pytest.approx(5 / np.pi, rel=1e-9)
    assert abs(measure.fourier_component(time, 5 * time / 1e-6, 2e6, 0, 1e-6)) == \
        pytest.approx(5 / (2 * np.pi), rel=1e-9)


def test_two_tones_and_products_apart():
    time = uneven_time(1.2e-6, 13e-12)
    low, high = 2.400e9, 2.402e9
    value = (0.2 * np.cos(2 * np.pi * low * time) + 0.1 * np.cos(2 * np.pi * high * time + 1)
             + 2e-4 * np.cos(2 * np.pi * (2 * low - high) * time)
             + 5e-4 * np.cos(2 * np.pi * (2 * high - low) * time + 2))
    amplitudes = measure.two_tone_amplitudes(time, value, low, high, 0.6e-6, 1.1e-6)
    assert amplitudes["low"] == pytest.approx(0.2, rel=5e-3)
    assert amplitudes["high"] == pytest.approx(0.1, rel=5e-3)
    assert amplitudes["lower_product"] == pytest.approx(2e-4, rel=2e-2)
    assert amplitudes["upper_product"] == pytest.approx(5e-4, rel=2e-2)


def test_two_tones_need_whole_periods_and_order():
    time = uneven_time(1.2e-6, 13e-12)
    value = np.cos(2 * np.pi * 2.4e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_amplitudes(time, value, 2.4e9, 2.402e9, 0.6e-6, 0.85e-6)
    with pytest.raises(measure.MeasureError):
        measure.two_tone_amplitudes(time, value, 2.402e9, 2.4e9, 0.6e-6, 1.1e-6)


def test_fourier_component_bad_records_fail():
    time = uneven_time(1.2e-6, 13e-12)
    value = np.cos(2 * np.pi * 2.4e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.fourier_component(time, value, 2.4e9, 1.0e-6, 1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.fourier_component(time[::5], value[::5], 2.4e9, 0.2e-6, 0.7e-6)
    with pytest.raises(measure.MeasureError):
        measure.fourier_component(time, value[:-1], 2.4e9, 0.2e-6, 0.7e-6)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fourier_component(time, garbled, 2.4e9, 0.2e-6, 0.7e-6)


def test_dbm_of_a_sine():
    assert measure.dbm(math.sqrt(0.1)) == pytest.approx(0.0)
    assert measure.dbm(0.02, 50) == pytest.approx(10 * math.log10(0.004))
    assert measure.dbm(0.02, 25) == pytest.approx(10 * math.log10(0.008))
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


# intercept

def test_intercept_known_answer():
    # a gain of 15 db and an intercept of -5 dbm put the product at 3 level + 25
    level = np.array([-40.0, -35.0, -30.0])
    point, fundamental_slope, product_slope = measure.intercept(level, level + 15, 3 * level + 25)
    assert point == pytest.approx(-5.0)
    assert fundamental_slope == pytest.approx(1.0)
    assert product_slope == pytest.approx(3.0)
    # a gain of 12 db and an intercept of +3 dbm
    assert measure.intercept(level, level + 12, 3 * level + 6)[0] == pytest.approx(3.0)


def test_intercept_sign_and_slopes():
    level = np.array([-30.0, -40.0, -35.0])
    point, fundamental_slope, product_slope = measure.intercept(level, level + 10, 2 * level - 20)
    # the product is 2 level - 20 against level + 10, so they meet at level = 30
    assert product_slope == pytest.approx(2.0)
    assert fundamental_slope == pytest.approx(1.0)
    assert point == pytest.approx(np.mean(level + (level + 10 - (2 * level - 20)) / 2))


def test_intercept_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.intercept([-30.0], [-15.0], [-75.0])
    with pytest.raises(measure.MeasureError):
        measure.intercept([-30.0, -30.0], [-15.0, -15.0], [-75.0, -75.0])
    with pytest.raises(measure.MeasureError):
        measure.intercept([-30.0, -35.0], [-15.0], [-75.0, -90.0])
    with pytest.raises(measure.MeasureError):
        measure.intercept([-30.0, -35.0], [-15.0, math.nan], [-75.0, -90.0])


# two-tone records

def two_tone_record(path, level, gain_db=17.0, iip3=(-8.0, -8.0), spacing=2e6, settled=True):
    """A record of the load voltage with products placed for the given intercepts."""
    low, high = 2.4e9, 2.4e9 + spacing
    window = 1 / spacing
    time = np.arange(0, 2 * window + 0.1e-6, 1 / (32 * low))
    tone = level + gain_db

    def amplitude(power):
        return math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))

    # p3 = p1 - 2 (iip3 - pin)
    lower, upper = (tone - 2 * (point - level) for point in iip3)
    value = (amplitude(tone) * np.cos(2 * np.pi * low * time)
             + amplitude(tone) * np.cos(2 * np.pi * high * time + 0.3)
             + amplitude(lower) * np.cos(2 * np.pi * (2 * low - high) * time + 1.1)
             + amplitude(upper) * np.cos(2 * np.pi * (2 * high - low) * time - 0.7))
    if not settled:
        value += amplitude(lower) * 4 * np.exp(-time / 0.3e-6) * np.cos(2 * np.pi * (2 * low - high) * time)
    gate = 0.77 + 0.01 * np.cos(2 * np.pi * low * time) + 3e-6 * np.cos(2 * np.pi * spacing * time)
    constant = np.ones_like(time)
    write_raw(path, {"time": time, "v(rfout)": value, "v(xlna.g1)": gate, "low": low * constant,
                     "high": high * constant, "power": level * constant, "window": window * constant})


def test_twotone_record_powers(tmp_path):
    two_tone_record(tmp_path / "twotone_2e6_-30.raw", -30.0, iip3=(-8.0, -6.0))
    record = measure.twotone_record(str(tmp_path / "twotone_2e6_-30.raw"))
    assert record["level"] == -30.0
    assert record["low"] == pytest.approx(-13.0, abs=0.05)
    assert record["high"] == pytest.approx(-13.0, abs=0.05)
    assert record["lower_product"] == pytest.approx(-13.0 - 44.0, abs=0.05)
    assert record["upper_product"] == pytest.approx(-13.0 - 48.0, abs=0.05)
    assert record["drift_db"] < 0.05
    assert record["gate_beat_v"] == pytest.approx(3e-6, rel=1e-3)


def test_twotone_record_unsettled_fails(tmp_path):
    two_tone_record(tmp_path / "twotone_2e6_-30.raw", -30.0, settled=False)
    with pytest.raises(measure.MeasureError):
        measure.twotone_record(str(tmp_path / "twotone_2e6_-30.raw"))


def test_twotone_record_missing_vector_fails(tmp_path):
    path = tmp_path / "twotone_2e6_-30.raw"
    time = np.linspace(0, 1e-6, 1001)
    write_raw(path, {"time": time, "v(rfout)": np.cos(time), "low": 2.4e9 + 0 * time})
    with pytest.raises(KeyError):
        measure.twotone_record(str(path))
    assert measure.main(["twotone", "--dir", str(tmp_path)]) == 1


def test_twotone_takes_the_lower_intercept_in_both_orders(tmp_path):
    for sides, worst in (((-8.0, -5.0), -8.0), ((-5.0, -8.0), -8.0)):
        for level in (-40.0, -35.0, -30.0):
            two_tone_record(tmp_path / f"twotone_10e6_{level:g}.raw", level, iip3=sides, spacing=10e6)
            two_tone_record(tmp_path / f"twotone_20e6_{level:g}.raw", level, iip3=(-2.0, -2.0),
                            spacing=20e6)
        figures = measure.bench_twotone(str(tmp_path))
        assert figures["iip3_10mhz_dbm"] == pytest.approx(worst, abs=0.05)
        assert figures["iip3_20mhz_dbm"] == pytest.approx(-2.0, abs=0.05)
        assert figures["im3_slope_10mhz"] == pytest.approx(3.0, abs=0.01)
        assert figures["tone_slope_20mhz"] == pytest.approx(1.0, abs=0.01)
        assert figures["gain_20mhz_db"] == pytest.approx(17.0, abs=0.05)


def test_twotone_without_records_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_twotone(str(tmp_path))
    two_tone_record(tmp_path / "twotone_2e6_-30.raw", -30.0)
    with pytest.raises(measure.MeasureError):
        measure.bench_twotone(str(tmp_path))
