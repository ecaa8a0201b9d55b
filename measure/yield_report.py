#!/usr/bin/env python3
"""Trip yield of hesfuse_model at each corner over random offset and ratio draws."""

import argparse
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "hesfuse.limits.toml")

# figure of each column of a draw line, its row in the limits and the side judged
FIGURES = (
    ("normal trip, worst bit", "trip_normal", "max"),
    ("margin trip, lowest", "trip_margin_low", "min"),
    ("margin trip, highest", "trip_margin_high", "max"),
)


class YieldError(Exception):
    pass


def spec_limits(limits=LIMITS):
    with open(limits, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    try:
        return [(side, rows[name][side] * 1e3) for _, name, side in FIGURES]
    except KeyError as error:
        raise YieldError(f"{limits}: no {error} in the trip rows")


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            name, equals, value = line.partition(" = ")
            if not equals:
                raise YieldError(f"{path}: cannot read '{line.strip()}'")
            figures[name.strip()] = float(value)
    for name in ("sigma_offset_v", "sigma_ratio"):
        if name not in figures:
            raise YieldError(f"{path}: no {name}")
    return figures


def run_draws(vvp, params, sigmas, draws, seed):
    command = ["vvp", "-n", vvp, f"+hesfuse_params={params}",
               f"+sigma_offset_v={sigmas['sigma_offset_v']:.6g}",
               f"+sigma_ratio={sigmas['sigma_ratio']:.6g}", f"+draws={draws}", f"+seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or not lines or lines[-1] != "end":
        raise YieldError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[:-1]])
    except ValueError:
        raise YieldError(f"{params}: the testbench printed a line that is not three numbers")
    if values.shape != (draws, 3):
        raise YieldError(f"{params}: {values.shape[0]} draws of {draws}")
    return values, result.stdout


def table(corner, sigmas, values, limits):
    rows = [f"{corner}: offset sigma {sigmas['sigma_offset_v'] * 1e3:.2f} mV,"
            f" ratio sigma {sigmas['sigma_ratio'] * 100:.2f}%, {len(values)} draws",
            "",
            "| Figure | Mean (kohm) | Sigma (kohm) | 0.135% (kohm) | 99.865% (kohm) | Limit (kohm) | Outside |",
            "|---|---|---|---|---|---|---|"]
    outside_any = np.zeros(len(values), dtype=bool)
    for column, ((label, _, _), (side, limit)) in enumerate(zip(FIGURES, limits)):
        figure = values[:, column]
        outside = figure > limit if side == "max" else figure < limit
        outside_any |= outside
        low, high = np.percentile(figure, [0.135, 99.865])
        bound = "at most" if side == "max" else "at least"
        rows.append(f"| {label} | {figure.mean() / 1e3:.3f} | {figure.std(ddof=1) / 1e3:.3f} |"
                    f" {low / 1e3:.3f} | {high / 1e3:.3f} | {bound} {limit / 1e3:g} |"
                    f" {int(outside.sum())} |")
    rows += ["", f"Draws outside any limit: {int(outside_any.sum())} of {len(values)}", ""]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+", help="model parameter files, .../<corner>/hesfuse_params.txt")
    parser.add_argument("--vvp", required=True, help="compiled hesfuse_yield_tb")
    parser.add_argument("--out", default="build/yield", help="holds spread_<corner>.txt, gets the draws")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    report = []
    try:
        limits = spec_limits()
        for params in args.params:
            corner = os.path.basename(os.path.dirname(os.path.abspath(params)))
            if not os.path.isfile(params):
                raise YieldError(f"{params}: no parameter file")
            sigmas = read_figures(os.path.join(args.out, f"spread_{corner}.txt"))
            values, printed = run_draws(args.vvp, params, sigmas, args.draws, args.seed)
            with open(os.path.join(args.out, f"draws_{corner}.txt"), "w") as handle:
                handle.write(f"# hesfuse_yield_tb draws at {corner}, written by measure/yield_report.py\n")
                handle.write(printed)
            report += table(corner, sigmas, values, limits)
    except (YieldError, OSError) as error:
        print(f"yield_report: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.out, "yield.txt"), "w") as handle:
        handle.write("\n".join(report))
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
