import pytest

from measure import plots

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(path)


def test_spread_takes_both_ends_in_either_order(tmp_path):
    path = write(tmp_path, [
        'trip_normal_3sigma,"tt, 3sigma of 16 samples",0.04,kohm,schematic',
        'trip_normal_3sigma,"tt, 3sigma of 16 samples",1.20,kohm,schematic',
        'trip_normal_3sigma,"ff, 3sigma of 16 samples",1.33,kohm,schematic',
        'trip_normal_3sigma,"ff, 3sigma of 16 samples",0.13,kohm,schematic',
    ])
    values = plots.read_values(path)
    assert plots.spread(values, "trip_normal_3sigma", "tt") == (0.04, 1.20)
    assert plots.spread(values, "trip_normal_3sigma", "ff") == (0.13, 1.33)


def test_temperatures_are_kept_apart(tmp_path):
    path = write(tmp_path, [
        "program_current,ss temp=-40,33.38,mA,schematic",
        "program_current,ss temp=105,29.37,mA,schematic",
        "program_current,tt temp=25.0,32.09,mA,schematic",
    ])
    values = plots.read_values(path)
    assert plots.nominal(values, "program_current", "ss", -40.0) == 33.38
    assert plots.nominal(values, "program_current", "ss", 105.0) == 29.37
    assert plots.nominal(values, "program_current", "tt", 25.0) == 32.09


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.ValuesError):
        plots.read_values(str(tmp_path / "none.csv"))


@pytest.mark.parametrize("line", [
    "trip_normal,tt,0.28",
    "trip_normal,tt,kohm,0.28,schematic",
    "trip_normal,typical corner,0.28,kohm,schematic",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(plots.ValuesError):
        plots.read_values(write(tmp_path, [line]))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ntrip_normal,0.28\n")
    with pytest.raises(plots.ValuesError):
        plots.read_values(str(path))


def test_missing_corner_fails(tmp_path):
    path = write(tmp_path, [f"trip_normal,{corner},0.2,kohm,schematic" for corner in ("tt", "ss", "ff", "sf")])
    with pytest.raises(plots.ValuesError, match="fs"):
        plots.normal_series(plots.read_values(path))


def test_one_end_of_a_spread_fails(tmp_path):
    path = write(tmp_path, ['trip_normal_3sigma,"tt, 3sigma of 16 samples",1.20,kohm,schematic'])
    with pytest.raises(plots.ValuesError):
        plots.spread(plots.read_values(path), "trip_normal_3sigma", "tt")
