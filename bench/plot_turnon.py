"""Generates doc/turnon.png, the LNA current at turn-on, from the raw files of ramp and pdrelease runs.

    signoff sim signoff/kembias.toml ramp --corner tt,slow --samples 0
    signoff sim signoff/kembias.toml pdrelease --corner tt,slow --samples 0
    python3 bench/plot_turnon.py

With the core drawn, these runs simulate its extraction; --netlist names what was run.
"""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402

RUNS = "build/signoff/kembias.sim.{bench}/spec/{bench}/{corner}/{bench}.raw"
CORNERS = ("tt", "slow")
BENCHES = (("ramp", "10 us supply ramp"), ("pdrelease", "power-down release"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=RUNS, help="raw file path with {bench} and {corner}")
    parser.add_argument("--output", default="doc/turnon.png")
    parser.add_argument("--span", type=float, default=60.0, help="microseconds after the start")
    parser.add_argument("--netlist", default="extracted core", help="what was simulated, for the title")
    parser.add_argument("--size", type=float, nargs=2, default=(7.5, 3.2), metavar=("WIDTH", "HEIGHT"),
                        help="inches at 100 dpi")
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(1, 2, figsize=arguments.size, sharey=True, layout="constrained")
    for axis, (bench, label) in zip(axes, BENCHES):
        for corner in CORNERS:
            path = arguments.runs.format(bench=bench, corner=corner)
            try:
                data = measure.read_raw(path)
                time = (data["time"] - data["start"][0]) * 1e6
                current = data["lna_current"] * 1e3
            except (measure.MeasureError, KeyError) as error:
                print(f"plot_turnon: {path}: {error}", file=sys.stderr)
                return 1
            shown = (time >= -2) & (time <= arguments.span)
            axis.plot(time[shown], current[shown], label=corner, linewidth=1)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("time from start (us)", fontsize=8)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("LNA drain current (mA)", fontsize=8)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"{arguments.netlist}, ramp and pdrelease testbenches at tt and slow",
                    fontsize=7, color="0.4")
    figure.savefig(arguments.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
