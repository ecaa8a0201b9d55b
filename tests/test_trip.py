import math
import os

import numpy as np
import pytest

from measure import trip

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8

# true trips written into the cases by make_trip_cases.py
KNOWN = {
    "normal_1": [150, 180, 120, 930, 130, 140, 160, 170],
    "normal_0": [110, 105, 125, 135, 1210, 115, 100, 145],
    "margin_1": [10200, 9800, 10100, 9900, 10000, 10300, 10050, 9950],
    "margin_0": [10150, 10250, 7300, 10000, 9850, 10100, 13900, 9900],
}
# widest last bracket of the seven-step log bisection in each range
STEP = {"normal": (5000 / 20) ** (1 / 128), "margin": (40000 / 2000) ** (1 / 128)}


def extract(name):
    return trip.trips(trip.read_records(os.path.join(CASES, name)), VDD)


def test_known_step_within_one_search_step():
    table = extract("trip_known.rec")
    for name, values in KNOWN.items():
        step = STEP[name.split("_")[0]]
        for found, true in zip(table[name], values):
            assert true / step <= found <= true * step, (name, found, true)


def test_worst_bit_whatever_the_order():
    forward = trip.figures(extract("trip_known.rec"))
    backward = trip.figures(extract("trip_reversed.rec"))
    for key in forward:
        assert forward[key] == pytest.approx(backward[key], rel=1e-12)
    assert forward["normal_kohm"] == pytest.approx(1.210, rel=0.03)
    assert forward["margin_min_kohm"] == pytest.approx(7.300, rel=0.04)
    assert forward["margin_max_kohm"] == pytest.approx(13.900, rel=0.04)


def test_worst_bit_picked_in_both_orders_of_two_values():
    table = {"normal_1": np.array([1e3] + [100.0] * 7), "normal_0": np.array([2e3] + [100.0] * 7),
             "margin_1": np.array([7e3] + [1e4] * 7), "margin_0": np.array([1e4] * 7 + [12e3])}
    swapped = {"normal_1": table["normal_0"], "normal_0": table["normal_1"],
               "margin_1": table["margin_0"][::-1], "margin_0": table["margin_1"][::-1]}
    for case in (table, swapped):
        values = trip.figures(case)
        assert values["normal_kohm"] == pytest.approx(2.0)
        assert values["margin_min_kohm"] == pytest.approx(7.0)
        assert values["margin_max_kohm"] == pytest.approx(12.0)


def test_factor_of_two_in_resistance_is_seen():
    plain = trip.figures(extract("trip_known.rec"))
    doubled = trip.figures(extract("trip_doubled.rec"))
    for key in plain:
        assert doubled[key] == pytest.approx(2 * plain[key], rel=1e-6)
        assert not math.isclose(doubled[key], plain[key], rel_tol=0.2)


def test_swapped_polarity_fails():
    with pytest.raises(trip.RecordError, match="swapped"):
        extract("trip_swapped.rec")


@pytest.mark.parametrize("name, words", [
    ("no_such_file.rec", "no record file"),
    ("trip_truncated.rec", "truncated"),
    ("trip_garbled.rec", "cannot read"),
    ("trip_short_bit.rec", "expected 7"),
])
def test_bad_records_fail(name, words):
    with pytest.raises(trip.RecordError, match=words):
        trip.read_records(os.path.join(CASES, name))


def test_command_exit_codes(capsys):
    assert trip.main([os.path.join(CASES, "trip_known.rec"), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "normal_kohm = 1.2" in printed
    assert trip.main([os.path.join(CASES, "trip_truncated.rec"), "--vdd", "1.8"]) == 1
    assert trip.main([os.path.join(CASES, "trip_known.rec"), "--vdd", "0"]) == 2
