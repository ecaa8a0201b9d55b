#!/usr/bin/env python3
"""Every row of two sign-off runs side by side: the schematic and the extracted core."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import plots  # noqa: E402


class CompareError(Exception):
    pass


def read_values(path):
    """{(row, where): ([values], unit, netlist)} in the file's order. A 3-sigma row has
    two values at a place, the two ends of its spread."""
    values = {}
    try:
        for number, fields in plots.value_lines(path):
            row, where, value, unit, netlist = fields
            try:
                value = float(value)
            except ValueError:
                raise CompareError(f"{path}, line {number}: value \"{value}\" is not a number")
            known = values.setdefault((row, where), ([], unit, netlist))
            if known[1:] != (unit, netlist):
                raise CompareError(f"{path}, line {number}: {row} at {where} in another unit or netlist")
            known[0].append(value)
    except plots.ValuesError as error:
        raise CompareError(str(error))
    return values


def compare(schematic, extracted):
    """Table lines for every row and place that either run has; a place one run lacks
    is marked, never dropped."""
    for (_, _, netlist) in schematic.values():
        if netlist != "schematic":
            raise CompareError(f"the first run holds a {netlist} figure, not the schematic's")
    keys = list(extracted) + [key for key in schematic if key not in extracted]
    lines = ["| Row | Where | Schematic | Extracted | Change | Unit |",
             "|---|---|---|---|---|---|"]
    for key in keys:
        row, where = key
        cells = []
        for values in (schematic, extracted):
            cells.append(" to ".join(f"{value:.4g}" for value in sorted(values[key][0]))
                         if key in values else "not run")
        unit = (extracted.get(key) or schematic.get(key))[1]
        if key in schematic and key in extracted:
            pairs = zip(sorted(schematic[key][0]), sorted(extracted[key][0]))
            cells.append(" to ".join(f"{after - before:+.3g}" for before, after in pairs))
        else:
            cells.append("")
        lines.append(f"| {row} | {where} | " + " | ".join(cells) + f" | {unit} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="values.csv of a run with --schematic")
    parser.add_argument("extracted", help="values.csv of a run on the extracted core")
    args = parser.parse_args()
    try:
        lines = compare(read_values(args.schematic), read_values(args.extracted))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
