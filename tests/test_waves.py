import numpy as np
import pytest

from saddle_tank.waves import MeasureError, finite_figures, read_wrdata

GOOD = [
    " time            v(tankp)        v(tankn)        ",
    " 0.00000000e+00  9.00000000e-01  9.00000000e-01 ",
    " 1.00000000e-12  9.01000000e-01  8.99000000e-01 ",
    " 2.00000000e-12  9.02000000e-01  8.98000000e-01 ",
]


def write(tmp_path, lines):
    """Write lines to a wave file and return its path."""
    path = tmp_path / "w.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_columns(tmp_path):
    names, data = read_wrdata(write(tmp_path, GOOD), 3)
    assert names == ["time", "v(tankp)", "v(tankn)"]
    assert data.shape == (3, 3)
    assert np.allclose(data[1], [0.9, 0.901, 0.902])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "none.dat", 3)


@pytest.mark.parametrize("lines, match", [
    ([], "empty"),
    (GOOD[:1], "fewer than two"),
    (GOOD[:2], "fewer than two"),
    (GOOD, "3 column names, expected 4"),
])
def test_short_or_wrong_width(tmp_path, lines, match):
    with pytest.raises(MeasureError, match=match):
        read_wrdata(write(tmp_path, lines), 4 if "expected 4" in match else 3)


@pytest.mark.parametrize("row, match", [
    (" 3.0e-12  9.0e-01", "2 values, expected 3"),
    (" 3.0e-12  9.0e-01  8.9e-01  1.0", "4 values, expected 3"),
    (" 3.0e-12  9.0e-0l  8.9e-01", "not a number"),
    (" 3.0e-12  nan  8.9e-01", "non-finite"),
    (" 3.0e-12  inf  8.9e-01", "non-finite"),
    (" 1.5e-12  9.0e-01  8.9e-01", "time does not increase"),
    (" 2.0e-12  9.0e-01  8.9e-01", "time does not increase"),
])
def test_bad_row(tmp_path, row, match):
    with pytest.raises(MeasureError, match=match):
        read_wrdata(write(tmp_path, GOOD + [row]), 3)


def test_header_must_name_time(tmp_path):
    with pytest.raises(MeasureError, match="expected time"):
        read_wrdata(write(tmp_path, GOOD[1:]), 3)


def test_finite_figures_pass_and_fail():
    assert finite_figures(lambda: {"a": 1.5, "b": -2.0}) == {"a": 1.5, "b": -2.0}
    with pytest.raises(MeasureError, match="not finite: b"):
        finite_figures(lambda: {"a": 1.0, "b": float("nan")})
    with pytest.raises(FloatingPointError):
        finite_figures(lambda: {"a": float(np.float64(1.0) / np.float64(0.0))})
