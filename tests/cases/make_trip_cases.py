#!/usr/bin/env python3
"""Writes the trip record cases in this folder: python3 make_trip_cases.py."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
RANGES = {"normal": (20.0, 5000.0), "margin": (2000.0, 40000.0)}
STEPS = 7

# true trips in ohm, bit 0 to 7, unequal so that the worst bit is unique
KNOWN = {
    "normal_1": [150, 180, 120, 930, 130, 140, 160, 170],
    "normal_0": [110, 105, 125, 135, 1210, 115, 100, 145],
    "margin_1": [10200, 9800, 10100, 9900, 10000, 10300, 10050, 9950],
    "margin_0": [10150, 10250, 7300, 10000, 9850, 10100, 13900, 9900],
}


def search(trip, low, high):
    """Reads of a log bisection, as the trip bench makes them."""
    reads = []
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        right = middle > trip
        reads.append((middle, right))
        if right:
            high = middle
        else:
            low = middle
    return reads


def lines(known, order=range(8), scale=1.0, invert=(), end=True):
    out = ["# written by make_trip_cases.py", "hesfuse_trip_records 1", f"reads {STEPS}"]
    for name, values in known.items():
        polarity = int(name[-1])
        out.append(f"search {name} {polarity}")
        low, high = RANGES[name.split("_")[0]]
        for bit in order:
            for ohm, right in search(values[bit], low, high):
                one = right if polarity == 1 else not right
                if name in invert:
                    one = not one
                out.append(f"read {name} {bit} {ohm * scale:.3f} {VDD if one else 0.0:.4f}")
    if end:
        out.append("end")
    return out


def write(name, content):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(content) + "\n")


def main():
    write("trip_known.rec", lines(KNOWN))
    write("trip_reversed.rec", lines(KNOWN, order=range(7, -1, -1)))
    write("trip_doubled.rec", lines(KNOWN, scale=2.0))
    write("trip_swapped.rec", lines(KNOWN, invert=("margin_0",)))
    full = lines(KNOWN)
    write("trip_truncated.rec", full[: len(full) // 2])
    write("trip_short_bit.rec", [line for line in full if line != full[20]])
    garbled = list(full)
    garbled[30] = "read margin_1 3 l0k 1.8"
    write("trip_garbled.rec", garbled)


if __name__ == "__main__":
    main()
