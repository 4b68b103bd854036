import subprocess
import sys

import numpy as np
import pytest

from saddle_tank.openloop.decks import (blocks, columns, echoed, fill, finish, listing, noise_sources, value,
                                        write_deck)
from saddle_tank.waves import MeasureError


def test_fill_replaces_every_field():
    text = fill("vct ct 0 @VCT@\n.include @HEADER@", {"VCT": 0.38, "HEADER": "h.spice"})
    assert text == "vct ct 0 0.38\n.include h.spice"


def test_fill_fails_on_missing_or_unused_fields():
    with pytest.raises(MeasureError, match="missing"):
        fill("@A@ @B@", {"A": 1})
    with pytest.raises(MeasureError, match="unused"):
        fill("@A@", {"A": 1, "B": 2})


def test_ngspice_vector_syntax_is_not_a_field():
    text = "alter @d.xdut.{$d}.dsubw[temp]=27"
    assert fill(text, {}) == text


def test_listing():
    assert listing([0.5, 0.525]) == "0.5000 0.5250"


def test_echoed_rows_and_counts():
    text = "coupling 0.5 0.77\nnoise x\ncoupling 0.6 0.75\n"
    assert echoed(text, "coupling", 2) == [[0.5, 0.77], [0.6, 0.75]]
    with pytest.raises(MeasureError, match="2 rows of coupling, expected 3"):
        echoed(text, "coupling", 3)
    with pytest.raises(MeasureError, match="not a number"):
        echoed(text, "noise", 1)


def test_value_once_and_numeric():
    assert value("vct = 0.377\nvbias = 0.56\n", "vct") == pytest.approx(0.377)
    with pytest.raises(MeasureError, match="0 values"):
        value("vbias = 0.56\n", "vct")
    with pytest.raises(MeasureError, match="not a number"):
        value("vct = nope\n", "vct")


def write(path, text):
    path.write_text(text)
    return path


def test_columns_by_name_and_count(tmp_path):
    path = write(tmp_path / "n.dat", " frequency onoise_spectrum\n 1e5 2e-8\n 1e6 1e-8\n")
    f, density = columns(path, ["frequency", "onoise_spectrum"], 2)
    assert np.allclose(f, [1e5, 1e6]) and np.allclose(density, [2e-8, 1e-8])
    with pytest.raises(MeasureError, match="expected"):
        columns(path, ["frequency", "inoise_spectrum"], 2)
    with pytest.raises(MeasureError, match="2 rows, expected 3"):
        columns(path, ["frequency", "onoise_spectrum"], 3)
    with pytest.raises(MeasureError, match="cannot read"):
        columns(tmp_path / "none.dat", ["frequency"], 1)
    garbled = write(tmp_path / "g.dat", " frequency onoise_spectrum\n 1e5 2e-8\n 1e6\n")
    with pytest.raises(MeasureError, match="line 3"):
        columns(garbled, ["frequency", "onoise_spectrum"], 2)


def test_blocks_of_an_appended_file(tmp_path):
    block = " v-sweep i(vsense)\n 0.0 0.0\n 0.5 1e-4\n"
    data = blocks(write(tmp_path / "t.dat", block * 3), ["v-sweep", "i(vsense)"], 3, 2)
    assert data.shape == (3, 2, 2)
    assert np.allclose(data[2, 1], [0.0, 1e-4])
    with pytest.raises(MeasureError, match="3 blocks, expected 4"):
        blocks(tmp_path / "t.dat", ["v-sweep", "i(vsense)"], 4, 2)
    short = write(tmp_path / "s.dat", block + " v-sweep i(vsense)\n 0.0 0.0\n")
    with pytest.raises(MeasureError, match="1 rows"):
        blocks(short, ["v-sweep", "i(vsense)"], 2, 2)


def raw(path, names, rows):
    """An ascii raw file as ngspice writes a noise spectrum: index and frequency, then one value a line."""
    head = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)] + ["Values:"]
    for k, row in enumerate(rows):
        head += [f" {k}\t{row[0]:e}"] + [f"\t{v:e}" for v in row[1:]]
    path.write_text("\n".join(head) + "\n")
    return path


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xdut.xrg1.nr1", "onoise_n.xdut.xrg1.nr1_body thermal noise",
         "onoise_n.xbias.xb1.nsg13_lv_nmos", "onoise_n.xbias.xb1.nsg13_lv_nmos_flicker",
         "onoise_n.xbias.xb1.nsg13_lv_nmos_idid", "onoise_rct", "onoise_rct_thermal", "onoise_spectrum"]


def test_noise_sources_by_device(tmp_path):
    rows = [[f, 1, 3e-9, 3e-9, 4e-9, 3.9e-9, 0.9e-9, 1e-12, 1e-12, np.sqrt(25e-18 + 1e-24)] for f in (1e5, 1e6)]
    f, output, parts = noise_sources(raw(tmp_path / "n.raw", NAMES, rows), 2)
    assert np.allclose(f, [1e5, 1e6]) and np.allclose(output, 5e-9, rtol=1e-6)
    assert sorted(parts) == ["rct", "xbias.xb1.nsg13_lv_nmos", "xdut.xrg1.nr1"]
    assert np.allclose(parts["xdut.xrg1.nr1"], 3e-9)


def test_noise_sources_must_add_up(tmp_path):
    rows = [[f, 1, 3e-9, 3e-9, 4e-9, 3.9e-9, 0.9e-9, 1e-12, 1e-12, 6e-9] for f in (1e5, 1e6)]
    with pytest.raises(MeasureError, match="does not add up"):
        noise_sources(raw(tmp_path / "n.raw", NAMES, rows), 2)
    with pytest.raises(MeasureError, match="2 points"):
        noise_sources(tmp_path / "n.raw", 3)
    with pytest.raises(MeasureError, match="cannot read"):
        noise_sources(tmp_path / "none.raw", 2)


def run(tmp_path, code, lines, script=""):
    log, notes = open(tmp_path / "x.log", "w"), open(tmp_path / "x.err", "w")
    script += "import sys\n" + "".join(f"print({line!r})\n" for line in lines) + f"sys.exit({code})\n"
    return finish(subprocess.Popen([sys.executable, "-c", script], stdout=log, stderr=notes), (log, notes))


def test_finish_passes_a_clean_log(tmp_path):
    assert "vct = 0.377" in run(tmp_path, 0, ["vct = 0.377"])


@pytest.mark.parametrize("line", ["Error: no such vector onoise_spectrum", "doAnalyses: TRAN:  Timestep too small",
                                  "    Simulation interrupted due to error!"])
def test_finish_fails_on_an_error_line(tmp_path, line):
    with pytest.raises(MeasureError):
        run(tmp_path, 0, ["vct = 0.377", line])


def test_finish_fails_on_an_error_line_on_stderr(tmp_path):
    with pytest.raises(MeasureError, match="too small"):
        run(tmp_path, 0, ["vct = 0.377"], "import sys\nprint('Error: timestep too small', file=sys.stderr)\n")


def test_finish_keeps_an_echo_line_whole_across_a_note(tmp_path):
    # ngspice's notes go to stderr unbuffered, in the middle of a buffered echo line
    split = ("import sys\nsys.stdout.write('coupling 0.')\nprint('Note: Starting dynamic gmin stepping', "
             "file=sys.stderr, flush=True)\nprint('0500 0.81267')\n")
    assert echoed(run(tmp_path, 0, [], split), "coupling", 1) == [[0.05, 0.81267]]


def test_finish_fails_on_an_exit_code(tmp_path):
    with pytest.raises(MeasureError, match="exit 1"):
        run(tmp_path, 1, ["vct = 0.377"])


def test_rhigh_deck_written_under_its_own_name(tmp_path):
    # one deck a geometry, each kept beside the others
    for k, geometry in enumerate(("w=1u l=2u b=0", "w=0.5u l=25u b=11"), start=1):
        write_deck(tmp_path, "rhigh.sp", {"HEADER": "h.spice", "GEOMETRY": geometry, "PROBE": 1e-6, "CHECK": "1e5"},
                   f"rhigh_{k}.sp")
    assert "xr rn 0 0 rhigh w=1u l=2u b=0" in (tmp_path / "rhigh_1.sp").read_text()
    assert "xr rn 0 0 rhigh w=0.5u l=25u b=11" in (tmp_path / "rhigh_2.sp").read_text()
    assert not (tmp_path / "rhigh.sp").exists()
