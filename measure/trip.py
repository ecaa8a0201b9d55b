#!/usr/bin/env python3
"""Trip resistance of each bit from the trip bench's read records.

The trip bench searches the blown fuse of every bit in each mode and polarity and
writes one line a read. A read is right when DOUT equals the polarity searched, and a
higher blown resistance must read right, so each bit's trip lies between its highest
wrong read and the lowest right read above it. We report the geometric mean of the two.
"""

import argparse
import math
import os
import sys

import numpy as np

SEARCHES = ("normal_1", "normal_0", "margin_1", "margin_0")


class RecordError(Exception):
    pass


def read_records(path):
    """Parse a record file into {search: (polarity, bits, ohms, douts)}."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no record file")
    header = None
    expected_reads = None
    searches = {}
    ended = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "hesfuse_trip_records":
                    header = int(words[1])
                elif words[0] == "reads":
                    expected_reads = int(words[1])
                elif words[0] == "search":
                    name, polarity = words[1], int(words[2])
                    if name not in SEARCHES or polarity not in (0, 1):
                        raise ValueError(line)
                    searches[name] = (polarity, [], [], [])
                elif words[0] == "read":
                    name, bit, ohm, dout = words[1], int(words[2]), float(words[3]), float(words[4])
                    if name not in searches or not 0 <= bit < 8 or not ohm > 0 or not math.isfinite(dout):
                        raise ValueError(line)
                    _, bits, ohms, douts = searches[name]
                    bits.append(bit)
                    ohms.append(ohm)
                    douts.append(dout)
                elif words[0] == "end":
                    ended = True
                else:
                    raise ValueError(line)
            except (ValueError, IndexError):
                raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'")
            if ended:
                break
    if header != 1:
        raise RecordError(f"{path}: no 'hesfuse_trip_records 1' header")
    if not ended:
        raise RecordError(f"{path}: truncated, no 'end' line")
    if expected_reads is None:
        raise RecordError(f"{path}: no 'reads' line")
    missing = [name for name in SEARCHES if name not in searches]
    if missing:
        raise RecordError(f"{path}: searches missing: {' '.join(missing)}")
    result = {}
    for name, (polarity, bits, ohms, douts) in searches.items():
        bits = np.array(bits, dtype=int)
        for bit in range(8):
            count = int(np.sum(bits == bit))
            if count != expected_reads:
                raise RecordError(f"{path}: {name} bit {bit} has {count} reads, expected {expected_reads}")
        result[name] = (polarity, bits, np.array(ohms), np.array(douts))
    return result


def bit_trip(ohms, right, label):
    """Trip of one bit from its reads; raises where the reads do not bracket a trip."""
    if not np.any(right):
        raise RecordError(f"{label}: no right read up to {ohms.max():g} ohm")
    if not np.any(~right):
        return float(ohms.min())
    highest_wrong = ohms[~right].max()
    right_above = ohms[right & (ohms > highest_wrong)]
    if right_above.size == 0:
        raise RecordError(f"{label}: right only below wrong reads, so the polarity looks swapped")
    return float(math.sqrt(highest_wrong * right_above.min()))


def trips(records, vdd):
    """Per-search arrays of eight trips, in ohms."""
    table = {}
    for name in SEARCHES:
        polarity, bits, ohms, douts = records[name]
        reads_one = douts > vdd / 2
        right = reads_one if polarity == 1 else ~reads_one
        table[name] = np.array([
            bit_trip(ohms[bits == bit], right[bits == bit], f"{name} bit {bit}")
            for bit in range(8)])
    return table


def figures(table):
    normal = np.concatenate([table["normal_1"], table["normal_0"]])
    margin = np.concatenate([table["margin_1"], table["margin_0"]])
    return {
        "normal_kohm": normal.max() / 1e3,
        "margin_min_kohm": margin.min() / 1e3,
        "margin_max_kohm": margin.max() / 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trip_records.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("trip: no supply voltage given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        table = trips(read_records(args.records), args.vdd)
    except RecordError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    for name in SEARCHES:
        print("# " + name + " ohm: " + " ".join(f"{value:.0f}" for value in table[name]))
    for name, value in figures(table).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
