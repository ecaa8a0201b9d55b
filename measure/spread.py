#!/usr/bin/env python3
"""Amplifier offset and side ratio sigma of one corner from the trip bench's mismatch samples.

The normal trip sits above the 100 ohm twin on whichever side the offset favours, so its
spread over the samples is folded. We take the signed shift instead, normal trip minus the
twin for a polarity 1 search and the twin minus it for polarity 0. Its sigma times the load
current is the offset sigma. The offset moves a margin trip by as many ohms, and what is
left of the margin trip's relative sigma is the ratio sigma. Every trip is the middle of
its last bracket, and each variance loses the bracket's width squared over 12 (Sheppard's
correction), because the 3.7% margin bracket is close to the spread it measures.
"""

import argparse
import os
import re
import sys
import tomllib

import numpy as np

if not __package__:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import trip

TWIN_OHM = 100.0
I_LOAD_NOMINAL = 10.0e-6
LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "signoff", "hesfuse.limits.toml")


class SpreadError(Exception):
    pass


def corner_vdd(corner, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = {entry["name"]: entry["vdd"] for entry in tomllib.load(handle)["corner"]}
    if corner not in corners:
        raise SpreadError(f"{limits}: no corner {corner}")
    return float(corners[corner])


def sample_files(trip_dir, corner, samples=None):
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(trip_dir))
                     if match) if os.path.isdir(trip_dir) else []
    if not numbers:
        raise SpreadError(f"{trip_dir}: no samples of corner {corner}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise SpreadError(f"{trip_dir}: {corner} samples are not numbered 1 to {len(numbers)}")
    if samples is not None and len(numbers) != samples:
        raise SpreadError(f"{trip_dir}: {len(numbers)} samples of {corner}, expected {samples}")
    if len(numbers) < 3:
        raise SpreadError(f"{trip_dir}: {len(numbers)} samples of {corner} give no sigma")
    return [os.path.join(trip_dir, f"{corner}_sample_{number}", "trip_records.txt")
            for number in numbers]


def load_current(params):
    """Mean i_load over both sides of every bit in a model parameter file."""
    currents = []
    with open(params) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                name, value = words
                value = float(value)
            except ValueError:
                raise SpreadError(f"{params}:{number}: cannot read '{line.strip()}'")
            if re.fullmatch(r"i_load_[tc][0-7]", name):
                currents.append(value)
    if len(currents) != 16 or min(currents) <= 0:
        raise SpreadError(f"{params}: expected 16 positive i_load values, found {len(currents)}")
    return float(np.mean(currents))


def sample_trips(path, vdd):
    """Signed normal shift, margin_1 and margin_0 of each bit, with their bracket widths."""
    records = trip.read_records(path)
    table = trip.trips(records, vdd)
    polarities, bits = records["normal"][0], records["normal"][1]
    sign = np.array([1.0 if polarities[bits == bit][0] == 1 else -1.0 for bit in range(8)])
    middles = {name: table[name].mean(axis=1) for name in trip.SEARCHES}
    widths = {name: table[name][:, 1] - table[name][:, 0] for name in trip.SEARCHES}
    middles["normal"] = sign * (middles["normal"] - TWIN_OHM)
    return middles, widths


def spread(files, vdd, i_load=I_LOAD_NOMINAL):
    samples = [sample_trips(path, vdd) for path in files]
    middles = {name: np.array([sample[0][name] for sample in samples]) for name in trip.SEARCHES}
    widths = {name: np.array([sample[1][name] for sample in samples]) for name in trip.SEARCHES}

    # per-bit variance over the samples, less the bracket's share
    variance = {name: np.var(middles[name], axis=0, ddof=1) - np.mean(widths[name] ** 2, axis=0) / 12
                for name in trip.SEARCHES}
    normal_variance = float(np.mean(variance["normal"]))
    if normal_variance <= 0:
        raise SpreadError("normal trips do not spread beyond their brackets")
    sigma_normal = np.sqrt(normal_variance)
    sigma_offset = sigma_normal * i_load

    # margin trips of both polarities, relative to each bit's own mean
    margin_variance = np.concatenate([variance["margin_1"], variance["margin_0"]])
    margin_mean = np.concatenate([middles["margin_1"].mean(axis=0), middles["margin_0"].mean(axis=0)])
    relative = np.mean((margin_variance - normal_variance) / margin_mean ** 2)
    return {
        "samples": len(files),
        "i_load_ua": i_load * 1e6,
        "sigma_normal_ohm": sigma_normal,
        "sigma_margin_ohm": float(np.sqrt(max(np.mean(margin_variance), 0.0))),
        "margin_mean_ohm": float(np.mean(margin_mean)),
        "sigma_offset_v": sigma_offset,
        "sigma_ratio": float(np.sqrt(max(relative, 0.0))),
    }, {name: np.sqrt(np.maximum(values, 0.0)) for name, values in variance.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trip_dir", help="spec/trip folder of a signoff run")
    parser.add_argument("corner")
    parser.add_argument("--params", help="model parameter file of the corner, for its i_load")
    parser.add_argument("--samples", type=int, help="number of samples the run must hold")
    parser.add_argument("--vdd", type=float, help="supply, else the corner's in the limits")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd else corner_vdd(args.corner)
        i_load = load_current(args.params) if args.params else I_LOAD_NOMINAL
        files = sample_files(args.trip_dir, args.corner, args.samples)
        figures, bit_sigma = spread(files, vdd, i_load)
    except (SpreadError, trip.RecordError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    for bit in range(8):
        print(f"# bit {bit} sigma ohm: normal {bit_sigma['normal'][bit]:.0f}, margin_1"
              f" {bit_sigma['margin_1'][bit]:.0f}, margin_0 {bit_sigma['margin_0'][bit]:.0f}")
    if figures["sigma_ratio"] == 0:
        print("# the margin spread is no wider than the offset's share, so the ratio sigma is 0")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
