import importlib.util
import os

import numpy as np
import pytest

from measure import spread

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
_spec = importlib.util.spec_from_file_location("make_trip_cases",
                                               os.path.join(CASES, "make_trip_cases.py"))
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

VDD = 1.8
SAMPLES = 48
SIGMA_OFFSET_V = 3.0e-3
SIGMA_RATIO = 0.02
I_LOAD = 12.0e-6


def records(normal_shift, margin_1, margin_0):
    """Trip bench records of one sample, each search a log bisection around the given trips."""
    polarity = [1 if shift > 0 else 0 for shift in normal_shift]
    out = ["hesfuse_trip_records 5", "start 0"]
    out += [f"balance {bit} {(1 - polarity[bit]) * VDD:.4f}" for bit in range(8)]
    trips = {"normal": [100.0 + abs(shift) for shift in normal_shift],
             "margin_1": margin_1, "margin_0": margin_0}
    for name, values in trips.items():
        reads, low, high = cases.RANGES[name.split("_")[0]]
        out.append(f"search {name} {reads} {low:g} {high:g}")
        for bit in range(8):
            searched = polarity[bit] if name == "normal" else int(name[-1])
            for ohm, right in cases.search(values[bit], reads, low, high):
                one = right if searched == 1 else not right
                out.append(f"read {name} {bit} {searched} {ohm:.3f} {VDD if one else 0.0:.4f} {VDD:.4f}")
    return out + ["idle 0", "end"]


def write_run(root, samples=SAMPLES, skip=None):
    """A corner's samples with known offset and ratio sigma, and its model parameter file."""
    generator = np.random.default_rng(5)
    for number in range(1, samples + 1):
        offset = 1.0e-3 + SIGMA_OFFSET_V * generator.standard_normal(8)
        ratio = SIGMA_RATIO * generator.standard_normal(8)
        shift = offset / I_LOAD
        # keep every normal trip inside its search, above its 112 ohm foot
        shift = np.where(np.abs(shift) < 15.0, np.copysign(15.0, shift), shift)
        margin_1 = 10.0e3 * (1 - ratio) + offset / I_LOAD
        margin_0 = 10.0e3 * (1 + ratio) - offset / I_LOAD
        folder = root / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        if number != skip:
            (folder / "trip_records.txt").write_text("\n".join(records(shift, margin_1, margin_0)) + "\n")
    params = root / "hesfuse_params.txt"
    params.write_text("# typical\n" + "".join(f"i_load_{side}{bit} {I_LOAD:g}\nr_ref_{side}{bit} 10e3\n"
                                              for bit in range(8) for side in "tc"))
    return params


def test_known_sigmas_come_back(tmp_path):
    params = write_run(tmp_path)
    files = spread.sample_files(str(tmp_path), "tt", SAMPLES)
    figures, _ = spread.spread(files, VDD, spread.load_current(str(params)))
    assert figures["i_load_ua"] == pytest.approx(12.0)
    # three standard errors of 376 degrees of freedom, larger on the ratio after the subtraction
    assert figures["sigma_offset_v"] == pytest.approx(SIGMA_OFFSET_V, rel=0.11)
    assert figures["sigma_ratio"] == pytest.approx(SIGMA_RATIO, rel=0.3)


def test_command_prints_figures(tmp_path, capsys):
    params = write_run(tmp_path, samples=4)
    assert spread.main([str(tmp_path), "tt", "--params", str(params), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "samples = 4" in printed and "sigma_offset_v = " in printed


@pytest.mark.parametrize("samples, skip, expected, words", [
    (4, 3, None, "tt_sample_3/trip_records.txt: no record file"),
    (4, None, 16, "4 samples of tt, expected 16"),
    (0, None, None, "no samples of corner tt"),
    (2, None, None, "give no sigma"),
])
def test_missing_records_fail(tmp_path, capsys, samples, skip, expected, words):
    write_run(tmp_path, samples=samples, skip=skip)
    argv = [str(tmp_path), "tt", "--vdd", "1.8"] + (["--samples", str(expected)] if expected else [])
    assert spread.main(argv) == 1
    assert words in capsys.readouterr().err


def test_gap_in_samples_fails(tmp_path):
    write_run(tmp_path, samples=4)
    (tmp_path / "tt_sample_2" / "trip_records.txt").unlink()
    (tmp_path / "tt_sample_2").rmdir()
    with pytest.raises(spread.SpreadError, match="not numbered 1 to 3"):
        spread.sample_files(str(tmp_path), "tt")


def test_parameter_file_without_every_load_current_fails(tmp_path):
    params = tmp_path / "hesfuse_params.txt"
    params.write_text("i_load_t0 10e-6\n")
    with pytest.raises(spread.SpreadError, match="expected 16"):
        spread.load_current(str(params))
