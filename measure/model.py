"""Model parameters from the model bench's block runs, and the model against the transistors.

The operating points give each side's current as the fuse's voltage over its resistance,
and the read device, bypass and reference as the drop across each over that current, with
the word line at the level that the blown read shows at the sense edge.
The load falls off with its output conductance, which the 10 kohm and 40 kohm points
bracket. The balanced read gives each amplifier's offset: what its hold nodes carry
when the tail fires, against what the sense lines show. The blown read gives the
timing and the supply current.
"""

import math
import os

import numpy as np

from measure import trip

HEADER = "hesfuse_model_records 1"
POINTS = ("margin_1", "margin_0", "normal")
SEARCHES = ("margin_1", "margin_0")
SETTLED = 0.02


class ModelError(Exception):
    pass


def _numbers(words, line, path, number):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{path}:{number}: not a number in '{line.strip()}'")
    return values


def read_records(path, vdd):
    """Operating points, state checks and margin searches of one bench run."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no record file")
    points = {name: {} for name in POINTS}
    states = {}
    searches = {}
    ranges = {}
    counts = {}
    header = ended = False
    not_idle = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            kind = words[0]
            if kind == "hesfuse_model_records":
                header = line.strip() == HEADER
            elif kind == "state" and len(words) == 7 and words[1] in POINTS:
                states[words[1]] = _numbers(words[2:], line, path, number)
            elif kind == "op" and len(words) == 11 and words[1] in POINTS:
                values = _numbers(words[2:], line, path, number)
                bit = int(values[0])
                if not 0 <= bit < 8 or values[1] <= 0 or values[5] <= 0:
                    raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
                points[words[1]][bit] = values[1:]
            elif kind == "search" and len(words) == 5 and words[1] in SEARCHES:
                reads, low, high = _numbers(words[2:], line, path, number)
                searches[words[1]] = ([], [], [], [], [])
                ranges[words[1]] = (low, high)
                counts[words[1]] = int(reads)
            elif kind == "read" and len(words) == 7 and words[1] in searches:
                values = _numbers(words[2:], line, path, number)
                if not 0 <= values[0] < 8 or values[1] not in (0, 1) or values[2] <= 0:
                    raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
                for column, value in zip(searches[words[1]], values):
                    column.append(value)
            elif kind == "idle" and len(words) == 2:
                not_idle = int(_numbers(words[1:], line, path, number)[0])
            elif kind == "end":
                ended = True
                break
            else:
                raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
    if not header:
        raise ModelError(f"{path}: no '{HEADER}' header")
    if not ended:
        raise ModelError(f"{path}: truncated, no 'end' line")
    if not_idle is None:
        raise ModelError(f"{path}: no 'idle' line")
    if not_idle:
        raise ModelError(f"{path}: {not_idle} reads did not start from the idle state")
    for name in POINTS:
        if name not in states:
            raise ModelError(f"{path}: no state line of operating point {name}")
        pre, ldenb, rwl, _, _ = states[name]
        if not (pre < 0.1 * vdd and ldenb < 0.1 * vdd and rwl > 0.5 * vdd):
            raise ModelError(f"{path}: operating point {name} is not the read state"
                             f" (PRE {pre:.3g} V, LDENB {ldenb:.3g} V, RWL {rwl:.3g} V)")
        missing = [bit for bit in range(8) if bit not in points[name]]
        if missing:
            raise ModelError(f"{path}: operating point {name} has no bit {missing[0]}")
    for name in SEARCHES:
        if name not in searches:
            raise ModelError(f"{path}: no {name} search")
        bits = np.array(searches[name][0], dtype=int)
        for bit in range(8):
            if np.sum(bits == bit) != counts[name]:
                raise ModelError(f"{path}: {name} bit {bit} has {np.sum(bits == bit)} reads,"
                                 f" expected {counts[name]}")
    return {"points": points, "states": states, "searches": searches, "ranges": ranges}


def read_waveforms(path):
    """Columns of an ngspice wrdata file: time, then one value column a vector."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: cannot read ({error})")
    if data.shape[0] < 10 or data.shape[1] % 2:
        raise ModelError(f"{path}: {data.shape[0]} points of {data.shape[1]} columns")
    return data[:, 0], data[:, 1::2]


def crossing(time, wave, level, rising, after=0.0, last=False):
    """Time at which a wave crosses a level in one direction, linearly interpolated."""
    above = wave > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if edges.size == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}"
                         f" after {after * 1e9:.1f} ns")
    index = edges[-1] if last else edges[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


# columns of the waveform file, in the order the bench writes them
RD, SAENB, PRE, SARESET, VDD, POWER, RWL = range(7)


def bit_columns(bit):
    base = 7 + 5 * bit
    return {"sl": base, "slb": base + 1, "hold": base + 2, "holdb": base + 3, "dout": base + 4}


def timing(time, waves, vdd):
    """Ready, settling and sense delays in ns, and the supply current, of the read with
    every true fuse blown."""
    half = vdd / 2
    rd_rise = crossing(time, waves[:, RD], half, True)
    pre_release = crossing(time, waves[:, PRE], half, False, after=rd_rise)
    saenb_fall = crossing(time, waves[:, SAENB], half, False, after=rd_rise)
    settle = []
    sense = []
    for bit in range(8):
        columns = bit_columns(bit)
        blown = waves[:, columns["sl"]]
        final = value_at(time, blown, saenb_fall)
        if final < 0.1:
            raise ModelError(f"blown read: bit {bit} sense line only {final:.3f} V")
        window = (time > pre_release) & (time < saenb_fall)
        away = np.abs(blown - final) > SETTLED * final
        late = time[window & away]
        settle.append((late.max() if late.size else pre_release) - pre_release)
        dout = waves[:, columns["dout"]]
        if not dout[-1] > half:
            raise ModelError(f"blown read: bit {bit} read 0 with its true fuse blown")
        sense.append(crossing(time, dout, half, True, after=saenb_fall, last=True) - saenb_fall)
    power = np.where(time >= rd_rise, waves[:, POWER], 0.0)
    energy = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(time)))
    duration = time[-1] - rd_rise
    return {
        "t_ready_ns": (pre_release - rd_rise) * 1e9,
        "t_settle_ns": max(settle) * 1e9,
        "t_sense_ns": max(sense) * 1e9,
        "i_read_a": energy / (vdd * duration),
        "i_standby_a": float(waves[0, POWER]) / vdd,
    }


def word_line(time, waves, vdd):
    """RWL when SAENb falls, in volts. At ss and sf, -40 C it is still rising there."""
    saenb_fall = crossing(time, waves[:, SAENB], vdd / 2, False,
                          after=crossing(time, waves[:, RD], vdd / 2, True))
    return value_at(time, waves[:, RWL], saenb_fall)


def offsets(time, waves, vdd):
    """Each amplifier's offset from the balanced read, in volts."""
    fire = crossing(time, waves[:, SARESET], vdd / 2, False,
                    after=crossing(time, waves[:, SAENB], vdd / 2, False))
    values = []
    for bit in range(8):
        columns = bit_columns(bit)
        lines = value_at(time, waves[:, columns["sl"]] - waves[:, columns["slb"]], fire)
        held = value_at(time, waves[:, columns["hold"]] - waves[:, columns["holdb"]], fire)
        values.append(lines - held)
    return values


def path_parameters(points, fsource):
    """Load, read device, bypass and reference of each side, from the operating points.
    The read device's resistance is taken with the side blown (10 kohm) and intact
    (100 ohm), which sets how its conductance falls with the fuse's drop."""
    parameters = {}
    for bit in range(8):
        sides = {}
        for name in POINTS:
            values = points[name][bit]
            for index, side in ((0, "t"), (4, "c")):
                ohm, sense, bit_line, fuse_node = values[index:index + 4]
                drop = fuse_node - fsource[name]
                current = drop / ohm
                if not current > 0:
                    raise ModelError(f"{name} bit {bit}: no current through the {side} fuse")
                sides[(name, side)] = (current, sense, (bit_line - fuse_node) / current,
                                       (sense - bit_line) / current, drop)
        for side, intact_point, blown_point in (("t", "margin_0", "margin_1"),
                                                ("c", "margin_1", "margin_0")):
            blown, intact = sides[(blown_point, side)], sides[(intact_point, side)]
            high = sides[("normal", side)]
            conductance = (blown[0] - high[0]) / (high[1] - blown[1])
            parameters[f"g_load_{side}{bit}"] = conductance
            parameters[f"i_load_{side}{bit}"] = blown[0] + conductance * blown[1]
            # 1/r falls linearly with the fuse's drop: 1/r = (1 - drop / v_read) / r_read
            fall = 1 / intact[2] - 1 / blown[2]
            at_zero = 1 / intact[2] + fall * intact[4] / (blown[4] - intact[4])
            parameters[f"r_read_{side}{bit}"] = 1 / at_zero
            parameters[f"v_read_{side}{bit}"] = (
                at_zero * (blown[4] - intact[4]) / fall if fall > 0 else 1.0e6)
            parameters[f"r_bypass_{side}{bit}"] = blown[3]
            parameters[f"r_ref_{side}{bit}"] = intact[3]
    return parameters


def parameters(records, waves, vdd):
    fsource = {name: records["states"][name][4] for name in POINTS}
    result = path_parameters(records["points"], fsource)
    for bit, value in enumerate(offsets(*waves["balanced"], vdd)):
        result[f"v_offset{bit}"] = value
    result.update(timing(*waves["blown"], vdd))
    return result


def write_parameters(path, parameters, corner, word_line=None):
    with open(path, "w") as handle:
        handle.write(f"# hesfuse model parameters, corner {corner}, written by benches/model_bench.py\n")
        if word_line is not None:
            handle.write(f"# read device taken with RWL at {word_line:.4f} V, its level at the sense edge\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6g}\n")


def read_model_trips(text):
    """Margin trips {(bit, din): ohm} and normal trips {(bit, side): ohm} the model printed."""
    margin, normal, checks = {}, {}, {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("margin", "normal", "check", "end"):
            continue
        if words[0] == "end":
            ended = True
            break
        try:
            key = (int(words[1]), int(words[2]))
            if words[0] == "check":
                checks[key] = words[3]
            else:
                # a normal trip at or below zero belongs to the polarity that reads right
                # at any resistance, so only a margin trip must be positive
                value = float(words[3])
                if not math.isfinite(value) or (words[0] == "margin" and not value > 0):
                    raise ValueError
                (margin if words[0] == "margin" else normal)[key] = value
        except (ValueError, IndexError):
            raise ModelError(f"model: cannot read '{line.strip()}'")
    keys = [(bit, side) for bit in range(8) for side in (1, 0)]
    for table, label in ((margin, "margin"), (normal, "normal"), (checks, "check")):
        missing = [key for key in keys if key not in table]
        if missing:
            raise ModelError(f"model: no {label} line for bit {missing[0][0]}, {missing[0][1]}")
    if not ended:
        raise ModelError("model: output truncated, no 'end' line")
    bad = [key for key in keys if checks[key] != "ok"]
    if bad:
        raise ModelError(f"model: its reads disagree with its margin trip at bit {bad[0][0]},"
                         f" DIN {bad[0][1]}")
    return {"margin": margin, "normal": normal}


def transistor_brackets(records, vdd):
    """The last bracket of each bit's margin search on the transistors, in ohms,
    {(bit, din): (lower, upper)}."""
    result = {}
    for name in SEARCHES:
        bits, polarities, ohms, douts, splits = (np.array(column) for column in records["searches"][name])
        right = trip.right_reads(polarities, douts, splits, vdd)
        low, _ = records["ranges"][name]
        for bit in range(8):
            mine = bits == bit
            try:
                result[(bit, int(name[-1]))] = trip.bit_bracket(ohms[mine], right[mine], low,
                                                                f"{name} bit {bit}")
            except trip.RecordError as error:
                raise ModelError(str(error))
    return result


def middles(brackets):
    """The geometric middle of each bracket, {(bit, din): ohm}."""
    return {key: math.sqrt(lower * upper) for key, (lower, upper) in brackets.items()}


def transistor_trips(records, vdd):
    """Each bit's margin trip on the transistors, the middle of its last bracket, {(bit, din): ohm}."""
    return middles(transistor_brackets(records, vdd))


def compare(model, brackets):
    """Figures of the model bench: the largest difference, the widest bracket of the
    transistor search that it rests on, and the trips beside them."""
    transistor = middles(brackets)
    errors = [abs(model["margin"][key] / transistor[key] - 1) * 100 for key in transistor]
    normal = [max(model["normal"][(bit, 1)], model["normal"][(bit, 0)]) for bit in range(8)]
    return {
        "trip_error_pct": max(errors),
        "search_resolution_pct": max(upper / lower - 1 for lower, upper in brackets.values()) * 100,
        "margin_min_kohm": min(model["margin"].values()) / 1e3,
        "margin_max_kohm": max(model["margin"].values()) / 1e3,
        "transistor_margin_min_kohm": min(transistor.values()) / 1e3,
        "transistor_margin_max_kohm": max(transistor.values()) / 1e3,
        "normal_kohm": max(normal) / 1e3,
    }
