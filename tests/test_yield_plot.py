"""Tests of the yield plot's reader of the model's draws."""

import pytest

from measure import yield_plot


def write(tmp_path, text):
    path = tmp_path / "draws_tt.txt"
    path.write_text(text)
    return str(path)


def test_draws_read_in_kohm(tmp_path):
    rows = yield_plot.read_draws(write(tmp_path, "# header\n445.0 7501.5 9159.0\n760.0 7878.0 8729.0\nend\n"))
    assert rows == [pytest.approx([0.445, 7.5015, 9.159]), pytest.approx([0.76, 7.878, 8.729])]


def test_draws_missing_truncated_or_garbled(tmp_path):
    with pytest.raises(yield_plot.DrawsError, match="no draws file"):
        yield_plot.read_draws(str(tmp_path / "none.txt"))
    with pytest.raises(yield_plot.DrawsError, match="truncated"):
        yield_plot.read_draws(write(tmp_path, "445.0 7501.5 9159.0\n"))
    with pytest.raises(yield_plot.DrawsError, match="cannot read"):
        yield_plot.read_draws(write(tmp_path, "445.0 7501.5\nend\n"))
    with pytest.raises(yield_plot.DrawsError, match="no draws"):
        yield_plot.read_draws(write(tmp_path, "end\n"))
