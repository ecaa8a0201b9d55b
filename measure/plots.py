#!/usr/bin/env python3
"""Datasheet plots of the trip and program rows from a sign-off run's values.csv."""

import argparse
import csv
import os
import re
import sys

CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[a-z]+)(?: temp=(?P<temp>-?[0-9.]+))?(?P<spread>, 3sigma of [0-9]+ samples)?$")

# Every PNG stays small enough to commit, so the figures are drawn small.
SIZE_INCHES = (5.2, 3.2)
DPI = 100


class ValuesError(Exception):
    pass


def value_lines(path):
    """(line number, fields) of every row of a values.csv, its header checked."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValuesError(f"{path}: header {header} is not {COLUMNS}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise ValuesError(f"{path}, line {number}: {len(fields)} fields")
            yield number, fields


def read_values(path):
    """{(row, corner, temp): [values]} from values.csv, temp None where the row has none."""
    values = {}
    for number, fields in value_lines(path):
        row, where, value = fields[0], fields[1], fields[2]
        match = WHERE.match(where)
        if not match:
            raise ValuesError(f"{path}, line {number}: corner \"{where}\" not understood")
        try:
            number_value = float(value)
        except ValueError:
            raise ValuesError(f"{path}, line {number}: value \"{value}\" is not a number")
        temp = match.group("temp")
        key = (row, match.group("corner"), float(temp) if temp is not None else None)
        values.setdefault(key, []).append(number_value)
    return values


def nominal(values, row, corner, temp=None):
    """The one value of a row at a corner."""
    found = values.get((row, corner, temp))
    if not found:
        raise ValuesError(f"no {row} at {corner}" + (f", {temp:g} C" if temp is not None else ""))
    if len(found) != 1:
        raise ValuesError(f"{row} at {corner}: {len(found)} values where one was expected")
    return found[0]


def spread(values, row, corner):
    """(mean - 3 sigma, mean + 3 sigma) of a mismatch row, whichever order they came in."""
    found = values.get((row, corner, None))
    if not found or len(found) != 2:
        raise ValuesError(f"{row} at {corner}: expected the two ends of mean +/- 3 sigma")
    return min(found), max(found)


def margin_series(values):
    return {
        "lowest bit, nominal": [nominal(values, "trip_margin_low", c) for c in CORNERS],
        "highest bit, nominal": [nominal(values, "trip_margin_high", c) for c in CORNERS],
        "lowest, mean - 3 sigma": [spread(values, "trip_margin_low_3sigma", c)[0] for c in CORNERS],
        "highest, mean + 3 sigma": [spread(values, "trip_margin_high_3sigma", c)[1] for c in CORNERS],
    }


def normal_series(values):
    return {
        "worst bit, nominal": [nominal(values, "trip_normal", c) for c in CORNERS],
        "mean + 3 sigma": [spread(values, "trip_normal_3sigma", c)[1] for c in CORNERS],
    }


def program_series(values):
    temps = sorted({key[2] for key in values if key[0] == "program_current" and key[2] is not None})
    if len(temps) < 2:
        raise ValuesError("program_current needs at least two temperatures")
    return temps, {c: [nominal(values, "program_current", c, t) for t in temps] for c in CORNERS}


def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Software": "measure/plots.py",
        "Description": f"written by measure/plots.py from the values of {run}"})
    size = os.path.getsize(path)
    if size > 60_000:
        raise ValuesError(f"{path} is {size} bytes, more than 60 kB")


def plot_margin(pyplot, values, run, path):
    series = margin_series(values)
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    places = range(len(CORNERS))
    styles = {"lowest bit, nominal": ("o", "-", "C0"), "highest bit, nominal": ("o", "-", "C1"),
              "lowest, mean - 3 sigma": ("v", ":", "C0"), "highest, mean + 3 sigma": ("^", ":", "C1")}
    for label, points in series.items():
        marker, line, colour = styles[label]
        axes.plot(places, points, marker=marker, linestyle=line, color=colour, label=label)
    for limit in (6, 16):
        axes.axhline(limit, color="C3", linewidth=1)
    axes.text(len(CORNERS) - 1, 6.2, "limit 6", color="C3", ha="right", va="bottom", fontsize=8)
    axes.text(len(CORNERS) - 1, 15.8, "limit 16", color="C3", ha="right", va="top", fontsize=8)
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylim(4, 19.5)
    axes.set_xlabel("corner")
    axes.set_ylabel("margin trip (kohm)")
    axes.set_title(f"Margin-mode trip, {run}", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.grid(alpha=0.3)
    save(figure, path, run)
    pyplot.close(figure)


def plot_normal(pyplot, values, run, path):
    series = normal_series(values)
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    places = range(len(CORNERS))
    axes.plot(places, series["worst bit, nominal"], marker="o", color="C0", label="worst bit, nominal")
    axes.plot(places, series["mean + 3 sigma"], marker="^", linestyle=":", color="C1",
              label="mean + 3 sigma")
    axes.axhline(2.5, color="C3", linewidth=1)
    axes.axhline(1.5, color="C3", linewidth=1, linestyle="--")
    axes.text(0, 2.45, "limit 2.5", color="C3", va="top", fontsize=8)
    axes.text(0, 1.55, "stretch 1.5", color="C3", va="bottom", fontsize=8)
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylim(0, 2.8)
    axes.set_xlabel("corner")
    axes.set_ylabel("normal trip (kohm)")
    axes.set_title(f"Normal-mode trip, {run}", fontsize=10)
    axes.legend(fontsize=7, loc="upper right", bbox_to_anchor=(1, 0.84))
    axes.grid(alpha=0.3)
    save(figure, path, run)
    pyplot.close(figure)


def plot_program(pyplot, values, run, path):
    temps, series = program_series(values)
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES)
    # ss lies on fs and ff on sf, so each corner has its own marker and dash
    markers = dict(zip(CORNERS, ("o", "s", "^", "v", "D")))
    dashes = dict(zip(CORNERS, ("-", "--", "-.", ":", (0, (5, 1)))))
    for corner, points in series.items():
        axes.plot(temps, points, marker=markers[corner], linestyle=dashes[corner],
                  markerfacecolor="none", label=corner)
    axes.axhline(25, color="C3", linewidth=1)
    axes.text(temps[0], 25.3, "limit 25", color="C3", va="bottom", fontsize=8)
    axes.set_ylim(20, 36)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("selected fuse current (mA)")
    axes.set_title(f"Program current, {run}", fontsize=10)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    axes.grid(alpha=0.3)
    save(figure, path, run)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("--run", help="name of the run for the titles (default: the path)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    run = arguments.run or arguments.values

    try:
        values = read_values(arguments.values)
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        plot_margin(pyplot, values, run, os.path.join(arguments.out, "trip_margin.png"))
        plot_normal(pyplot, values, run, os.path.join(arguments.out, "trip_normal.png"))
        plot_program(pyplot, values, run, os.path.join(arguments.out, "program_current.png"))
    except ValuesError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in ("trip_margin", "trip_normal", "program_current"):
        print(os.path.join(arguments.out, f"{name}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
