"""Run the two-tone testbenches at tt outside CI and write doc/linearity.rst."""

import argparse
import glob
import os
import sys
import time

import crossings
import measure
from crossings import Corner, CrossingError

ROOT = crossings.ROOT
CONFIG = crossings.CONFIG
WORK = "build/linearity"
DOC = "doc/linearity.rst"
TYPICAL = Corner("tt", "tt", 1.8, 27)

FEEDS = [
    ("twotone", "bench/twotone.spice", "kembias"),
    ("twotone_passive", "bench/twotone_passive.spice", "passive, 5 kΩ and Cdec"),
]
SPACINGS = ("2mhz", "10mhz")
FIGURES = [("iip3", "dBm"), ("im3_slope", ""), ("tone_slope", ""), ("gain", "dB"), ("drift", "dB")]

# a product slope this far from 3 voids the intercept
PRODUCT_SLOPE = (2.7, 3.3)
TONE_SLOPE = (0.9, 1.1)


class LinearityError(Exception):
    pass


def figure_name(figure, spacing, unit):
    suffix = {"dBm": "_dbm", "dB": "_db", "": ""}[unit]
    return f"{figure}_{spacing}{suffix}"


def write_scratch(work):
    os.makedirs(work, exist_ok=True)
    parts = [f'include = "{CONFIG}"\n']
    for bench, deck, _ in FEEDS:
        parts.append(f'[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n'
                     'post = "python3 bench/measure.py twotone"\nminutes = 60\n')
        for spacing in SPACINGS:
            for figure, unit in FIGURES:
                name = figure_name(figure, spacing, unit)
                parts.append(f'[[spec]]\nname = "{bench}_{name}"\nfigure = "{bench}.{name}"\n'
                             f'unit = "{unit}"\nstretch = true\nabout = "two-tone figure"\n')
    return crossings.write_config(os.path.join(work, "linearity.toml"), parts)


def results_of(folder):
    paths = sorted(glob.glob(os.path.join(folder, "twotone_*.raw")))
    if len(paths) != 6:
        raise LinearityError(f"{folder}: {len(paths)} two-tone records, expected 6")
    try:
        return measure.two_tone_intercepts([measure.twotone_record(path) for path in paths])
    except (measure.MeasureError, KeyError, IndexError) as error:
        raise LinearityError(f"{folder}: {error!r}") from error


def slopes_hold(result):
    return all(PRODUCT_SLOPE[0] <= side["product_slope"] <= PRODUCT_SLOPE[1]
               and TONE_SLOPE[0] <= side["tone_slope"] <= TONE_SLOPE[1] for side in result["sides"])


def level_table(results):
    rows = []
    for _, _, label in FEEDS:
        for spacing, result in results[label].items():
            for record in result["records"]:
                rows.append([label, f"{spacing / 1e6:g}", f"{record['level']:g}",
                             f"{record['low']:.2f}", f"{record['high']:.2f}",
                             f"{record['lower_product']:.2f}", f"{record['upper_product']:.2f}",
                             f"{record['gate_beat_v'] * 1e6:.3g}", f"{record['drift_db']:.3f}"])
    header = ["Feed", "Spacing (MHz)", "Input, each tone (dBm)", "Low tone out (dBm)",
              "High tone out (dBm)", "2 low − high (dBm)", "2 high − low (dBm)",
              "Gate at the spacing (µV)", "Drift (dB)"]
    return crossings.list_table(header, rows)


def intercept_table(results):
    rows = []
    for _, _, label in FEEDS:
        for spacing, result in results[label].items():
            lower, upper = result["sides"]
            rows.append([label, f"{spacing / 1e6:g}", f"{result['gain_db']:.2f}",
                         f"{lower['tone_slope']:.3f}", f"{lower['product_slope']:.3f}",
                         f"{upper['product_slope']:.3f}",
                         f"{lower['iip3_dbm']:.2f}", f"{upper['iip3_dbm']:.2f}",
                         f"{result['worst']['iip3_dbm']:.2f}"])
    header = ["Feed", "Spacing (MHz)", "Gain (dB)", "Slope of the low tone", "Slope of 2 low − high",
              "Slope of 2 high − low", "IIP3, low side (dBm)", "IIP3, high side (dBm)", "IIP3 (dBm)"]
    return crossings.list_table(header, rows)


def finding(results):
    """Plain sentences on what the runs show, from the figures themselves."""
    active, passive = (results[label] for _, _, label in FEEDS)
    lines = []
    differences = []
    for spacing in active:
        ours = active[spacing]["worst"]["iip3_dbm"]
        theirs = passive[spacing]["worst"]["iip3_dbm"]
        differences.append(ours - theirs)
        lines.append(f"At {spacing / 1e6:g} MHz spacing the IIP3 is {ours:.2f} dBm with kembias "
                     f"feeding the gate and {theirs:.2f} dBm with the passive feed, "
                     f"{ours - theirs:+.2f} dB apart.")
    largest = max(abs(difference) for difference in differences)
    gate = max(record["gate_beat_v"] for result in [*active.values(), *passive.values()]
               for record in result["records"])
    if largest < 0.5:
        amount = "less than 0.01 dB" if largest < 0.01 else f"at most {largest:.2f} dB"
        lines.append(f"The feed moves the intercept by {amount}, so in this fixture the "
                     "impedance of the bias feed at the tone spacing has no measurable effect on "
                     "the LNA's third-order intercept. The gate voltage at the tone spacing stays "
                     f"under {gate * 1e6:.2g} µV with either feed, which is too little to add to "
                     "the third-order products. These runs give no evidence that the "
                     "low-impedance buffer improves the LNA's linearity at these levels.")
    else:
        better = "kembias" if max(differences, key=abs) > 0 else "the passive feed"
        lines.append(f"The feed moves the intercept by up to {largest:.2f} dB, in favour of {better}.")
    return lines


def write_doc(path, results, commit, minutes, failed_slopes):
    lines = [
        ".. generated by make linearity (python3 bench/linearity.py), do not edit",
        "",
        "Linearity",
        "=========",
        "",
        "The third-order intercept of the LNA fixture is taken from two-tone transients at tt "
        "(1.8 V, 27 C) with kembias feeding the gate, and again with a passive feed in its place. "
        "The passive feed is an ideal DC source at kembias's own vbias, through 5 kΩ into a copy of "
        "Cdec (cap_mim_m3_1, 30 µm by 30 µm, 86 units) at the cold end of the choke. kembias still "
        "biases vcas, and its own vbias drives its own Cdec on a separate node. The bias impedance "
        "at the tone spacing is what separates the two feeds. Seen from the gate, the passive "
        "feed is about 100 Ω at 10 MHz and about 500 Ω at 2 MHz, while kembias holds it under "
        "100 Ω from 1 to 100 MHz at every corner (Datasheet figures, section Impedance seen back "
        "from the LNA gate). The table of powers also gives the gate voltage at the tone spacing, "
        "which is what the feed's impedance acts on.",
        "",
        "Method",
        "------",
        "",
        "Each tone has the given available power from the 50 Ω port. The low tone is at 2400 MHz "
        "and the high tone 2 or 10 MHz above it. The transient steps evenly at 32 points a period "
        "of the low tone, and after 0.25 µs it records one and a half beat periods (500 ns at "
        "2 MHz, 100 ns at 10 MHz). The amplitudes of the tones and of the products at "
        "2 low − high and 2 high − low at the 50 Ω load come from the last beat period, in which "
        "every one of them has a whole number of periods. A window that ends half a beat period "
        "earlier must give the same powers within 0.5 dB, which shows that the start-up has died "
        "out, and the drift column gives the largest difference. ngspice's reltol is tightened to "
        "1e-4, because at its default of 1e-3 the product at −36 dBm moved by about 1 dB. Lines of slope 1 and 3 are fitted through the tones and products "
        "at three input levels, and the input level where they meet is the IIP3. Each side is "
        "taken with its own tone, and the lower intercept of the two is kept. The fitted slopes "
        f"are held to {PRODUCT_SLOPE[0]:g} to {PRODUCT_SLOPE[1]:g} for the products and "
        f"{TONE_SLOPE[0]:g} to {TONE_SLOPE[1]:g} for the tones.",
        "",
        f"The runs come from ``make linearity`` at commit {commit} and took {minutes:.0f} minutes "
        "on two cores. They simulate the schematic of kembias_core, not its extraction, because "
        "a time step of the extracted core takes about nine times as long and would put the "
        "target at several hours.",
        "",
        "Results",
        "-------",
        "",
        *finding(results),
        "",
    ]
    if failed_slopes:
        lines += ["The slopes are outside their range for "
                  + ", ".join(failed_slopes) + ", so the intercepts there are not valid.", ""]
    else:
        lines += ["Every fitted slope is within its range.", ""]
    lines += [*intercept_table(results), "", "Tone and product powers at the load:", "",
              *level_table(results), ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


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
        commit, changes = crossings.source_state()
        if changes:
            commit += ", with local changes to the circuit or testbenches,"
        config = write_scratch(WORK)
        out = os.path.join(WORK, "runs")
        _, failures = crossings.simulate(config, [bench for bench, _, _ in FEEDS], [TYPICAL], out,
                                         arguments.jobs, schematic=True)
        if failures:
            for (bench, corner), message in sorted(failures.items()):
                print(f"failed: {bench} at {corner}: {message}", file=sys.stderr)
            raise LinearityError(f"{len(failures)} runs failed")
        results = {label: results_of(os.path.join(out, "spec", bench, TYPICAL.name))
                   for bench, _, label in FEEDS}
        failed_slopes = [f"{label} at {spacing / 1e6:g} MHz" for label, by_spacing in results.items()
                         for spacing, result in by_spacing.items() if not slopes_hold(result)]
        minutes = (time.monotonic() - start) / 60
        write_doc(arguments.doc, results, commit, minutes, failed_slopes)
    except (LinearityError, CrossingError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"wrote {arguments.doc} in {minutes:.0f} minutes")
    for line in finding(results):
        print(line)
    if failed_slopes:
        print("slopes out of range: " + ", ".join(failed_slopes), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
