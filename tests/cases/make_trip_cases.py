#!/usr/bin/env python3
"""Writes the trip record cases in this folder: python3 make_trip_cases.py."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
# reads, lowest and highest resistance of each search, as in the trip bench
RANGES = {"normal": (6, 112.0, 2500.0), "margin": (5, 5500.0, 17500.0)}

# true trips in ohm, bit 0 to 7, unequal so that the worst bit is unique
KNOWN = {
    "normal": [150, 180, 120, 930, 1210, 140, 160, 170],
    "margin_1": [10200, 9800, 10100, 9900, 10000, 10300, 10050, 9950],
    "margin_0": [10150, 10250, 7300, 10000, 9850, 10100, 13900, 9900],
}
# trips just past each margin row's limit, on one bit each
EDGES = {
    "normal": [150, 180, 120, 930, 1210, 140, 160, 170],
    "margin_1": [10200, 9800, 10100, 5900, 10000, 10300, 10050, 9950],
    "margin_0": [10150, 10250, 9300, 10000, 9850, 10100, 16200, 9900],
}
# polarity of each bit's normal search, which its balanced read decides
NORMAL_POLARITY = [1, 0, 0, 1, 0, 1, 1, 0]


def search(trip, reads, low, high):
    """Reads of a log bisection, as the trip bench makes them."""
    points = []
    for _ in range(reads):
        middle = math.sqrt(low * high)
        right = middle > trip
        points.append((middle, right))
        if right:
            high = middle
        else:
            low = middle
    return points


def lines(known, order=range(8), scale=1.0, invert=(), end=True, misled=(), undecided=(), busy=0):
    out = ["# written by make_trip_cases.py", "hesfuse_trip_records 5", "start 0"]
    # a bit whose normal search is polarity 1 reads 0 with balanced fuses
    out += [f"balance {bit} {(1 - NORMAL_POLARITY[bit]) * VDD:.4f}" for bit in order]
    for name, values in known.items():
        reads, low, high = RANGES[name.split("_")[0]]
        out.append(f"search {name} {reads} {low:g} {high:g}")
        for bit in order:
            if name == "normal":
                polarity = NORMAL_POLARITY[bit] ^ (bit in misled)
            else:
                polarity = int(name[-1])
            for ohm, right in search(values[bit], reads, low, high):
                one = right if polarity == 1 else not right
                if name in invert:
                    one = not one
                # an amplifier that never decides leaves DOUT at the latch's start, 0
                split = VDD
                if (name, bit) in undecided:
                    one, split = False, 0.0
                out.append(f"read {name} {bit} {polarity} {ohm * scale:.3f}"
                           f" {VDD if one else 0.0:.4f} {split:.4f}")
    if end:
        out += [f"idle {busy}", "end"]
    return out


def write(name, content):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(content) + "\n")


def main():
    write("trip_known.rec", lines(KNOWN))
    write("trip_reversed.rec", lines(KNOWN, order=range(7, -1, -1)))
    write("trip_doubled.rec", lines(KNOWN, scale=2.0))
    write("trip_swapped.rec", lines(KNOWN, invert=("margin_0",)))
    write("trip_wrong_polarity.rec", lines(KNOWN, misled=(3,)))
    write("trip_edges.rec", lines(EDGES))
    # a normal trip just past the 2.5 kohm limit, which is the top of the search
    write("trip_normal_over.rec", lines(dict(KNOWN, normal=[150, 180, 120, 930, 2530, 140, 160, 170])))
    write("trip_undecided.rec", lines(KNOWN, undecided=(("margin_0", 2),)))
    write("trip_not_idle.rec", lines(KNOWN, busy=2))
    full = lines(KNOWN)
    write("trip_truncated.rec", full[: len(full) // 2])
    write("trip_short_bit.rec", [line for line in full if line != full[20]])
    garbled = list(full)
    garbled[30] = "read normal 3 1 l0k 1.8 1.8"
    write("trip_garbled.rec", garbled)


if __name__ == "__main__":
    main()
