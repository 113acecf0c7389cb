"""Run the testbenches once at the crossings of the specification's ranges and write doc/crossings.rst."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LIMITS = "signoff/kembias.limits.toml"
CONFIG = "signoff/kembias.toml"
HEADROOM = "signoff/kembias_headroom.toml"
REFERENCE = "circuit/kembias_ref.spice"
WORK = "build/crossings"
DOC = "doc/crossings.rst"

BENCHES = ["op", "zback", "ripple", "ramp", "pdrelease", "stability"]
ROWS = ["gm", "z_back", "ripple", "settle_ramp", "settle_pd",
        "stability_fvf", "stability_replica", "current"]
HEADROOM_ROWS = ["sat_margin"]

# loop crossovers, printed beside the margins
EXTRAS = [
    ("crossover_fvf", "stability.crossover_fvf_mhz", "MHz", "crossover of the output follower loop"),
    ("crossover_replica", "stability.crossover_replica_mhz", "MHz", "crossover of the replica loop"),
]

RREF_ROW = "rref"


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str | None = None

    def label(self):
        passives = self.passives or "typical"
        return f"{self.process}, {self.vdd:.2f} V, {self.temp:g} C, {passives}"


CROSSINGS = [
    Corner("ss_cold_low_1v62", "ss", 1.62, 0, "low"),
    Corner("ss_cold_low_1v98", "ss", 1.98, 0, "low"),
    Corner("ff_hot_low_1v62", "ff", 1.62, 85, "low"),
    Corner("ff_hot_high_1v98", "ff", 1.98, 85, "high"),
    Corner("sf_typical", "sf", 1.8, 27),
    Corner("fs_typical", "fs", 1.8, 27),
]

TRACKING = [Corner(f"track_{process}_{temp}c", process, 1.8, temp)
            for process in ("tt", "ss", "ff") for temp in (0, 27, 85)]
TRACKING_BASE = "track_tt_27c"


@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    unit: str
    about: str
    low: float | None = None
    high: float | None = None

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return "reported"


# limits

def load_limits(path, names):
    """The named rows of a limits file, in the order given."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error

    rows = {row.get("name"): row for row in data.get("spec", [])}
    limits = []
    for name in names:
        if name not in rows:
            raise CrossingError(f"{path}: no row {name}")
        row = rows[name]
        try:
            low = float(row["min"]) if "min" in row else None
            high = float(row["max"]) if "max" in row else None
            limit = Limit(name, str(row["figure"]), str(row.get("unit", "")),
                          str(row.get("about", "")), low, high)
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"{path}: row {name} is garbled") from error
        if low is None and high is None:
            raise CrossingError(f"{path}: row {name} has no limit")
        limits.append(limit)
    return limits


# judging

def margin(value, limit):
    """Distance inside the limit in the figure's unit, negative outside."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{limit.row}: {value!r} is not a figure")
    distances = []
    if limit.low is not None:
        distances.append(value - limit.low)
    if limit.high is not None:
        distances.append(limit.high - value)
    if not distances:
        raise CrossingError(f"{limit.row}: no limit to judge against")
    return min(distances)


def judge(value, limit):
    """met, missed, or failed for a run that left no figure."""
    if value is None:
        return "failed"
    return "met" if margin(value, limit) >= 0 else "missed"


def worst(figures, limit):
    """The corner and figure with the least margin; a failed run is worse than any figure."""
    if not figures:
        raise CrossingError(f"{limit.row}: no corners to judge")
    chosen = None
    chosen_margin = None
    for corner, value in figures.items():
        this = -math.inf if value is None else margin(value, limit)
        if chosen is None or this < chosen_margin:
            chosen, chosen_margin = corner, this
    return chosen, figures[chosen]


# signoff results

def read_values(path):
    """Figures of a signoff values.csv, keyed by (row, corner)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise CrossingError(f"{path}: no header of row, where, value")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 3:
            raise CrossingError(f"{path}:{number}: short line")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise CrossingError(f"{path}:{number}: unparsed value {fields[2]!r}") from error
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: value is not finite")
        values[(fields[0], fields[1])] = value
    return values


def run_failures(output, benches, corners):
    """Messages of the runs that signoff reported as failed, keyed by (bench, corner)."""
    failures = {}
    figures = re.compile(r"^\s*[A-Za-z_]\w*=\S+(,\s*[A-Za-z_]\w*=\S+)*\s*$")
    for line in output.splitlines():
        match = re.match(r"^(\w+) (\S+): (.*)$", line)
        if not match:
            continue
        bench, corner, rest = match.groups()
        if bench in benches and corner in corners and not figures.match(rest):
            failures[(bench, corner)] = rest.strip()
    return failures


# scratch configuration

def reference_resistor(path):
    """Model name and parameters of the reference resistor xrref."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == "xrref":
            if len(fields) < 6 or "res_high_po" not in fields[4]:
                raise CrossingError(f"{path}: xrref is not a res_high_po")
            parameters = " ".join(fields[5:])
            if not re.search(r"\bw=", parameters) or not re.search(r"\bl=", parameters):
                raise CrossingError(f"{path}: xrref has no w or l")
            return fields[4], parameters
    raise CrossingError(f"{path}: no xrref")


def corner_toml(corner):
    lines = ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
             f"vdd = {corner.vdd}", f"temp = {corner.temp}"]
    if corner.passives:
        lines += [f'res = "{corner.passives}"', f'cap = "{corner.passives}"']
    return "\n".join(lines) + "\n"


def write_config(path, parts):
    """Write a scratch configuration and have signoff read it before anything runs."""
    with open(path, "w") as handle:
        handle.write("\n".join(parts))
    check = subprocess.run(["signoff", "validate", path], capture_output=True, text=True)
    if check.returncode != 0:
        raise CrossingError(f"signoff validate {path}: {check.stdout}{check.stderr}")
    return path


def write_scratch(work, model, parameters):
    os.makedirs(work, exist_ok=True)
    deck = os.path.join(work, "rref.spice")
    # 0.07 v is about what rref carries in the chain; the kit's model has no voltage coefficient
    with open(deck, "w") as handle:
        handle.write(
            "kembias rref: the reference resistor alone at the corner\n\n"
            "vforce top 0 0.07\n"
            f"xrref top 0 0 {model} {parameters}\n\n"
            ".control\n"
            "op\n"
            "let rref_kohm = -0.07 / i(vforce) / 1e3\n"
            "print rref_kohm\n"
            ".endc\n"
            ".end\n")

    parts = [f'include = "{CONFIG}"\n']
    parts += [corner_toml(corner) for corner in CROSSINGS + TRACKING]
    parts.append(f'[[bench]]\nname = "rref"\ndeck = "{deck}"\n')
    parts.append(
        f'[[spec]]\nname = "{RREF_ROW}"\nfigure = "rref.rref_kohm"\nunit = "kohm"\n'
        'stretch = true\nabout = "reference resistor alone"\n'
        'reason = "the resistor alone has no supply"\n')
    for name, figure, unit, about in EXTRAS:
        parts.append(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nunit = "{unit}"\n'
                     f'stretch = true\nabout = "{about}"\n')
    config = os.path.join(work, "crossings.toml")
    with open(config, "w") as handle:
        handle.write("\n".join(parts))

    headroom = os.path.join(work, "headroom.toml")
    with open(headroom, "w") as handle:
        handle.write("\n".join([f'include = "{HEADROOM}"\n'] + [corner_toml(corner) for corner in CROSSINGS]))
    return config, headroom


def simulate(config, benches, corners, out, jobs, samples=0, schematic=False, seed=None,
             strict=False):
    """One signoff sim call; returns its values and the failures that it printed.

    corners are Corner entries or the names of the configuration's own. With strict, a
    failure raises instead of being returned.
    """
    shutil.rmtree(out, ignore_errors=True)
    names = [getattr(corner, "name", corner) for corner in corners]
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(names),
               "--samples", str(samples), "--out", out, "-j", str(jobs)]
    if seed is not None:
        command += ["--seed", str(seed)]
    if schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(out + ".log", "w") as handle:
        handle.write(output)
    sys.stdout.write(output)

    failures = run_failures(output, benches, names)
    # signoff sim exits 1 when a row is missed, which is expected here
    if result.returncode not in (0, 1):
        for bench in benches:
            for name in names:
                failures.setdefault((bench, name), f"signoff sim exited with {result.returncode}")
    try:
        values = read_values(os.path.join(out, "spec", "values.csv"))
    except CrossingError as error:
        values = {}
        for bench in benches:
            for name in names:
                failures.setdefault((bench, name), str(error))
    if strict and failures:
        raise CrossingError("; ".join(f"{bench} at {name}: {message}"
                                      for (bench, name), message in sorted(failures.items())))
    return values, failures


# document

def cell(value, status):
    if status == "failed":
        return "**failed**"
    text = f"{value:.4g}"
    return f"**{text} missed**" if status == "missed" else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines


def source_state():
    """The short commit and whether the circuit or testbenches have local changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "circuit", "bench"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"cannot read the commit: {error}") from error
    return commit, bool(changes)


def source_line():
    commit, changes = source_state()
    local = ", with local changes to the circuit or testbenches," if changes else ""
    return (f"The figures below come from ``make crossings`` at commit {commit}{local} without mismatch, "
            f"on the extracted kembias_core, kembias_mirror and kembias_pd. "
            f"The saturation margin comes from the schematic, because the extraction renames every device.")


def crossing_table(limits, values, failures):
    misses = []
    rows = []
    for limit in limits:
        bench = limit.figure.split(".")[0]
        figures = {corner.name: values.get((limit.row, corner.name)) for corner in CROSSINGS}
        entries = []
        for corner in CROSSINGS:
            value = figures[corner.name]
            status = judge(value, limit)
            entries.append(cell(value, status))
            if status == "missed":
                misses.append(f"{limit.row} at {corner.label()}: {value:.4g} {limit.unit} "
                              f"against {limit.text()}")
            elif status == "failed" and (bench, corner.name) not in failures:
                failures[(bench, corner.name)] = f"no {limit.row} figure in the run's values"
        place, value = worst(figures, limit)
        label = next(corner.label() for corner in CROSSINGS if corner.name == place)
        worst_text = f"failed at {label}" if value is None else f"{value:.4g} at {label}"
        rows.append([f"{limit.row} ({limit.unit})", limit.text(), *entries, worst_text])

    for name, figure, unit, _ in EXTRAS:
        entries = []
        for corner in CROSSINGS:
            value = values.get((name, corner.name))
            entries.append("**failed**" if value is None else f"{value:.4g}")
        rows.append([f"{name} ({unit})", "reported", *entries, ""])

    header = ["Row", "Limit", *[corner.label() for corner in CROSSINGS], "Worst"]
    return list_table(header, rows), misses


def tracking_table(values):
    base_gm = values.get(("gm", TRACKING_BASE))
    base_r = values.get((RREF_ROW, TRACKING_BASE))
    rows = []
    departures = {}
    for corner in TRACKING:
        gm = values.get(("gm", corner.name))
        resistance = values.get((RREF_ROW, corner.name))
        if None in (gm, resistance, base_gm, base_r):
            departure = None
        else:
            departure = 100 * (gm * resistance / (base_gm * base_r) - 1)
            departures[corner] = departure
        rows.append([corner.process, f"{corner.temp:g}",
                     "**failed**" if gm is None else f"{gm:.4g}",
                     "**failed**" if resistance is None else f"{resistance:.4g}",
                     "**failed**" if departure is None else f"{departure:+.2f}"])
    header = ["Process", "Temperature (C)", "gm (mS)", "Rref (kΩ)", "gm·Rref against tt, 27 C (%)"]
    return list_table(header, rows), departures


def write_doc(path, limits, crossing_values, tracking_values, failures, resistor):
    table, misses = crossing_table(limits, crossing_values, failures)
    tracking, departures = tracking_table(tracking_values)
    model, parameters = resistor

    lines = [
        ".. generated by make crossings (python3 bench/crossings.py), do not edit",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners are tt, slow (ss, 1.62 V, 0 C, resistors and capacitors high), "
        "fast (ff, 1.98 V, 85 C, low), cold_fast (ff, 1.98 V, 0 C, low) and hot_slow "
        "(ss, 1.62 V, 85 C, high). The crossings are combinations of the specification's ranges "
        "that the locked corners leave out: slow transistors in the cold with low passives at "
        "both ends of the supply, fast transistors hot at low supply, fast transistors hot with "
        "high passives at high supply, and the skewed process corners sf and fs. The op, zback, "
        "ripple, ramp, pdrelease, stability and headroom testbenches run once at each crossing, without "
        "mismatch and outside CI. A miss here is recorded, and the locked rows are not changed "
        "by it.",
        "",
        source_line(),
        "",
        "Corners",
        "-------",
        "",
        *list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                    [[corner.label(), corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}",
                      corner.passives or "typical"] for corner in CROSSINGS]),
        "",
        "Figures",
        "-------",
        "",
        "Each limit is the specification's, read from the locked limits, except the saturation "
        "margin, which is the project's own and comes from the headroom configuration. A figure outside its "
        "limit is marked missed, and a testbench that did not run at a crossing is marked "
        "failed. The worst column names the crossing with the least margin to the limit. The "
        "specification holds the own current at typical only. Its row is judged here against "
        "the same limit so that a crossing that draws more stands out. The loop crossover "
        "frequencies come from the stability testbench and have no limit.",
        "",
        *table,
        "",
    ]
    if misses:
        lines += ["The misses are:", ""] + [f"- {miss}" for miss in misses] + [""]
    else:
        lines += ["No figure misses its limit at these crossings.", ""]
    if failures:
        lines += ["These runs failed:", ""]
        labels = {corner.name: corner.label() for corner in CROSSINGS}
        lines += [f"- {bench} at {labels.get(name, name)}: {message}"
                  for (bench, name), message in sorted(failures.items())]
        lines.append("")

    lines += [
        "Tracking",
        "--------",
        "",
        "The LNA device's gm should follow 1/R of the reference resistor, so gm·Rref should "
        "hold still over process and temperature. The op testbench runs at tt, ss and ff at "
        "0, 27 and 85 C, at 1.8 V with typical passives. Rref at each point comes from a "
        f"separate simulation of the kit's {model} at the reference resistor's size "
        f"(``{parameters}``) at that corner and temperature. The last column is gm·Rref relative "
        "to its value at tt and 27 C.",
        "",
        *tracking,
        "",
    ]
    if departures:
        corner = max(departures, key=lambda key: abs(departures[key]))
        lines.append(f"The largest departure is {departures[corner]:+.2f} % at "
                     f"{corner.process} and {corner.temp:g} C.")
        lines.append("")

    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--doc", default=DOC)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("use one or two cores")

    os.chdir(ROOT)
    start = time.monotonic()
    try:
        limits = load_limits(LIMITS, ROWS) + load_limits(HEADROOM, HEADROOM_ROWS)
        resistor = reference_resistor(REFERENCE)
        config, headroom = write_scratch(WORK, *resistor)
        for scratch in (config, headroom):
            check = subprocess.run(["signoff", "validate", scratch], capture_output=True, text=True)
            if check.returncode != 0:
                raise CrossingError(f"signoff validate {scratch}: {check.stdout}{check.stderr}")

        crossing_values, failures = simulate(config, BENCHES, CROSSINGS,
                                             os.path.join(WORK, "corners"), arguments.jobs)
        headroom_values, headroom_failures = simulate(headroom, ["headroom"], CROSSINGS,
                                                      os.path.join(WORK, "headroom"), arguments.jobs)
        crossing_values.update(headroom_values)
        failures.update(headroom_failures)
        tracking_values, tracking_failures = simulate(config, ["op", "rref"], TRACKING,
                                                      os.path.join(WORK, "tracking"), arguments.jobs)
        failures.update(tracking_failures)
        for corner in TRACKING:
            for row, bench in (("gm", "op"), (RREF_ROW, "rref")):
                if (row, corner.name) not in tracking_values:
                    failures.setdefault((bench, corner.name), f"no {row} figure in the run's values")

        misses = write_doc(arguments.doc, limits, crossing_values, tracking_values, failures, resistor)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    print(f"wrote {arguments.doc} in {time.monotonic() - start:.0f} s")
    for miss in misses:
        print(f"missed: {miss}")
    for (bench, name), message in sorted(failures.items()):
        print(f"failed: {bench} at {name}: {message}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
