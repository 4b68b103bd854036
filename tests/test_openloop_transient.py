import numpy as np
import pytest

from saddle_tank.openloop import transient
from saddle_tank.openloop.transient import STEPS, STOP, measure
from saddle_tank.waves import MeasureError

STEP = 2e-12


def pulse(t, step):
    return ((t >= step.start) & (t < step.end)).astype(float)


def write(path, tune=1.2e9, gate=-1.1e9, supply=25e6, amplitude=0.29, stop=STOP, drift=0.0):
    """A class-B ring whose frequency follows the varactor voltage, the gates' dc and the centre tap,
    each stepped as the bench steps them, with the crosstalk the circuit shows."""
    t = np.arange(0, stop + STEP / 2, STEP)
    steps = {s.name: s for s in STEPS}
    ct = 0.38 + 0.03 * pulse(t, steps["supply"])
    vtune = 0.45 + 0.05 * pulse(t, steps["tune"])
    v1 = v2 = 0.9 * (ct - 0.38)
    g = 0.56 + 0.03 * pulse(t, steps["bias"]) + 0.4 * (ct - 0.38)
    f = 10.02e9 + tune * (vtune - v1 - 0.45) + gate * (g - 0.56) + supply * (ct - 0.38)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * STEP)))
    size = np.where(t < transient.RELEASE, 0.2, amplitude * (1 + drift * (t - 30e-9) / 8e-9))
    tankp, tankn = ct - size * np.cos(phase), ct + size * np.cos(phase)
    names = " ".join(transient.NAMES)
    rows = np.column_stack([t, tankp, tankn, ct, vtune, v1, v2, g, g])
    np.savetxt(path, rows, fmt="%.10e", header=names, comments=" ")
    return path


def test_recovers_amplitude_frequency_and_release(tmp_path):
    found = measure(write(tmp_path / "t.dat"))
    assert found.amplitude == pytest.approx(0.29, rel=2e-3)
    assert found.frequency == pytest.approx(10.02e9, abs=0.1e6)
    assert found.release == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("tune, gate, supply", [(1.2e9, -1.1e9, 25e6), (-1.1e9, 1.2e9, -60e6), (0.4e9, -0.2e9, 300e6)])
def test_recovers_each_sensitivity(tmp_path, tune, gate, supply):
    found = measure(write(tmp_path / "t.dat", tune, gate, supply))
    assert found.varactor == pytest.approx(tune, rel=0.01)
    assert found.gate == pytest.approx(gate, rel=0.01)
    assert found.centre == pytest.approx(supply, abs=0.01 * max(abs(tune), abs(gate)))


def test_columns_out_of_order_fail(tmp_path):
    path = write(tmp_path / "t.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.g1)", "v(xdut.gx)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        measure(path)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="stops at"):
        measure(write(tmp_path / "t.dat", stop=100e-9))


def test_drifting_class_b_fails(tmp_path):
    with pytest.raises(MeasureError, match="not steady"):
        measure(write(tmp_path / "t.dat", drift=0.2))


def test_windows_do_not_overlap():
    spans = transient.windows()
    assert spans[0] == transient.BASE
    assert all(b <= c for (_, b), (c, _) in zip(spans, spans[1:]))
