#!/usr/bin/env python3
"""Trip resistance of each bit from the trip bench's read records.

The trip bench searches the blown fuse of every bit and writes one line a read. A read
is right when DOUT equals the polarity searched, and a higher blown resistance must
read right, so each bit's trip lies between its highest wrong read (or the search's
lower end) and the lowest right read above it. Each figure takes the end of that
bracket on the side of its row's limit: the upper end for the normal trip and the
highest margin trip, the lower end for the lowest margin trip.

The normal search takes each bit on one polarity only, the one that its balanced read
(both fuses at the twin's resistance) reads wrong, because the other polarity then
trips below the twin. A bit searched on the other polarity is an error. A read whose
StrongARM outputs differ by less than half VDD when the read ends has not decided, and
counts as wrong whatever DOUT still holds. Every read must start from the idle state, so a
run with any read that did not fails.
"""

import argparse
import math
import os
import sys

import numpy as np

SEARCHES = ("normal", "margin_1", "margin_0")


class RecordError(Exception):
    pass


def read_records(path):
    """Parse a record file into {search: (polarities, bits, ohms, douts, splits, range)}, with the
    latch start value under "start" and the balanced read's DOUT of each bit under
    "balance"."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no record file")
    header = None
    start = None
    not_idle = None
    balance = {}
    expected_reads = {}
    ranges = {}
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
                elif words[0] == "start":
                    start = int(words[1])
                    if start not in (0, 1):
                        raise ValueError(line)
                elif words[0] == "idle":
                    not_idle = int(float(words[1]))
                    if not_idle < 0:
                        raise ValueError(line)
                elif words[0] == "balance":
                    bit, dout = int(words[1]), float(words[2])
                    if not 0 <= bit < 8 or not math.isfinite(dout):
                        raise ValueError(line)
                    balance[bit] = dout
                elif words[0] == "search":
                    name, reads = words[1], int(words[2])
                    low, high = float(words[3]), float(words[4])
                    if name not in SEARCHES or reads < 1 or not 0 < low < high:
                        raise ValueError(line)
                    searches[name] = ([], [], [], [], [])
                    expected_reads[name] = reads
                    ranges[name] = (low, high)
                elif words[0] == "read":
                    name, bit, polarity = words[1], int(words[2]), int(words[3])
                    ohm, dout, split = float(words[4]), float(words[5]), float(words[6])
                    if (name not in searches or not 0 <= bit < 8 or polarity not in (0, 1)
                            or not ohm > 0 or not math.isfinite(dout) or not math.isfinite(split)):
                        raise ValueError(line)
                    for column, value in zip(searches[name], (polarity, bit, ohm, dout, split)):
                        column.append(value)
                elif words[0] == "end":
                    ended = True
                else:
                    raise ValueError(line)
            except (ValueError, IndexError):
                raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'")
            if ended:
                break
    if header != 5:
        raise RecordError(f"{path}: no 'hesfuse_trip_records 5' header")
    if not ended:
        raise RecordError(f"{path}: truncated, no 'end' line")
    if start is None:
        raise RecordError(f"{path}: no 'start' line")
    if not_idle is None:
        raise RecordError(f"{path}: no 'idle' line")
    if not_idle:
        raise RecordError(f"{path}: {not_idle} reads did not start from the idle state")
    missing = [bit for bit in range(8) if bit not in balance]
    if missing:
        raise RecordError(f"{path}: no balanced read of bit {missing[0]}")
    missing = [name for name in SEARCHES if name not in searches]
    if missing:
        raise RecordError(f"{path}: searches missing: {' '.join(missing)}")
    result = {"start": start, "balance": balance}
    for name, (polarities, bits, ohms, douts, splits) in searches.items():
        bits = np.array(bits, dtype=int)
        for bit in range(8):
            count = int(np.sum(bits == bit))
            if count != expected_reads[name]:
                raise RecordError(f"{path}: {name} bit {bit} has {count} reads,"
                                  f" expected {expected_reads[name]}")
        result[name] = (np.array(polarities, dtype=int), bits, np.array(ohms), np.array(douts),
                        np.array(splits), ranges[name])
    return result


def right_reads(polarities, douts, splits, vdd):
    """Reads that returned the polarity searched with a decided StrongARM."""
    return ((douts > vdd / 2) == (polarities == 1)) & (np.abs(splits) > vdd / 2)


def bit_bracket(ohms, right, low, label):
    """Lower and upper end of one bit's trip; raises where the reads do not bracket it."""
    if not np.any(right):
        raise RecordError(f"{label}: no right read up to {ohms.max():g} ohm")
    highest_wrong = ohms[~right].max() if np.any(~right) else low
    right_above = ohms[right & (ohms > highest_wrong)]
    if right_above.size == 0:
        raise RecordError(f"{label}: right only below wrong reads, so the polarity looks swapped")
    return float(highest_wrong), float(right_above.min())


def trips(records, vdd):
    """Per-search arrays of eight (lower, upper) brackets, in ohms."""
    table = {}
    for name in SEARCHES:
        polarities, bits, ohms, douts, splits, (low, _) = records[name]
        right = right_reads(polarities, douts, splits, vdd)
        values = []
        for bit in range(8):
            mine = bits == bit
            searched = set(polarities[mine].tolist())
            if name == "normal":
                wanted = 0 if records["balance"][bit] > vdd / 2 else 1
                if searched != {wanted}:
                    raise RecordError(f"normal bit {bit}: searched on polarity"
                                      f" {sorted(searched)}, its balanced read asks for {wanted}")
            elif searched != {int(name[-1])}:
                raise RecordError(f"{name} bit {bit}: searched on polarity {sorted(searched)}")
            values.append(bit_bracket(ohms[mine], right[mine], low, f"{name} bit {bit}"))
        table[name] = np.array(values)
    return table


def figures(table):
    margin = np.concatenate([table["margin_1"], table["margin_0"]])
    return {
        "normal_kohm": table["normal"][:, 1].max() / 1e3,
        "margin_min_kohm": margin[:, 0].min() / 1e3,
        "margin_max_kohm": margin[:, 1].max() / 1e3,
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
        print("# " + name + " ohm: " + " ".join(f"{lower:.0f}-{upper:.0f}"
                                                 for lower, upper in table[name]))
    for name, value in figures(table).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
