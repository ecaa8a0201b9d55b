#!/usr/bin/env python3
"""Histograms of the model's trip draws that make yield writes, for the datasheet."""

import argparse
import os
import sys

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class DrawsError(Exception):
    pass


def read_draws(path):
    """Worst normal, lowest margin and highest margin trip of each draw, in kohm."""
    if not os.path.isfile(path):
        raise DrawsError(f"{path}: no draws file")
    rows, ended = [], False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words == ["end"]:
                ended = True
                break
            try:
                values = [float(word) / 1e3 for word in words]
            except ValueError:
                values = []
            if len(values) != 3:
                raise DrawsError(f"{path}:{number}: cannot read '{line.strip()}'")
            rows.append(values)
    if not ended:
        raise DrawsError(f"{path}: truncated, no 'end' line")
    if not rows:
        raise DrawsError(f"{path}: no draws")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="build/yield, with draws_<corner>.txt")
    parser.add_argument("--run", required=True, help="the run whose parameters and spreads were used")
    parser.add_argument("--out", default="doc/trip_yield.png")
    args = parser.parse_args(argv)
    try:
        draws = {corner: read_draws(os.path.join(args.folder, f"draws_{corner}.txt"))
                 for corner in CORNERS}
    except DrawsError as error:
        print(f"yield plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (normal, margin) = pyplot.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for corner in CORNERS:
        rows = draws[corner]
        normal.hist([row[0] for row in rows], bins=40, histtype="step", label=corner)
        margin.hist([row[1] for row in rows], bins=40, histtype="step", label=corner)
    normal.axvline(2.5, color="black", linewidth=1)
    normal.axvline(1.5, color="black", linewidth=1, linestyle=":")
    margin.axvline(6.0, color="black", linewidth=1)
    normal.set_xlabel("normal trip, worst bit (kohm)")
    margin.set_xlabel("margin trip, lowest (kohm)")
    normal.set_ylabel("draws")
    margin.legend(fontsize=7)
    for axes in (normal, margin):
        axes.tick_params(labelsize=7)
    count = len(draws["tt"])
    figure.suptitle(f"Model, {count:,} draws a corner, spreads of {args.run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"yield plot: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
