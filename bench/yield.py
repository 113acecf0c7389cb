"""Population of the LNA device's gm over mismatch at the corners where gm peaks and dips.

Runs the op testbench once for each corner with many samples under a seed other than the
rows' own, and prints mean, sigma, least, largest and the count outside the window of the
specification's gm_mismatch_crossings row. Run by make yield, outside CI.
"""

import argparse
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import crossings  # noqa: E402

ROOT = crossings.ROOT
CONFIG = crossings.CONFIG
LIMITS = os.path.join(ROOT, "signoff", "kembias.limits.toml")
ROW = "gm_mismatch_crossings"
CORNERS = ("cold_fast", "hot_slow")


class YieldError(Exception):
    pass


def population(values, row, corner):
    """The sampled figures of one row at one corner, from a values.csv read by crossings."""
    pattern = re.compile(rf"^{re.escape(corner)} sample (\d+)$")
    found = {}
    for (name, where), value in values.items():
        match = pattern.match(where)
        if name == row and match:
            found[int(match.group(1))] = value
    return [found[number] for number in sorted(found)]


def summary(figures, limit):
    """Mean, sigma as a share of the mean, least, largest and the counts outside the window."""
    if len(figures) < 2:
        raise YieldError(f"{len(figures)} samples are too few for a sigma")
    for value in figures:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise YieldError(f"{value!r} is not a figure")
    mean = statistics.fmean(figures)
    return {
        "samples": len(figures),
        "mean": mean,
        "sigma_pct": 100 * statistics.stdev(figures) / mean,
        "least": min(figures),
        "largest": max(figures),
        "below": sum(1 for value in figures if limit.low is not None and value < limit.low),
        "above": sum(1 for value in figures if limit.high is not None and value > limit.high),
    }


def line(corner, result, limit):
    return (f"{corner}: {result['samples']} samples, mean {result['mean']:.3f} {limit.unit}, "
            f"sigma {result['sigma_pct']:.2f} %, least {result['least']:.3f}, "
            f"largest {result['largest']:.3f}, {result['below'] + result['above']} outside "
            f"{limit.text()} ({result['below']} below, {result['above']} above)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    arguments = parser.parse_args(argv)

    try:
        limit, = crossings.load_limits(LIMITS, [ROW])
        failed = False
        for corner in arguments.corner or CORNERS:
            out = os.path.join(ROOT, "build", "yield", corner)
            values, _ = crossings.simulate(CONFIG, ["op"], [corner], out, arguments.jobs,
                                           arguments.samples, seed=arguments.seed, strict=True)
            figures = population(values, ROW, corner)
            if len(figures) != arguments.samples:
                print(f"{corner}: {len(figures)} of {arguments.samples} samples gave a figure")
                failed = True
            result = summary(figures, limit)
            print(line(corner, result, limit), flush=True)
    except (YieldError, crossings.CrossingError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
