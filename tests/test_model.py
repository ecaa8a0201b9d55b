"""Tests of the model bench's measurement code on records and waves with known answers."""

import math

import numpy as np
import pytest

from measure import model

VDD = 1.8


def record_text(points=None, searches=None, idle=0, end=True, state=None):
    """A model bench record: every bit's sides share the operating point given."""
    lines = [model.HEADER]
    points = points or {
        # name: (true ohm, SL, BL, FN, complement ohm, SLB, BLB, FN)
        "margin_1": (10e3, 0.1084, 0.1060, 0.1020, 100, 0.1030, 0.0030, 0.0010),
        "margin_0": (100, 0.1030, 0.0030, 0.0010, 10e3, 0.1084, 0.1060, 0.1020),
        "normal": (40e3, 0.4020, 0.4010, 0.3960, 40e3, 0.4020, 0.4010, 0.3960),
    }
    for name, values in points.items():
        lines.append(f"state {name} {state or '0 0 1.8 0.64 0'}")
        for bit in range(8):
            lines.append(f"op {name} {bit} " + " ".join(str(value) for value in values))
    for name, reads in (searches or default_searches()).items():
        lines.append(f"search {name} 6 2500 50000")
        lines += [f"read {name} {bit} {name[-1]} {ohm} {dout} 1.7" for bit, ohm, dout in reads]
    lines.append(f"idle {idle}")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def default_searches(trips=None):
    """Reads of a log bisection from 2.5 to 50 kohm around each bit's trip."""
    trips = trips or {name: [10e3 + 100 * bit for bit in range(8)] for name in model.SEARCHES}
    searches = {}
    for name, values in trips.items():
        polarity = int(name[-1])
        reads = []
        for bit, trip in enumerate(values):
            low, high = 2500.0, 50000.0
            for _ in range(6):
                point = math.sqrt(low * high)
                right = point > trip
                reads.append((bit, point, VDD if right == polarity else 0.0))
                low, high = (low, point) if right else (point, high)
        searches[name] = reads
    return searches


def write(tmp_path, text):
    path = tmp_path / "model_records.txt"
    path.write_text(text)
    return str(path)


def test_path_parameters_known_answer(tmp_path):
    records = model.read_records(write(tmp_path, record_text()), VDD)
    fsource = {name: 0.0 for name in model.POINTS}
    values = model.path_parameters(records["points"], fsource)
    # true side blown: 10.2 uA, 392 ohm read device at a 0.102 V drop, bypass 235 ohm;
    # intact: 10 uA, 200 ohm at 1 mV
    blown, intact = 0.0040 / 10.2e-6, 0.0020 / 10.0e-6
    fall = 1 / intact - 1 / blown
    at_zero = 1 / intact + fall * 0.001 / (0.102 - 0.001)
    for side in "tc":
        assert values[f"r_read_{side}3"] == pytest.approx(1 / at_zero)
        assert values[f"v_read_{side}3"] == pytest.approx(at_zero * 0.101 / fall)
        assert values[f"r_bypass_{side}3"] == pytest.approx(0.0024 / 10.2e-6)
        assert values[f"r_ref_{side}3"] == pytest.approx(0.1000 / 10.0e-6)
    # about 0.21 V: the conductance halves near a 0.1 V drop
    assert 0.2 < values["v_read_t0"] < 0.22
    # 10.2 uA at 0.1084 V and 9.9 uA at 0.402 V
    conductance = (10.2e-6 - 9.9e-6) / (0.4020 - 0.1084)
    assert values["g_load_t0"] == pytest.approx(conductance)
    assert values["i_load_t0"] == pytest.approx(10.2e-6 + conductance * 0.1084)


def test_transistor_trips_bracket_each_bit(tmp_path):
    trips = {"margin_1": [6e3, 9e3, 12e3, 15e3, 20e3, 8e3, 7e3, 30e3],
             "margin_0": [30e3, 7e3, 8e3, 20e3, 15e3, 12e3, 9e3, 6e3]}
    records = model.read_records(write(tmp_path, record_text(searches=default_searches(trips))), VDD)
    result = model.transistor_trips(records, VDD)
    for name, values in trips.items():
        for bit, trip in enumerate(values):
            assert result[(bit, int(name[-1]))] == pytest.approx(trip, rel=0.025)


def test_records_missing_truncated_or_not_idle(tmp_path):
    with pytest.raises(model.ModelError, match="no record file"):
        model.read_records(str(tmp_path / "none.txt"), VDD)
    with pytest.raises(model.ModelError, match="truncated"):
        model.read_records(write(tmp_path, record_text(end=False)), VDD)
    with pytest.raises(model.ModelError, match="idle state"):
        model.read_records(write(tmp_path, record_text(idle=2)), VDD)
    with pytest.raises(model.ModelError, match="not the read state"):
        model.read_records(write(tmp_path, record_text(state="0.9 0 1.8 0.64 0")), VDD)
    text = record_text().replace("op normal 5 ", "op normal 5 x")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_records(write(tmp_path, text), VDD)
    lines = [line for line in record_text().splitlines() if not line.startswith("op margin_0 7 ")]
    with pytest.raises(model.ModelError, match="no bit 7"):
        model.read_records(write(tmp_path, "\n".join(lines) + "\n"), VDD)


def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 100e-9, 101)
    wave = np.clip((time - 20e-9) / 10e-9, 0, 1) * VDD
    assert model.crossing(time, wave, VDD / 2, True) == pytest.approx(25e-9)
    with pytest.raises(model.ModelError):
        model.crossing(time, wave, VDD / 2, False)


def synthetic_read(sense_delay=4e-9, settle=12e-9):
    """Waves of a read: RD at 5 ns, PRE release at 45 ns, SAENb at 95 ns, tail at 96 ns."""
    time = np.linspace(0, 140e-9, 2801)
    step = lambda at, rising: np.clip((time - at) / 1e-9, 0, 1) if rising else 1 - np.clip((time - at) / 1e-9, 0, 1)
    columns = [step(5e-9, True) * VDD, step(95e-9, False) * VDD, step(45e-9, False) * VDD,
               step(96e-9, False) * VDD, np.full_like(time, VDD), np.full_like(time, 1e-4),
               np.clip((time - 5e-9) / 100e-9, 0, 1) * VDD]
    columns[5][0] = 1.8e-8
    for bit in range(8):
        final = 0.5
        sl = np.where(time > 45e-9, final * (1 - np.exp(-(time - 45e-9) / (settle / 3.9))), 0.0)
        slb = np.full_like(time, 0.001)
        hold = sl - 0.002 * bit * 1e-1
        columns += [sl, slb, hold, slb, step(95e-9 + sense_delay + bit * 1e-10, True) * VDD]
    return time, np.array(columns).T


def test_timing_and_offsets_of_a_synthetic_read():
    time, waves = synthetic_read()
    values = model.timing(time, waves, VDD)
    assert values["t_ready_ns"] == pytest.approx(40, abs=0.1)
    assert values["t_settle_ns"] == pytest.approx(12, rel=0.05)
    # slowest bit: 4 ns plus 0.7 ns of stagger, both edges 1 ns long
    assert values["t_sense_ns"] == pytest.approx(4.7, abs=0.05)
    assert values["i_standby_a"] == pytest.approx(1e-8)
    # the word line ramps over 100 ns from RD, so it is at 90% when SAENb falls
    assert model.word_line(time, waves, VDD) == pytest.approx(0.905 * VDD, rel=0.01)
    offsets = model.offsets(time, waves, VDD)
    assert offsets[3] == pytest.approx(0.0006, abs=1e-6)
    assert offsets[0] == pytest.approx(0.0, abs=1e-9)


def model_text(margin, lines=None):
    out = []
    for bit in range(8):
        for din in (1, 0):
            out += [f"margin {bit} {din} {margin[(bit, din)]}", f"normal {bit} {din} {100 + 10 * din}",
                    f"check {bit} {din} ok"]
    return "\n".join((lines or []) + out + ["end"])


def test_compare_picks_the_worst_whatever_the_order():
    # brackets of 1.2% around 10 kohm, one of 2% around the same middle
    brackets = {(bit, din): (10e3 / 1.006, 10e3 * 1.006) for bit in range(8) for din in (1, 0)}
    brackets[(5, 0)] = (10e3 / 1.01, 10e3 * 1.01)
    for worst in ((0, 1), (7, 0)):
        margin = {key: 10e3 for key in brackets}
        margin[worst] = 11.5e3
        margin[(3, 1)] = 9.2e3
        result = model.compare(model.read_model_trips(model_text(margin)), brackets)
        assert result["trip_error_pct"] == pytest.approx(15.0)
        assert result["search_resolution_pct"] == pytest.approx(2.01)
        assert result["margin_min_kohm"] == pytest.approx(9.2)
        assert result["normal_kohm"] == pytest.approx(0.11)


def test_model_output_missing_line_or_bad_check():
    margin = {(bit, din): 10e3 for bit in range(8) for din in (1, 0)}
    text = model_text(margin)
    with pytest.raises(model.ModelError, match="no margin line"):
        model.read_model_trips(text.replace("margin 4 0 10000.0\n", ""))
    with pytest.raises(model.ModelError, match="disagree"):
        model.read_model_trips(text.replace("check 2 1 ok", "check 2 1 bad"))
    with pytest.raises(model.ModelError, match="truncated"):
        model.read_model_trips(text.replace("end", ""))
