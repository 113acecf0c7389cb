"""Write doc/characteristics.rst and the model's plots from the last signoff run of each configuration.

    signoff run signoff/kembias.toml
    signoff run signoff/kembias_core.toml
    signoff run signoff/kembias_mirror.toml
    signoff run signoff/kembias_pd.toml
    signoff run signoff/kembias_headroom.toml
    python3 bench/characteristics.py
"""

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import crossings  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DOC = "doc/characteristics.rst"
NOISE_PLOT = "doc/gate_noise.png"
POPULATION_PLOT = "doc/gm_population.png"
CORNERS = ["tt", "slow", "fast", "cold_fast", "hot_slow"]
COLOURS = {"tt": "k", "slow": "tab:blue", "fast": "tab:red", "cold_fast": "tab:purple",
           "hot_slow": "tab:orange"}
SOURCE = "extracted core, signoff run signoff/kembias.toml"

# configuration, the limits files whose rows it judges, and what it simulates
CONFIGS = [
    ("kembias", ["signoff/kembias.limits.toml", "signoff/kembias.toml"],
     "extracted core, mirror and power-down"),
    ("kembias_headroom", ["signoff/kembias_headroom.toml"], "schematic"),
    ("kembias_core", ["signoff/kembias_core.limits.toml"], "extracted core"),
    ("kembias_mirror", ["signoff/kembias_mirror.toml"], "extracted mirror, the rest on schematics"),
    ("kembias_pd", ["signoff/kembias_pd.toml"], "extracted power-down block, the rest on schematics"),
]

DRAWN = ["kembias_core", "kembias_mirror", "kembias_pd"]

MODEL_FIGURES = [
    ("vn100k_model_nv", "gate noise density at 100 kHz, model", "nV/√Hz"),
    ("vn100k_chain_nv", "gate noise density at 100 kHz, chain .noise", "nV/√Hz"),
    ("error_pct", "model against the chain at 100 kHz", "%"),
    ("gm_ms", "gm, nominal", "mS"),
    ("gm_resistors_and_capacitors_pct", "gm moved by the corner's resistors and capacitors", "%"),
    ("gm_mos_pct", "gm moved by the corner's MOS models at 27 C", "%"),
    ("gm_temperature_pct", "gm moved by the corner's temperature", "%"),
    ("gm_supply_pct", "gm moved by the corner's supply", "%"),
    ("gm_mos_with_temperature_pct", "gm moved by MOS models and temperature together", "%"),
    ("gm_interaction_pct", "interaction of the four factors", "%"),
    ("gm_sigma_pct", "σ(gm) over mismatch, of the mean", "%"),
    ("gm_3sigma_low_ms", "mean − 3σ", "mS"),
    ("gm_3sigma_high_ms", "mean + 3σ", "mS"),
    ("gm_largest30_ms", "expected largest of 30 samples", "mS"),
    ("gm_largest30_spread_ms", "spread (σ) of the largest of 30", "mS"),
    ("gm_smallest30_ms", "expected smallest of 30 samples", "mS"),
    ("gm_smallest30_spread_ms", "spread (σ) of the smallest of 30", "mS"),
    ("nf_added_db", "noise figure added at 2.4 GHz through the gate", "dB"),
    ("nf_added_output_db", "noise figure added at 2.4 GHz on every path", "dB"),
    ("nf_own_db", "LNA noise figure with a noiseless bias", "dB"),
]

SOURCE_FIGURES = [
    ("share_vcas_diode_pct", "vcas diode (xdvc, Rvc, Rvf)"),
    ("share_level_shift_sinks_pct", "level-shift sinks (xnls, xnlsr and their resistors)"),
    ("share_sinks_filter_pct", "sinks' gate filter (Rsf)"),
    ("share_rg_pct", "Rg"),
    ("share_output_follower_pct", "output follower (xft, xfb, xs, gate stopper)"),
    ("share_mirror_pct", "mirror (Rf and the output branches)"),
    ("share_replica_loop_pct", "replica loop (xrep, xrc, replica follower)"),
    ("share_reference_pct", "reference"),
    ("share_riso_pct", "Riso"),
    ("share_power_down_switches_pct", "power-down switches"),
]

PATH_FIGURES = [
    ("diode_output_sink_pct", "through the output sink xnls"),
    ("diode_replica_sink_pct", "through the replica sink xnlsr"),
    ("diode_vcas_and_the_rest_pct", "through vcas and the rest"),
]

MISMATCH_FIGURES = [
    ("mismatch_replica_pct", "replica and its cascode"),
    ("mismatch_pair_pct", "reference pair strings"),
    ("mismatch_reference_pmos_pct", "reference PMOS and cascodes"),
    ("mismatch_followers_pct", "followers and shunt devices"),
    ("mismatch_lna_pct", "M1 and M2 of the LNA"),
    ("mismatch_output_mirror_pct", "output mirror units"),
    ("mismatch_sinks_pct", "sinks and vcas diode"),
    ("mismatch_resistors_pct", "resistors"),
]


class CharacteristicsError(Exception):
    pass


def read_rows(paths):
    """The [[spec]] rows of the configuration's files, in file order."""
    rows = []
    for path in paths:
        try:
            with open(os.path.join(ROOT, path), "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacteristicsError(f"cannot read {path}: {error}") from error
        rows += data.get("spec", [])
    return rows


def read_values(path):
    """Figures of a values.csv: {row: [(corner, sample or None, value)]}."""
    try:
        read = crossings.read_values(path)
    except crossings.CrossingError as error:
        raise CharacteristicsError(str(error)) from error
    values = {}
    for (row, place), value in read.items():
        where, _, statistic = place.partition(", ")
        where = where.split()
        sample = None
        if not where or where[0] not in CORNERS:
            raise CharacteristicsError(f"{path}: unknown place {place!r}")
        if len(where) == 3 and where[1] == "sample" and where[2].isdigit() and not statistic:
            sample = int(where[2])
        elif len(where) != 1 or (statistic and " of " not in statistic):
            raise CharacteristicsError(f"{path}: unknown place {place!r}")
        values.setdefault(row, []).append((where[0], sample, value))
    return values


def read_report(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise CharacteristicsError(f"cannot read {path}: {error}") from error


def number(value):
    if value is None:
        return "—"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e4 or magnitude < 1e-3:
        return f"{value:.2e}"
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "reported"


def summary(row, values):
    """Least, typical and greatest value of a row over its corners and samples.

    The typical value is the nominal at tt, or the mean of the tt samples for a row
    that is judged over samples alone.
    """
    entries = values.get(row["name"], [])
    if not entries:
        return None
    numbers = [value for _, _, value in entries]
    nominal = [value for corner, sample, value in entries if corner == "tt" and sample is None]
    samples = [value for corner, sample, value in entries if corner == "tt" and sample is not None]
    if nominal:
        typical = nominal[0]
    elif samples:
        typical = sum(samples) / len(samples)
    else:
        typical = None
    corners = sorted({corner for corner, _, _ in entries}, key=CORNERS.index)
    return min(numbers), typical, max(numbers), corners


def status(row, report):
    """The run's word on a row: met, missed and pending, or a stretch row's note."""
    spec = report.get("checks", {}).get("spec", {})
    if row.get("stretch"):
        for note in spec.get("notes", []):
            match = re.match(rf"stretch row {re.escape(row['name'])}, (\w+)", note)
            if match:
                word = match.group(1)
                return "reported" if word == "measured" else f"stretch, {word}"
        raise CharacteristicsError(f"the report has no note on stretch row {row['name']}")
    for item in spec.get("items", []):
        if item.get("name") == row["name"]:
            if item.get("status") == "pass":
                return "met"
            if item.get("status") == "fail":
                return "missed, pending" if item.get("pending") else "missed"
            raise CharacteristicsError(f"row {row['name']} has status {item.get('status')!r}")
    raise CharacteristicsError(f"the report has no item for row {row['name']}")


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def model_records(folder):
    records = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "model.json")
        records[corner] = read_report(path)
        if "figures" not in records[corner]:
            raise CharacteristicsError(f"{path} has no figures")
    return records


def corner_table(records, figures, unit_column=True):
    rows = []
    for name, label, *unit in figures:
        cells = [label] + ([unit[0]] if unit_column and unit else [])
        for corner in CORNERS:
            value = records[corner]["figures"].get(name)
            if value is None:
                raise CharacteristicsError(f"model figure {name} is missing at {corner}")
            cells.append(number(value))
        rows.append(cells)
    header = ["Figure"] + (["Unit"] if unit_column else []) + CORNERS
    return list_table(header, rows)


def plot_noise(records, output):
    figure, axis = plt.subplots(figsize=(6.0, 4.0), layout="constrained")
    for corner in ("tt", "slow", "fast"):
        record = records[corner]
        frequency = np.asarray(record["frequency_hz"])
        axis.loglog(frequency, np.asarray(record["gate_chain_v"]) * 1e9, linewidth=1,
                    color=COLOURS[corner], label=f"{corner}, chain .noise")
        axis.loglog(frequency, np.asarray(record["gate_model_v"]) * 1e9, linestyle="none",
                    marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, model")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("bias-chain noise at the LNA gate (nV/√Hz)", fontsize=8)
    axis.grid(linewidth=0.3, which="both")
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7)
    figure.suptitle(SOURCE, fontsize=7, color="0.4")
    figure.savefig(output, dpi=100)
    plt.close(figure)


def plot_population(records, values, limits, output):
    figure, axes = plt.subplots(1, 2, figsize=(6.0, 4.0), layout="constrained", sharey=True)
    for axis, corner in zip(axes, ("cold_fast", "hot_slow")):
        record = records[corner]
        counts = np.asarray(record["gm_histogram"], dtype=float)
        edges = np.asarray(record["gm_histogram_edges"])
        density = counts / counts.sum() / np.diff(edges)
        axis.stairs(density, edges, color="0.3", label="model, 120,000 draws")
        samples = [value for place, sample, value in values.get("gm_mismatch_crossings", [])
                   if place == corner and sample is not None]
        if len(samples) != 30:
            raise CharacteristicsError(f"{len(samples)} samples of gm at {corner}, not 30")
        axis.plot(samples, np.full(len(samples), density.max() * 0.05), "|", markersize=12,
                  color=COLOURS[corner], label="30 samples, extracted")
        for limit in limits:
            axis.axvline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("LNA device gm (mS)", fontsize=8)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("probability density (1/mS)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(SOURCE + ", model and op testbenches", fontsize=7, color="0.4")
    figure.savefig(output, dpi=100)
    plt.close(figure)


def source_state(reports):
    """The commit whose sources the runs simulated.

    Every input that a report lists must equal the file now in the tree, so that the
    tables never describe older sources than the commit they name. The layout script, the
    model and the testbenches' scripts count as inputs too.
    """
    inputs = {"layout", "model", "bench"}
    for report in reports:
        for path, digest in report.get("inputs", {}).items():
            full = os.path.normpath(os.path.join(ROOT, path))
            # built files are remade from the layout script, which the status below covers
            if os.path.relpath(full, ROOT).startswith("build" + os.sep):
                continue
            try:
                with open(full, "rb") as handle:
                    found = hashlib.sha256(handle.read()).hexdigest()
            except OSError as error:
                raise CharacteristicsError(f"cannot read the run's input {path}: {error}") from error
            if found != digest:
                raise CharacteristicsError(f"{path} changed after the run")
            inputs.add(os.path.relpath(full, ROOT))
    if len(inputs) == 3:
        raise CharacteristicsError("the reports list no inputs")
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *sorted(inputs)],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharacteristicsError(f"cannot read the commit: {error}") from error
    return head + (" with uncommitted changes to the simulated files" if changed else "")


def write(runs, output):
    reports = {name: read_report(os.path.join(runs, name, "report.json")) for name, _, _ in CONFIGS}
    parts = [".. generated by python3 bench/characteristics.py from the signoff runs of the sources "
             f"at commit {source_state(reports.values())}, do not edit", ""]

    table = []
    for name, files, netlist in CONFIGS:
        folder = os.path.join(runs, name)
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        report = reports[name]
        for row in read_rows(files):
            found = summary(row, values)
            if found is None:
                raise CharacteristicsError(f"{name}: no values for row {row['name']}")
            least, typical, greatest, corners = found
            place = "every corner" if corners == CORNERS else ", ".join(corners)
            samples = f", {row['samples']} samples" if row.get("samples") else ""
            statistic = f" ({row['statistic']})" if row.get("statistic") else ""
            source = netlist
            if row["figure"].startswith("model."):
                source = "model against the chain's .noise on the " + netlist
            table.append([row["name"] + statistic, row.get("about", ""), limit_text(row),
                          number(least), number(typical), number(greatest), row.get("unit", ""),
                          status(row, report),
                          f"{source}, ``signoff run signoff/{name}.toml``, {place}{samples}"])
    parts += ["Electrical characteristics", "--------------------------", "",
              "Least, typical (tt) and greatest value of each row over the five corners and, "
              "where a row names samples, every mismatch sample. A row judged over samples "
              "alone gives the mean of its tt samples as typical, and a row with a statistic "
              "gives that statistic at each corner.", "",
              list_table(["Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Status",
                          "Source"], table, [10, 22, 9, 7, 7, 7, 5, 8, 25])]

    for block in DRAWN:
        area = reports[block].get("figures", {}).get(f"{block}.area_um2")
        if area is None:
            raise CharacteristicsError(f"the {block} report has no area")
        parts += [f"The drawn {block} is {area / 1e6:.4f} mm² (extracted, ``signoff run "
                  f"signoff/{block}.toml``, lvs).", ""]

    records = model_records(os.path.join(runs, "kembias"))
    values = read_values(os.path.join(runs, "kembias", "spec", "values.csv"))
    window = [row for row in read_rows(CONFIGS[0][1]) if row["name"] == "gm_mismatch_crossings"]
    if len(window) != 1:
        raise CharacteristicsError("no single gm_mismatch_crossings row")
    plot_noise(records, os.path.join(ROOT, NOISE_PLOT))
    plot_population(records, values, [window[0]["min"], window[0]["max"]],
                    os.path.join(ROOT, POPULATION_PLOT))
    parts += ["Model", "-----", "",
              "Figures of the model testbench at each corner, from ``signoff run "
              "signoff/kembias.toml``. The chain's density is the .noise run of the whole "
              "chain on the extracted core, and the model's the sum of its named sources.", "",
              corner_table(records, MODEL_FIGURES),
              "Share of the gate noise density at 100 kHz by named source (model, % of the "
              "power).", "",
              corner_table(records, [(name, label) for name, label in SOURCE_FIGURES], False),
              "Paths of the vcas diode's share, as in-phase parts of its gate noise (model, %).",
              "",
              corner_table(records, [(name, label) for name, label in PATH_FIGURES], False),
              "Share of the variance of gm over mismatch by device group (model, %).", "",
              corner_table(records, [(name, label) for name, label in MISMATCH_FIGURES], False)]

    budget = records["tt"].get("budget")
    if not budget:
        raise CharacteristicsError("the tt model record has no noise-figure budget")
    qualities = sorted({point["q"] for point in budget})
    capacitors = sorted({point["cdec_pf"] for point in budget})
    grid = {(point["cdec_pf"], point["q"]): point for point in budget}
    rows = [[f"{capacitor:.4g}"] + [f"{grid[(capacitor, quality)]['nf_added_db']:.2e}"
                                    for quality in qualities] for capacitor in capacitors]
    parts += ["Noise figure that the bias chain adds at 2.4 GHz through the gate at tt, "
              "against Cdec and the choke's Q (model, dB). The row at the design's Cdec "
              "takes its value from the kit's capacitor run.", "",
              list_table(["Cdec (pF)"] + [f"Q {quality:g}" for quality in qualities], rows)]
    rows = [[f"{capacitor:.4g}"] + [f"{grid[(capacitor, quality)]['nf_own_db']:.3f}"
                                    for quality in qualities] for capacitor in capacitors]
    parts += ["LNA noise figure with a noiseless bias at tt (model's fixture run, dB).", "",
              list_table(["Cdec (pF)"] + [f"Q {quality:g}" for quality in qualities], rows)]

    with open(output, "w") as handle:
        handle.write("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--output", default=os.path.join(ROOT, DOC))
    arguments = parser.parse_args(argv)
    try:
        write(arguments.runs, arguments.output)
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
