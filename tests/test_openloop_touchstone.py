from pathlib import Path

import numpy as np
import pytest

from saddle_tank.openloop.touchstone import read_s2p
from saddle_tank.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
HEADER = ["!2-port S-parameter file", "# Hz S RI R 50",
          "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]


def write(path, rows, header=HEADER):
    path.write_text("\n".join(header + [" ".join(f"{v:.6e}" for v in row) for row in rows]) + "\n")
    return path


def series_resistor(f, ohms):
    """S of a series resistor between 50 ohm ports: S11 = R / (R + 100), S21 = 100 / (R + 100)."""
    s11, s21 = ohms / (ohms + 100), 100 / (ohms + 100)
    return [[x, s11, 0, s21, 0, s21, 0, s11, 0] for x in f]


def test_reads_in_column_order(tmp_path):
    rows = series_resistor([1e9, 2e9, 3e9], 1000)
    rows[1][3], rows[1][5] = 0.25, 0.75
    f, s = read_s2p(write(tmp_path / "r.s2p", rows), 3)
    assert np.allclose(f, [1e9, 2e9, 3e9])
    assert s[0, 1, 0] == pytest.approx(100 / 1100)
    assert s[0, 0, 0] == pytest.approx(1000 / 1100)
    assert s[1, 1, 0] == pytest.approx(0.25)
    assert s[1, 0, 1] == pytest.approx(0.75)


def test_truncated_file_fails():
    with pytest.raises(MeasureError, match="4 values"):
        read_s2p(CASES / "truncated.s2p", 3)


def test_missing_rows_fail(tmp_path):
    with pytest.raises(MeasureError, match="2 data rows, expected 3"):
        read_s2p(write(tmp_path / "short.s2p", series_resistor([1e9, 2e9], 50)), 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_s2p(tmp_path / "none.s2p", 3)


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "g.s2p", series_resistor([1e9, 2e9, 3e9], 50))
    path.write_text(path.read_text().replace("1.000000e+09", "1.0000OOe+09"))
    with pytest.raises(MeasureError, match="not a number"):
        read_s2p(path, 3)


def test_other_reference_impedance_fails(tmp_path):
    header = [HEADER[0], "# Hz S RI R 75", HEADER[2]]
    with pytest.raises(MeasureError, match="50 ohm"):
        read_s2p(write(tmp_path / "z.s2p", series_resistor([1e9, 2e9, 3e9], 50), header), 3)


def test_frequencies_out_of_order_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_s2p(write(tmp_path / "o.s2p", series_resistor([1e9, 3e9, 2e9], 50)), 3)
