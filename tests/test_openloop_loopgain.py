import numpy as np
import pytest

from saddle_tank.openloop.loopgain import at, closed_admittance, loaded_q, randall_hock, zero_phase
from saddle_tank.waves import MeasureError

Z0 = 50.0


def two_port(f, gm, feedback=0.0, tank=(0.5e-9, 0.45e-12, 1 / 350), gate=(0.05e-12, 1 / 5000)):
    """S-parameters of a transconductor from port 1 into a parallel RLC at port 2, port 1 loaded by
    a gate (C, G), an optional capacitance between the ports."""
    w = 2 * np.pi * f
    inductance, capacitance, conductance = tank
    y_tank = conductance + 1j * w * capacitance + 1 / (1j * w * inductance)
    y_gate = gate[1] + 1j * w * gate[0]
    y_feedback = 1j * w * feedback
    y = np.zeros((f.size, 2, 2), complex)
    y[:, 0, 0] = y_gate + y_feedback
    y[:, 0, 1] = -y_feedback
    y[:, 1, 0] = -gm - y_feedback
    y[:, 1, 1] = y_tank + y_feedback
    unit = np.eye(2)
    return np.linalg.solve((unit + Z0 * y).transpose(0, 2, 1), (unit - Z0 * y).transpose(0, 2, 1)).transpose(0, 2, 1)


F = np.linspace(8e9, 12e9, 801)
RESONANCE = 1 / (2 * np.pi * np.sqrt(0.5e-9 * 0.5e-12))
QUALITY = 2 * np.pi * RESONANCE * 0.5e-12 / (1 / 350 + 1 / 5000)


@pytest.mark.parametrize("gm", [3e-3, 5e-3, 9e-3])
def test_known_gain_and_q(gm):
    g = randall_hock(two_port(F, gm))
    f0 = zero_phase(F, g)
    assert f0 == pytest.approx(RESONANCE, rel=1e-4)
    assert abs(at(F, g, f0)) == pytest.approx(gm / (1 / 350 + 1 / 5000), rel=0.02)
    assert loaded_q(F, g, f0) == pytest.approx(QUALITY, rel=0.02)


def test_gain_does_not_follow_the_ports_mismatch():
    # the raw forward gain between 50 ohm ports is far from the loop gain; the correction removes that
    s = two_port(F, 5e-3)
    k = np.argmin(abs(F - RESONANCE))
    assert abs(s[k, 1, 0]) < 0.5
    assert abs(randall_hock(s)[k]) == pytest.approx(5e-3 / (1 / 350 + 1 / 5000), rel=0.02)


def test_swapped_s12_and_s21_is_caught():
    s = two_port(F, 5e-3)
    swapped = s.copy()
    swapped[:, 0, 1], swapped[:, 1, 0] = s[:, 1, 0], s[:, 0, 1]
    k = np.argmin(abs(F - RESONANCE))
    assert abs(randall_hock(swapped)[k]) < 0.5 * abs(randall_hock(s)[k])
    with pytest.raises(MeasureError):
        zero_phase(F, randall_hock(swapped))


def test_wrong_sign_is_caught():
    g = randall_hock(two_port(F, -5e-3))
    k = np.argmin(abs(F - RESONANCE))
    assert g[k].real < 0
    with pytest.raises(MeasureError, match="falls through zero 0 times"):
        zero_phase(F, g)


def test_loop_gain_one_where_the_closed_loop_admittance_vanishes():
    gm = 1 / 350 + 1 / 5000
    s = two_port(F, gm, feedback=20e-15)
    g = randall_hock(s)
    f0 = zero_phase(F, g)
    assert f0 == pytest.approx(RESONANCE, rel=1e-4)
    assert abs(at(F, g, f0)) == pytest.approx(1, abs=2e-3)
    assert abs(at(F, closed_admittance(s), f0)) < 1e-5


def test_passive_tank_resistance_from_the_closed_loop():
    s = two_port(F, 0.0)
    k = np.argmin(abs(F - RESONANCE))
    assert 1 / closed_admittance(s)[k].real == pytest.approx(1 / (1 / 350 + 1 / 5000), rel=1e-3)


def test_zero_phase_takes_the_falling_crossing_in_either_order():
    f = np.linspace(1, 10, 10)
    falling = np.exp(1j * np.array([0.5, 0.4, 0.3, 0.2, 0.1, -0.1, -0.2, -0.3, -0.4, -0.5]))
    assert zero_phase(f, falling) == pytest.approx(5.5)
    with pytest.raises(MeasureError):
        zero_phase(f, falling[::-1])
    twice = np.exp(1j * np.array([0.3, 0.1, -0.1, -0.3, 0.1, 0.3, 0.1, -0.1, -0.3, -0.5]))
    with pytest.raises(MeasureError, match="2 times"):
        zero_phase(f, twice)


def test_garbled_shapes_fail():
    with pytest.raises(MeasureError):
        randall_hock(np.zeros((5, 3, 3)))
    with pytest.raises(MeasureError):
        at(F, np.ones(F.size, complex), 13e9)
