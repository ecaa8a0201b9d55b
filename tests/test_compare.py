import pytest

from measure import compare

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(path)


def test_rows_pair_up_with_both_spread_ends(tmp_path):
    schematic = compare.read_values(write(tmp_path, "s.csv", [
        "access_time,ss temp=105,70.1,ns,schematic",
        'trip_normal_3sigma,"ff, 3sigma of 16 samples",1.30,kohm,schematic',
        'trip_normal_3sigma,"ff, 3sigma of 16 samples",0.10,kohm,schematic',
    ]))
    extracted = compare.read_values(write(tmp_path, "e.csv", [
        'trip_normal_3sigma,"ff, 3sigma of 16 samples",0.12,kohm,layout',
        'trip_normal_3sigma,"ff, 3sigma of 16 samples",1.45,kohm,layout',
        "access_time,ss temp=105,75.9,ns,layout",
        "model_trip,tt,2.6,%,layout",
    ]))
    lines = compare.compare(schematic, extracted)
    assert "| trip_normal_3sigma | ff, 3sigma of 16 samples | 0.1 to 1.3 | 0.12 to 1.45 | +0.02 to +0.15 | kohm |" in lines
    assert "| access_time | ss temp=105 | 70.1 | 75.9 | +5.8 | ns |" in lines
    assert "| model_trip | tt | not run | 2.6 |  | % |" in lines


def test_first_run_must_be_the_schematic(tmp_path):
    values = compare.read_values(write(tmp_path, "e.csv", ["access_time,tt,50,ns,layout"]))
    with pytest.raises(compare.CompareError):
        compare.compare(values, values)


def test_a_value_that_is_no_number_fails(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.read_values(write(tmp_path, "bad.csv", ["access_time,tt,fast,ns,schematic"]))
