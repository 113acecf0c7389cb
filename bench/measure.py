"""Figures of the kembias testbenches, computed from the raw files that the decks write."""

import argparse
import glob
import math
import os
import sys

import numpy as np

BIAS_CHAIN = "xdut."
CHOKE = "xlna.rchoke"
SOURCE = "rport"

COMPONENT_SUFFIXES = (
    "1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
    "rd", "rg", "rs", "thermal",
)


class MeasureError(Exception):
    pass


def read_raw(path):
    """Read an ngspice ASCII raw file into a dict of numpy arrays, in file order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    row = 0
    while row < len(lines):
        line = lines[row]
        row += 1
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for _ in range(count):
                fields = lines[row].split()
                row += 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[1])
            continue
        if line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Values section")

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: garbled header") from error
    complex_data = "complex" in header.get("Flags", "")

    tokens = " ".join(lines[row:]).split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise MeasureError(f"{path}: {len(tokens)} values, expected {expected}")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)[:, 1:]

    def parse(text):
        if complex_data:
            real, _, imag = text.partition(",")
            return complex(float(real), float(imag))
        return float(text)

    try:
        data = {name: np.array([parse(value) for value in table[:, column]])
                for column, name in enumerate(names)}
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value") from error

    # ngspice writes a vector made by let from a voltage or current as v(name) or i(name)
    for name in names:
        if name[:2] in ("v(", "i(") and name.endswith(")") and name[2:-1] not in data:
            data[name[2:-1]] = data[name]
    return data


def device_totals(names, prefix="onoise"):
    """Names of the per-device total noise vectors of a noise1 plot.

    ngspice writes a device's total as onoise.m.<path> or onoise_r.<path> and its parts
    under the same name with a suffix; the parts are dropped here.
    """
    candidates = [name for name in names
                  if name.startswith(prefix + ".") or name.startswith(prefix + "_")]
    candidates = [name for name in candidates if name != prefix + "_spectrum"]
    present = set(candidates)
    totals = []
    for name in candidates:
        is_part = False
        for suffix in COMPONENT_SUFFIXES:
            for separator in (".", "_"):
                ending = separator + suffix
                if name.endswith(ending) and name[:-len(ending)] in present:
                    is_part = True
        if not is_part:
            totals.append(name)
    return totals


def device_path(total_name):
    """Instance path of a device total, such as xdut.xcore.xref.xrref.rbody."""
    body = total_name.split(".", 1)[1] if total_name.startswith("onoise.") \
        else total_name.split("_", 1)[1]
    return body.split(".", 1)[1] if "." in body else body


def noise_power(data, match):
    """Sum of the squared densities of every device whose path starts with match."""
    totals = device_totals(data.keys())
    chosen = [name for name in totals if device_path(name).startswith(match)]
    if not chosen:
        raise MeasureError(f"no noise source under {match}")
    return sum(np.abs(data[name]) ** 2 for name in chosen)


def added_noise_figure_db(total_power, part_power):
    """Noise figure that a part of the output noise adds: 10 log(total / (total - part))."""
    total_power = np.asarray(total_power, dtype=float)
    part_power = np.asarray(part_power, dtype=float)
    if np.any(part_power < 0) or np.any(part_power >= total_power):
        raise MeasureError("part of the noise is negative or not below the total")
    return 10 * np.log10(total_power / (total_power - part_power))


def integrate_band(frequency, density_power, low, high):
    """Integral of a power density over [low, high], log-log interpolated between points."""
    frequency = np.asarray(frequency, dtype=float)
    density_power = np.asarray(density_power, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError("the sweep does not cover the band")
    if np.any(density_power <= 0):
        raise MeasureError("density is not positive")
    keep = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[keep], [high]))
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(density_power))
    total = 0.0
    for index in range(len(grid) - 1):
        f1, f2 = grid[index], grid[index + 1]
        s1, s2 = math.exp(log_density[index]), math.exp(log_density[index + 1])
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def settle_time(time, value, start, tolerance=0.01, final=None):
    """Time from start until value stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final is None:
        final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    after = time >= start
    if not np.any(after):
        raise MeasureError("record ends before the start")
    outside = np.abs(value / final - 1) > tolerance
    outside &= after
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("value has not settled by the end of the record")
    # interpolate the crossing into the band
    error_last = abs(value[last] / final - 1) - tolerance
    error_next = abs(value[last + 1] / final - 1) - tolerance
    share = error_last / (error_last - error_next)
    crossing = time[last] + share * (time[last + 1] - time[last])
    return crossing - start


def overshoot(time, value, start, final=None):
    """Highest value from start on, above the final value, as a share of the final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) == 0:
        raise MeasureError("time and value differ in length or are empty")
    if final is None:
        final = value[-1]
    if not final > 0:
        raise MeasureError("final value is not positive")
    after = time >= start
    if not np.any(after):
        raise MeasureError("record ends before the start")
    return float(np.max(value[after])) / final - 1


def impedance_peak(frequency, impedance, low, high):
    """Largest |impedance| over [low, high] and its frequency.

    An inner maximum is refined by a parabola through it and its neighbours on a log
    frequency axis; a maximum at an end of the band is returned as it is.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if len(frequency) != len(magnitude):
        raise MeasureError("frequency and impedance differ in length")
    if len(frequency) == 0 or frequency[0] > low * (1 + 1e-9) \
            or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError("the sweep does not cover the band")
    inside = np.nonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))[0]
    if len(inside) < 3:
        raise MeasureError("fewer than three points in the band")
    index = inside[np.argmax(magnitude[inside])]
    if index in (inside[0], inside[-1]):
        return float(magnitude[index]), float(frequency[index])
    x = np.log(frequency[index - 1:index + 2])
    y = magnitude[index - 1:index + 2]
    curve = np.polyfit(x - x[1], y, 2)
    if not curve[0] < 0:
        return float(magnitude[index]), float(frequency[index])
    offset = -curve[1] / (2 * curve[0])
    return float(np.polyval(curve, offset)), float(math.exp(x[1] + offset))


def loop_gain(frequency, node_a, node_b):
    """Loop gain at a gate resistor from two current injections.

    node_a and node_b are pairs (voltage at a, voltage at b) for 1 A injected at a and
    at b in turn. a is the driving side of the resistor and b a MOS gate, so that at
    the lowest frequency all current injected at b flows through the resistor, which
    gives its value. The circuit without the resistor is then a two-port, and the loop
    gain of a cut at the resistor follows from its driving-point ratios (Middlebrook's
    double injection).
    """
    frequency = np.asarray(frequency, dtype=float)
    va_a, vb_a = (np.asarray(v, dtype=complex) for v in node_a)
    va_b, vb_b = (np.asarray(v, dtype=complex) for v in node_b)
    resistance = (vb_b[0] - va_b[0]).real
    if not resistance > 0:
        raise MeasureError("no resistance between the injection nodes")
    gains = np.empty(len(frequency), dtype=complex)
    for index in range(len(frequency)):
        impedance = np.array([[va_a[index], va_b[index]], [vb_a[index], vb_b[index]]])
        admittance = np.linalg.inv(impedance)
        admittance -= np.array([[1, -1], [-1, 1]]) / resistance
        (y_aa, y_ab), (y_ba, y_bb) = admittance
        voltage_ratio = (y_ab + y_bb) / (y_aa + y_ba)
        current_ratio = (y_aa + y_ab) / (y_ba + y_bb)
        gains[index] = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return gains


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |gain| through 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1")
    index = below[0]
    log_f = np.log([frequency[index - 1], frequency[index]])
    log_m = np.log([magnitude[index - 1], magnitude[index]])
    crossing = log_f[0] + (0 - log_m[0]) * (log_f[1] - log_f[0]) / (log_m[1] - log_m[0])
    phase_at = np.interp(crossing, log_f, phase[index - 1:index + 1])
    margin = 180 + math.degrees(phase_at)
    return margin, math.exp(crossing)


def fourier_component(time, value, frequency, start, stop):
    """Complex amplitude at frequency over [start, stop], so that value ~ Re(c exp(j w t)).

    ngspice spaces its points unevenly, so the record is taken as straight between
    points and integrated exactly against the exponential. The window must hold a whole
    number of periods, which keeps every other such frequency out. The straight lines
    lower a tone by sinc(f step)^2, 0.03 dB at 32 points a period, and every tone and
    product near one frequency alike.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value differ in length or are too short")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("record is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if not frequency > 0 or not stop > start:
        raise MeasureError("frequency or window is not positive")
    length = stop - start
    span = 1e-9 * length
    if start < time[0] - span or stop > time[-1] + span:
        raise MeasureError("the window is not inside the record")
    periods = frequency * length
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1):
        raise MeasureError(f"{periods:.6g} periods of {frequency:g} Hz in the window, not a whole number")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop])) - start
    level = np.interp(grid + start, time, value)
    step = np.diff(grid)
    if step.max() > 1 / (8 * frequency):
        raise MeasureError("fewer than eight points a period")

    rate = -2j * math.pi * frequency
    left = np.exp(rate * grid[:-1])
    right = np.exp(rate * grid[1:])
    slope = np.diff(level) / step
    segments = level[:-1] * (right - left) / rate \
        + slope * ((step / rate - 1 / rate ** 2) * right + left / rate ** 2)
    return complex(2 * np.sum(segments) / length)


def two_tone_amplitudes(time, value, low, high, start, stop):
    """Amplitudes of two tones and of their third-order products over a window."""
    if not 0 < low < high:
        raise MeasureError("tones must be positive and low below high")
    frequencies = {"low": low, "high": high,
                   "lower_product": 2 * low - high, "upper_product": 2 * high - low}
    return {name: abs(fourier_component(time, value, frequency, start, stop))
            for name, frequency in frequencies.items()}


def dbm(amplitude, resistance=50.0):
    """Power of a sine of the given peak amplitude into resistance, in dBm."""
    if not amplitude > 0:
        raise MeasureError("amplitude is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def intercept(input_dbm, fundamental_dbm, product_dbm):
    """Third-order intercept referred to the input, and the fitted slopes.

    Lines of slope 1 and 3 are fitted through the fundamental and the product and met,
    which is the mean over the levels of input + (fundamental - product) / 2. The free
    least-squares slopes come back beside it, to be held to 1 and 3 by the caller.
    """
    level = np.asarray(input_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbm, dtype=float)
    product = np.asarray(product_dbm, dtype=float)
    if not len(level) == len(fundamental) == len(product):
        raise MeasureError("levels and powers differ in length")
    if len(level) < 2 or np.ptp(level) == 0:
        raise MeasureError("at least two different input levels are needed")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(fundamental))
            and np.all(np.isfinite(product))):
        raise MeasureError("a level or a power is not finite")
    fundamental_slope = np.polyfit(level, fundamental, 1)[0]
    product_slope = np.polyfit(level, product, 1)[0]
    point = float(np.mean(level + (fundamental - product) / 2))
    return point, float(fundamental_slope), float(product_slope)


def bench_noise_rf(folder):
    data = read_raw(os.path.join(folder, "noise_rf.raw"))
    total = np.abs(data["onoise_spectrum"]) ** 2
    chain = noise_power(data, BIAS_CHAIN)
    choke = noise_power(data, CHOKE)
    source = noise_power(data, SOURCE)
    return {
        "nf_added_db": float(added_noise_figure_db(total, chain)[0]),
        "nf_choke_db": float(added_noise_figure_db(total, choke)[0]),
        "nf_db": float(10 * np.log10(total / source)[0]),
    }


def bench_noise_lf(folder):
    current = read_raw(os.path.join(folder, "noise_lf_op.raw"))["lna_id"][0]
    drain = read_raw(os.path.join(folder, "noise_lf_drain.raw"))
    frequency = drain["frequency"]
    figures = {}
    chain = integrate_band(frequency, noise_power(drain, BIAS_CHAIN), 1e4, 1e6)
    figures["idnoise_pct"] = 100 * math.sqrt(chain) / abs(current)
    # the drawn core is extracted flat, so its share is taken as one
    blocks = {"core": "xdut.xcore.", "mirror": "xdut.xmirror.", "pd": "xdut.xpd."}
    for block, match in blocks.items():
        power = integrate_band(frequency, noise_power(drain, match), 1e4, 1e6)
        figures[f"idnoise_{block}_pct"] = 100 * math.sqrt(power) / abs(current)

    gate = read_raw(os.path.join(folder, "noise_lf_gate.raw"))
    gate_frequency = gate["frequency"]
    if not gate_frequency[0] <= 1e5 <= gate_frequency[-1]:
        raise MeasureError("the gate sweep does not reach 100 khz")
    density = np.sqrt(noise_power(gate, BIAS_CHAIN))
    figures["vn100k_nv"] = float(np.interp(5.0, np.log10(gate_frequency), density)) * 1e9
    return figures


def transient_figures(folder, name):
    """Settling from the instant that the deck writes as its start vector, and own current."""
    data = read_raw(os.path.join(folder, name))
    time = data["time"]
    current = data["lna_current"]
    if not current[-1] > 0:
        raise MeasureError("lna current is not positive at the end of the record")
    start = data["start"][0]
    figures = {"settle_us": settle_time(time, current, start) * 1e6,
               "overshoot_pct": overshoot(time, current, start) * 100}
    if "own_current" in data:
        tail = time >= time[-1] - 20e-6
        figures["ibias_ua"] = float(np.mean(data["own_current"][tail])) * 1e6
    return figures


def bench_ramp(folder):
    return transient_figures(folder, "ramp.raw")


def bench_pdrelease(folder):
    return transient_figures(folder, "pdrelease.raw")


def bench_pdpulse(folder):
    return transient_figures(folder, "pdpulse.raw")


def bench_zback(folder):
    data = read_raw(os.path.join(folder, "zback.raw"))
    peak, frequency = impedance_peak(data["frequency"].real, data["z"], 1e6, 100e6)
    return {"zpeak_ohm": peak, "zpeak_mhz": frequency / 1e6}


def margin_at_stopper(folder, stem):
    """Phase margin and crossover of the loop injected as STEM_a.raw and STEM_b.raw."""
    at_a = read_raw(os.path.join(folder, f"{stem}_a.raw"))
    at_b = read_raw(os.path.join(folder, f"{stem}_b.raw"))
    frequency = at_a["frequency"].real
    gain = loop_gain(frequency, (at_a["va"], at_a["vb"]), (at_b["va"], at_b["vb"]))
    return phase_margin(frequency, gain)


def bench_stability(folder):
    figures = {}
    for loop in ("fvf", "replica"):
        margin, crossover = margin_at_stopper(folder, f"stability_{loop}")
        figures[f"pm_{loop}_deg"] = margin
        figures[f"crossover_{loop}_mhz"] = crossover / 1e6
    return figures


def bench_stability_release(folder):
    margin, crossover = margin_at_stopper(folder, "stability_release")
    return {"pm_release_deg": margin, "crossover_release_mhz": crossover / 1e6}


def twotone_record(path, drift_db=0.5):
    """Tone and product powers in dBm of one two-tone record, over its last whole window.

    The deck writes the output voltage and the LNA gate voltage with the two tones, the
    available input power of each and the window, which holds a whole number of periods of
    every product and of the beat. A window that ends half a window earlier must give the
    same powers within drift_db, so that the start-up has died out. The gate's component at
    the beat frequency is what the bias feed's impedance acts on.
    """
    data = read_raw(path)
    time = data["time"]
    output = data["rfout"]
    gate = data["xlna.g1"]
    low, high, level, window = (float(data[name][0]) for name in ("low", "high", "power", "window"))
    for name in ("low", "high", "power", "window"):
        if np.ptp(data[name]) != 0:
            raise MeasureError(f"{path}: {name} is not constant")
    stop = time[-1]
    last = two_tone_amplitudes(time, output, low, high, stop - window, stop)
    before = two_tone_amplitudes(time, output, low, high, stop - 1.5 * window, stop - window / 2)
    powers = {name: dbm(amplitude) for name, amplitude in last.items()}
    drift = max(abs(powers[name] - dbm(before[name])) for name in powers)
    if drift > drift_db:
        raise MeasureError(f"{path}: the last two windows differ by {drift:.2f} dB")
    beat = abs(fourier_component(time, gate, high - low, stop - window, stop))
    return {"spacing_hz": high - low, "level": level, "drift_db": drift, "gate_beat_v": beat, **powers}


def two_tone_intercepts(records):
    """Third-order intercept of each tone spacing, from records at several input levels.

    Each side is taken on its own (the low tone with 2 low - high, the high tone with
    2 high - low), and the side with the lower intercept is kept.
    """
    spacings = {}
    for record in records:
        spacing = round(record["spacing_hz"])
        spacings.setdefault(spacing, []).append(record)
    results = {}
    for spacing, group in sorted(spacings.items()):
        group = sorted(group, key=lambda record: record["level"])
        level = [record["level"] for record in group]
        sides = []
        for tone, product in (("low", "lower_product"), ("high", "upper_product")):
            point, tone_slope, product_slope = intercept(
                level, [record[tone] for record in group], [record[product] for record in group])
            sides.append({"side": product, "iip3_dbm": point, "tone_slope": tone_slope,
                          "product_slope": product_slope})
        worst = min(sides, key=lambda side: side["iip3_dbm"])
        gain = group[0]["low"] - group[0]["level"]
        results[spacing] = {"records": group, "sides": sides, "worst": worst, "gain_db": gain,
                            "drift_db": max(record["drift_db"] for record in group)}
    return results


def bench_twotone(folder):
    paths = sorted(glob.glob(os.path.join(folder, "twotone_*.raw")))
    if not paths:
        raise MeasureError(f"no two-tone records in {folder}")
    results = two_tone_intercepts([twotone_record(path) for path in paths])
    figures = {}
    for spacing, result in results.items():
        name = f"{spacing / 1e6:g}mhz"
        figures[f"iip3_{name}_dbm"] = result["worst"]["iip3_dbm"]
        figures[f"im3_slope_{name}"] = result["worst"]["product_slope"]
        figures[f"tone_slope_{name}"] = result["worst"]["tone_slope"]
        figures[f"gain_{name}_db"] = result["gain_db"]
        figures[f"drift_{name}_db"] = result["drift_db"]
    return figures


BENCHES = {
    "noise_rf": bench_noise_rf,
    "noise_lf": bench_noise_lf,
    "zback": bench_zback,
    "ramp": bench_ramp,
    "pdrelease": bench_pdrelease,
    "pdpulse": bench_pdpulse,
    "stability": bench_stability,
    "stability_release": bench_stability_release,
    "twotone": bench_twotone,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments.dir)
    except (MeasureError, KeyError, IndexError) as error:
        print(f"measure {arguments.bench}: {error!r}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure {arguments.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
