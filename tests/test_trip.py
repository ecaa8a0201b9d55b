import math
import os

import numpy as np
import pytest

from measure import trip

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8

# true trips written into the cases by make_trip_cases.py
KNOWN = {
    "normal": [150, 180, 120, 930, 1210, 140, 160, 170],
    "margin_1": [10200, 9800, 10100, 9900, 10000, 10300, 10050, 9950],
    "margin_0": [10150, 10250, 7300, 10000, 9850, 10100, 13900, 9900],
}
# widest last bracket of the log bisection in each range
STEP = {"normal": (2500 / 112) ** (1 / 64), "margin": (17500 / 5500) ** (1 / 32)}


def extract(name):
    return trip.trips(trip.read_records(os.path.join(CASES, name)), VDD)


def test_known_step_inside_one_search_step():
    table = extract("trip_known.rec")
    for name, values in KNOWN.items():
        step = STEP[name.split("_")[0]]
        for (lower, upper), true in zip(table[name], values):
            assert lower <= true <= upper, (name, lower, upper, true)
            assert upper <= lower * step * 1.0001, (name, lower, upper)


def test_trips_past_a_limit_are_never_reported_inside_it():
    values = trip.figures(extract("trip_edges.rec"))
    assert values["margin_min_kohm"] < 6.0
    assert values["margin_max_kohm"] > 16.0


def test_worst_bit_whatever_the_order():
    forward = trip.figures(extract("trip_known.rec"))
    backward = trip.figures(extract("trip_reversed.rec"))
    for key in forward:
        assert forward[key] == pytest.approx(backward[key], rel=1e-12)
    assert 1.210 <= forward["normal_kohm"] <= 1.210 * STEP["normal"]
    assert 7.300 / STEP["margin"] <= forward["margin_min_kohm"] <= 7.300
    assert 13.900 <= forward["margin_max_kohm"] <= 13.900 * STEP["margin"]


def test_worst_bit_picked_in_both_orders_of_two_values():
    def brackets(values):
        return np.array([(value, value * 1.05) for value in values])

    table = {"normal": brackets([1e3] + [100.0] * 6 + [2e3]),
             "margin_1": brackets([7e3] + [1e4] * 7), "margin_0": brackets([1e4] * 7 + [12e3])}
    swapped = {"normal": table["normal"][::-1],
               "margin_1": table["margin_0"][::-1], "margin_0": table["margin_1"][::-1]}
    for case in (table, swapped):
        values = trip.figures(case)
        assert values["normal_kohm"] == pytest.approx(2.1)
        assert values["margin_min_kohm"] == pytest.approx(7.0)
        assert values["margin_max_kohm"] == pytest.approx(12.6)


def test_factor_of_two_in_resistance_is_seen():
    plain = trip.figures(extract("trip_known.rec"))
    doubled = trip.figures(extract("trip_doubled.rec"))
    for key in plain:
        assert doubled[key] == pytest.approx(2 * plain[key], rel=1e-6)
        assert not math.isclose(doubled[key], plain[key], rel_tol=0.2)


def test_undecided_reads_are_wrong_whatever_dout_holds():
    # margin_0 wants DOUT = 0, which an amplifier that never decides leaves in place
    with pytest.raises(trip.RecordError, match="margin_0 bit 2: no right read"):
        extract("trip_undecided.rec")


def test_normal_search_on_the_other_polarity_fails():
    with pytest.raises(trip.RecordError, match="normal bit 3: searched on polarity"):
        extract("trip_wrong_polarity.rec")


def test_swapped_polarity_fails():
    with pytest.raises(trip.RecordError, match="swapped"):
        extract("trip_swapped.rec")


@pytest.mark.parametrize("name, words", [
    ("no_such_file.rec", "no record file"),
    ("trip_truncated.rec", "truncated"),
    ("trip_garbled.rec", "cannot read"),
    ("trip_short_bit.rec", "expected 6"),
    ("trip_not_idle.rec", "did not start from the idle state"),
])
def test_bad_records_fail(name, words):
    with pytest.raises(trip.RecordError, match=words):
        trip.read_records(os.path.join(CASES, name))


def test_normal_trip_above_its_search_fails():
    with pytest.raises(trip.RecordError, match="normal bit 4: no right read up to 23"):
        extract("trip_normal_over.rec")


def test_command_exit_codes(capsys):
    assert trip.main([os.path.join(CASES, "trip_known.rec"), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "normal_kohm = 1.2" in printed
    assert trip.main([os.path.join(CASES, "trip_truncated.rec"), "--vdd", "1.8"]) == 1
    assert trip.main([os.path.join(CASES, "trip_known.rec"), "--vdd", "0"]) == 2
