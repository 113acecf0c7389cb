"""Run the datasheet's sweeps outside CI, draw their plots into doc/ and write doc/figures.rst.

A plot is an entry of PLOTS: the signoff runs that it needs and a function that draws it
from their values and run folders and returns its table. Each run leaves its files in
build/datasheet/KEY/spec/BENCH/CORNER/, where a drawing function can read what a bench
wrote (raw files, or any file a command bench leaves in its folder).
"""

import argparse
import os
import sys
import time
from dataclasses import dataclass, field
from typing import Callable

import matplotlib
import matplotlib.ticker
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import crossings  # noqa: E402
import measure  # noqa: E402
import plot_turnon  # noqa: E402
from crossings import Corner, CrossingError  # noqa: E402

ROOT = crossings.ROOT
CONFIG = crossings.CONFIG
WORK = "build/datasheet"
DOC = "doc/figures.rst"
COMMAND = "make plots"
EXTRACTED = "extracted kembias_core, kembias_mirror and kembias_pd"

# the locked corners, named as in the locked limits
LOCKED = [
    Corner("tt", "tt", 1.8, 27),
    Corner("slow", "ss", 1.62, 0, "high"),
    Corner("fast", "ff", 1.98, 85, "low"),
    Corner("cold_fast", "ff", 1.98, 0, "low"),
    Corner("hot_slow", "ss", 1.62, 85, "high"),
]
TEMPERATURES = (0, 15, 27, 45, 65, 85)
THERMAL = [Corner(f"thermal_{process}_{temp}c", process, 1.8, temp)
           for process in ("tt", "ss", "ff") for temp in TEMPERATURES]
FINGERS = (32, 36, 40, 44, 48, 52, 56)
ADDED = (0, 2, 4, 6, 8, 10)

DPI = 100
SIZE = (6.0, 4.0)
COLOURS = {"tt": "k", "slow": "tab:blue", "fast": "tab:red", "cold_fast": "tab:purple",
           "hot_slow": "tab:orange", "ss": "tab:blue", "ff": "tab:red"}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    key: str
    benches: tuple
    corners: tuple
    samples: int = 0


@dataclass
class Table:
    header: list
    rows: list
    note: str = ""


@dataclass
class Plot:
    name: str
    title: str
    runs: tuple
    draw: Callable
    netlist: str = EXTRACTED
    tables: list = field(default_factory=list)


# scratch configuration

def sweep_rows():
    """Rows of the gmsweep figures, which only report."""
    rows = []
    for count in FINGERS:
        rows.append((f"gm_fingers_{count}", f"gmsweep.gm_f{count}_ms", "mS"))
        rows.append((f"id_fingers_{count}", f"gmsweep.id_f{count}_ma", "mA"))
    for added in ADDED:
        rows.append((f"gm_added_{added}ohm", f"gmsweep.gm_r{added}_ms", "mS"))
        rows.append((f"id_added_{added}ohm", f"gmsweep.id_r{added}_ma", "mA"))
    return rows


def write_scratch(work):
    os.makedirs(work, exist_ok=True)
    parts = [f'include = "{CONFIG}"\n']
    parts += [crossings.corner_toml(corner) for corner in THERMAL]
    parts.append('[[bench]]\nname = "gmsweep"\ndeck = "bench/gmsweep.spice"\n')
    for name, figure, unit in sweep_rows():
        parts.append(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nunit = "{unit}"\n'
                     f'stretch = true\nabout = "sweep of the lna device"\n')
    return crossings.write_config(os.path.join(work, "datasheet.toml"), parts)


def run_all(config, runs, jobs):
    """Each run once; returns its folder and values by key, and every failure."""
    folders, values, failures = {}, {}, {}
    for run in runs:
        out = os.path.join(WORK, run.key)
        found, failed = crossings.simulate(config, list(run.benches), list(run.corners), out, jobs,
                                           samples=run.samples)
        folders[run.key] = out
        values[run.key] = found
        failures.update({(run.key, *key): message for key, message in failed.items()})
    return folders, values, failures


def figure_value(values, row, corner):
    value = values.get((row, corner))
    if value is None:
        raise DatasheetError(f"no {row} figure at {corner}")
    return value


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, layout="constrained")
    for axis in np.atleast_1d(axes):
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=8)
    return figure, axes


def caption(figure, plot):
    figure.suptitle(f"{plot.netlist.split(',')[0]}, {COMMAND}", fontsize=7, color="0.4")


# plots

def draw_temperature(plot, folders, values):
    thermal = values["thermal"]
    figure, axis = new_figure()
    rows = [[f"{temp:g}"] for temp in TEMPERATURES]
    for process in ("tt", "ss", "ff"):
        gm = [figure_value(thermal, "gm", f"thermal_{process}_{temp}c") for temp in TEMPERATURES]
        axis.plot(TEMPERATURES, gm, marker="o", markersize=3, linewidth=1,
                  color=COLOURS[process], label=process)
        for row, value in zip(rows, gm):
            row.append(f"{value:.2f}")
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("LNA device gm (mS)", fontsize=8)
    axis.legend(fontsize=8)
    caption(figure, plot)
    note = "Each process runs at 1.8 V with typical resistors and capacitors."
    return figure, [Table(["Temperature (C)", "tt (mS)", "ss (mS)", "ff (mS)"], rows, note)]


def draw_size(plot, folders, values):
    sweep = values["gmsweep"]
    figure, (by_fingers, by_resistance) = new_figure(2)
    finger_rows = [[str(count)] for count in FINGERS]
    resistance_rows = [[f"{added:g}"] for added in ADDED]
    for corner in LOCKED:
        gm = [figure_value(sweep, f"gm_fingers_{count}", corner.name) for count in FINGERS]
        by_fingers.plot(FINGERS, gm, marker="o", markersize=3, linewidth=1,
                        color=COLOURS[corner.name], label=corner.name)
        for row, value in zip(finger_rows, gm):
            row.append(f"{value:.2f}")
        gm = [figure_value(sweep, f"gm_added_{added}ohm", corner.name) for added in ADDED]
        by_resistance.plot(ADDED, gm, marker="o", markersize=3, linewidth=1,
                           color=COLOURS[corner.name], label=corner.name)
        for row, value in zip(resistance_rows, gm):
            row.append(f"{value:.2f}")
    by_fingers.set_xlabel("fingers of M1 and M2", fontsize=8)
    by_fingers.set_ylabel("LNA device gm (mS)", fontsize=8)
    by_resistance.set_xlabel("resistance added in M1's source (ohm)", fontsize=8)
    by_fingers.legend(fontsize=7)
    caption(figure, plot)
    names = [f"{corner.name} (mS)" for corner in LOCKED]
    return figure, [
        Table(["Fingers"] + names, finger_rows,
              "M1 and its cascode M2 are resized together, 5 µm a finger, with 40 in the fixture."),
        Table(["Added (Ω)"] + names, resistance_rows,
              "The resistance is added in series with the source inductor's 1.1 Ω loss, "
              "with M1 at 40 fingers."),
    ]


def draw_zback(plot, folders, values):
    figure, axis = new_figure()
    rows = []
    for corner in LOCKED:
        folder = os.path.join(folders["zback"], "spec", "zback", corner.name)
        try:
            data = measure.read_raw(os.path.join(folder, "zback.raw"))
            frequency = data["frequency"].real
            magnitude = np.abs(data["z"])
            peak = measure.bench_zback(folder)
        except (measure.MeasureError, KeyError) as error:
            raise DatasheetError(f"zback at {corner.name}: {error!r}") from error
        at_10mhz = figure_value(values["zback"], "z_back", corner.name)
        axis.semilogx(frequency / 1e6, magnitude, linewidth=1, color=COLOURS[corner.name],
                      label=corner.name)
        rows.append([corner.name, f"{at_10mhz:.1f}", f"{peak['zpeak_ohm']:.1f}",
                     f"{peak['zpeak_mhz']:.1f}"])
    axis.axhline(100, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("|Z| seen back from the LNA gate (ohm)", fontsize=8)
    axis.set_xlim(1, 100)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.legend(fontsize=8)
    caption(figure, plot)
    return figure, [Table(["Corner", "At 10 MHz (Ω)", "Peak (Ω)", "Peak at (MHz)"], rows,
                          "The dashed line is the specification's 100 Ω at 10 MHz. The peak is "
                          "the largest value from 1 to 100 MHz, as the z_back_peak row takes it.")]


def draw_turnon(plot, folders, values):
    runs = os.path.join(folders["turnon"], "spec", "{bench}", "{corner}", "{bench}.raw")
    output = os.path.join("doc", f"{plot.name}.png")
    arguments = ["--runs", runs, "--output", output, "--netlist", f"extracted core, {COMMAND}",
                 "--size", *(str(inches) for inches in SIZE)]
    if plot_turnon.main(arguments) != 0:
        raise DatasheetError("plot_turnon failed")
    rows = []
    for bench, _ in plot_turnon.BENCHES:
        for corner in plot_turnon.CORNERS:
            folder = os.path.join(folders["turnon"], "spec", bench, corner)
            try:
                figures = measure.transient_figures(folder, f"{bench}.raw")
            except (measure.MeasureError, KeyError) as error:
                raise DatasheetError(f"{bench} at {corner}: {error!r}") from error
            rows.append([bench, corner, f"{figures['settle_us']:.1f}", f"{figures['overshoot_pct']:.3f}"])
    return None, [Table(["Testbench", "Corner", "Settling to 1 % (µs)", "Overshoot (%)"], rows,
                        "Settling and overshoot are taken as the settle_ramp and settle_pd rows "
                        "take them, from the start of the ramp or the release.")]


PLOTS = [
    Plot("gm_temperature", "gm against temperature",
         (Run("thermal", ("op",), tuple(THERMAL)),), draw_temperature),
    Plot("gm_size", "gm against the LNA device's size and source resistance",
         (Run("gmsweep", ("gmsweep",), tuple(LOCKED)),), draw_size),
    Plot("zback", "Impedance seen back from the LNA gate",
         (Run("zback", ("zback",), tuple(LOCKED)),), draw_zback),
    Plot("turnon", "LNA current at turn-on",
         (Run("turnon", ("ramp", "pdrelease"),
              tuple(corner for corner in LOCKED if corner.name in plot_turnon.CORNERS)),),
         draw_turnon),
]


# document

def table_lines(table):
    lines = crossings.list_table(table.header, table.rows)
    if table.note:
        lines = [table.note, ""] + lines
    return lines


def write_doc(path, drawn, commit):
    lines = [
        f".. generated by {COMMAND} (python3 bench/datasheet.py), do not edit",
        "",
        "Datasheet figures",
        "=================",
        "",
        f"The plots in this folder and the figures below come from ``{COMMAND}`` at commit {commit}, "
        "without mismatch and outside CI. Each section names the netlist that was simulated.",
        "",
    ]
    for plot, tables in drawn:
        lines += [plot.title, "-" * len(plot.title), "",
                  f".. image:: {plot.name}.png", "",
                  f"The runs simulate the {plot.netlist}.", ""]
        for table in tables:
            lines += table_lines(table) + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def print_tables(plot, tables):
    print(f"{plot.title} ({plot.netlist})")
    for table in tables:
        print("  " + " | ".join(table.header))
        for row in table.rows:
            print("  " + " | ".join(row))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="+", choices=[plot.name for plot in PLOTS],
                        help="draw these plots alone, and leave doc/figures.rst as it is")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("use one or two cores")

    os.chdir(ROOT)
    start = time.monotonic()
    chosen = [plot for plot in PLOTS if not arguments.only or plot.name in arguments.only]
    runs = []
    for plot in chosen:
        runs += [run for run in plot.runs if run not in runs]
    try:
        commit, changes = crossings.source_state()
        if changes:
            commit += ", with local changes to the circuit or testbenches"
        config = write_scratch(WORK)
        folders, values, failures = run_all(config, runs, arguments.jobs)
        if failures:
            for key, message in sorted(failures.items()):
                print(f"failed: {' at '.join(key)}: {message}", file=sys.stderr)
            raise DatasheetError(f"{len(failures)} runs failed")
        drawn = []
        for plot in chosen:
            figure, tables = plot.draw(plot, folders, values)
            if figure is not None:
                figure.savefig(os.path.join("doc", f"{plot.name}.png"), dpi=DPI)
                plt.close(figure)
            print_tables(plot, tables)
            drawn.append((plot, tables))
        if not arguments.only:
            write_doc(DOC, drawn, commit)
    except (DatasheetError, CrossingError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"drew {len(drawn)} plots in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
