# ---------------------------------------------------------------------------
# spread.py  mean and mean +/- 3 sigma of bench figures over mismatch samples
# ---------------------------------------------------------------------------
"""Reads the post output (post.log, 'name = number' lines) of every mismatch
sample of one bench's runs, groups the runs by their case (the run folder's
name without its _sample_N), and prints for each case and figure the count,
mean, sigma (with N - 1), the extremes and mean -/+ 3 sigma. A case with fewer
samples than asked for, a missing or garbled post.log, or a figure missing
from one sample fails. Usage:

    python3 -m reapia.spread RUN_FOLDER --samples 30 --figure gain_error_db --figure out_cm_mv
"""
import argparse
import math
import re
import sys
from pathlib import Path

from . import measure as m

SAMPLE = re.compile(r"^(?P<case>.+)_sample_(?P<n>\d+)$")


def sample_runs(folder):
    """{case: {sample number: run folder}} of the sample runs in folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise m.MeasureError(f"no run folder {folder}")
    cases = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = SAMPLE.match(run.name)
        if match:
            cases.setdefault(match["case"], {})[int(match["n"])] = run
    if not cases:
        raise m.MeasureError(f"no mismatch sample runs in {folder}")
    return cases


def statistics(values):
    if len(values) < 2:
        raise m.MeasureError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return {"n": len(values), "mean": mean, "sigma": sigma, "min": min(values), "max": max(values),
            "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def spread(folder, figures, samples):
    """{(case, figure): statistics} over every case's samples."""
    result = {}
    for case, runs in sample_runs(folder).items():
        if len(runs) != samples:
            raise m.MeasureError(f"{case}: {len(runs)} samples, {samples} asked for")
        read = {n: m.read_values(run / "post.log") for n, run in runs.items()}
        for figure in figures:
            result[(case, figure)] = statistics([m.value(values, figure) for values in read.values()])
    return result


def farthest(result, figure, centre=0.0):
    """The case and bound of figure's mean +/- 3 sigma farthest from centre."""
    bounds = [(abs(s[side] - centre), s[side], case) for (case, name), s in result.items()
              if name == figure for side in ("low", "high")]
    if not bounds:
        raise m.MeasureError(f"no figure {figure}")
    _, bound, case = max(bounds)
    return case, bound


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reapia.spread")
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--figure", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        result = spread(args.folder, args.figure, args.samples)
    except m.MeasureError as error:
        print(f"reapia.spread: {error}", file=sys.stderr)
        return 1
    print(f"{'case':28s} {'figure':14s} {'n':>3s} {'mean':>9s} {'sigma':>9s} {'min':>9s} {'max':>9s} "
          f"{'mean-3s':>9s} {'mean+3s':>9s}")
    for (case, figure), s in sorted(result.items()):
        print(f"{case:28s} {figure:14s} {s['n']:3d} {s['mean']:9.4f} {s['sigma']:9.4f} {s['min']:9.4f} "
              f"{s['max']:9.4f} {s['low']:9.4f} {s['high']:9.4f}")
    if "gain_error_db" in args.figure:
        case, bound = farthest(result, "gain_error_db")
        print(f"gain_error_3sigma_db = {bound:.4f}   ({case})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
