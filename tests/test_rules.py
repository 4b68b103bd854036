import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL5, TOPMETAL2 = (8, 0), (10, 0), (67, 0), (134, 0)


def gds(path, boxes, top="TOP"):
    """Write a layout of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), *box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def counts(path, top="TOP"):
    return rules.measure(path, top)


def tie(x, y):
    """A p+ tie: active under pSD."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_tie_within_reach(tmp_path):
    path = gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(18, 0))
    assert counts(path)["lu_b_violations"] == 0


def test_tie_out_of_reach(tmp_path):
    path = gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(23, 0))
    assert counts(path)["lu_b_violations"] == 1


def test_long_strip_partly_out_of_reach(tmp_path):
    # the kit's deck passes any n+ shape that touches the reach; every part must lie within it
    path = gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 30, 1)] + tie(-3, 0))
    assert counts(path)["lu_b_violations"] == 1


def test_nplus_in_well_needs_no_tie(tmp_path):
    path = gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3)])
    assert counts(path)["lu_b_violations"] == 0


def test_no_tie_at_all(tmp_path):
    path = gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2), (ACTIV, 50, 0, 52, 2)])
    assert counts(path)["lu_b_violations"] == 2


@pytest.mark.parametrize("gap, run, expected", [(0.20, 5, 1), (0.23, 5, 0), (0.20, 0.9, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, run, expected):
    wide = (METAL1, 0, 0, 1, 5)
    narrow = (METAL1, 1 + gap, 0, 1.2 + gap, run)
    result = counts(gds(tmp_path / "a.gds", [wide, narrow]))
    assert result["metal1_w0p3_violations"] == expected
    assert result["wide_space_violations"] == expected


def test_metal1_narrow_lines_keep_minimum_space(tmp_path):
    lines = [(METAL1, 0, 0, 0.3, 5), (METAL1, 0.48, 0, 0.78, 5)]
    assert counts(gds(tmp_path / "a.gds", lines))["wide_space_violations"] == 0


@pytest.mark.parametrize("gap, run, expected", [(0.4, 20, 1), (0.7, 20, 0), (0.4, 9, 0)])
def test_two_wide_metal5_plates(tmp_path, gap, run, expected):
    # both lines wide: klayout's two-layer check alone misses this pair
    plates = [(METAL5, 0, 0, 21, 21), (METAL5, 21 - run, 21 + gap, 70, 70)]
    result = counts(gds(tmp_path / "a.gds", plates))
    assert result["metal5_w10_violations"] == expected
    assert result["wide_space_violations"] == expected


@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_wide_line(tmp_path, gap, expected):
    lines = [(METAL2, 0, 0, 0.5, 3), (METAL2, 0.5 + gap, 0, 0.7 + gap, 3)]
    assert counts(gds(tmp_path / "a.gds", lines))["metal2_w0p39_violations"] == expected


@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.7, 0)])
def test_metal2_beside_very_wide_line(tmp_path, gap, expected):
    lines = [(METAL2, 0, 0, 12, 12), (METAL2, 12 + gap, 0, 12.5 + gap, 12)]
    assert counts(gds(tmp_path / "a.gds", lines))["metal2_w10_violations"] == expected


@pytest.mark.parametrize("gap, run, expected", [(4.5, 60, 1), (5.5, 60, 0), (4.5, 40, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, run, expected):
    lines = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 6 + gap, 0, 8 + gap, run)]
    assert counts(gds(tmp_path / "a.gds", lines))["topmetal2_w5_violations"] == expected


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *args],
                          capture_output=True, text=True, timeout=60)


def test_command_prints_counts(tmp_path):
    path = gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(23, 0))
    done = run(path, "TOP")
    assert done.returncode == 0, done.stderr
    assert "lu_b_violations = 1" in done.stdout
    assert "wide_space_violations = 0" in done.stdout


def test_missing_gds_fails(tmp_path):
    done = run(str(tmp_path / "none.gds"), "TOP")
    assert done.returncode != 0 and "=" not in done.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    done = run(str(path), "TOP")
    assert done.returncode != 0 and "=" not in done.stdout


def test_truncated_gds_fails(tmp_path):
    good = Path(gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)] + tie(5, 0))).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(good[: len(good) // 2])
    done = run(str(path), "TOP")
    assert done.returncode != 0 and "=" not in done.stdout


def test_missing_top_cell_fails(tmp_path):
    done = run(gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 2)]), "CORE")
    assert done.returncode != 0 and "=" not in done.stdout
