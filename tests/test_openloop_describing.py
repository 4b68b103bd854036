import numpy as np
import pytest

from saddle_tank.openloop.describing import (DeviceTable, Tank, class_b, crossings, gate_swing_gain, harmonic,
                                             sine_weighted, swing)
from saddle_tank.waves import MeasureError

GATES = np.round(np.arange(-0.2, 1.2001, 0.01), 6)
DRAINS = np.round(np.arange(-0.2, 1.2001, 0.02), 6)
THRESHOLD = 0.4


def table(law):
    """A device of drain current law(overdrive) for a positive overdrive, none below, drain-independent."""
    overdrive = np.maximum(GATES - THRESHOLD, 0)[:, None] * np.ones(DRAINS.size)
    return DeviceTable(GATES, DRAINS, law(overdrive))


def tank(coupling=0.8, critical=1e-3):
    biases = np.array([0.0, 1.0])
    return Tank(critical, THRESHOLD, 0.4, 0.0, biases, np.full(2, coupling))


def test_harmonics_of_a_known_wave():
    phase = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    wave = 0.1 + 0.3 * np.cos(phase) - 0.05 * np.sin(2 * phase)
    assert harmonic(wave, phase, 0) == pytest.approx(0.1)
    assert harmonic(wave, phase, 1) == pytest.approx(0.3)
    assert harmonic(wave, phase, 2) == pytest.approx(0.05j)


def test_linear_device_at_threshold_gives_half_its_slope():
    # half-wave of a cosine: fundamental 1/2, second harmonic 2/(3 pi) of the peak
    slope, coupling, amplitude = 20e-3, 0.8, 0.3
    cycle = swing(table(lambda v: slope * v), tank(coupling), amplitude)
    assert cycle.drive == pytest.approx(coupling * slope / 2, rel=5e-3)
    second = harmonic(cycle.current, np.linspace(0, 2 * np.pi, cycle.current.size, endpoint=False), 2)
    assert abs(second) == pytest.approx(2 / (3 * np.pi) * slope * coupling * amplitude, rel=1e-2)


def test_square_law_device_at_threshold():
    # half-wave of a squared cosine: fundamental 4/(3 pi) of the peak, so the drive grows with amplitude
    k, coupling = 50e-3, 0.8
    for amplitude in (0.1, 0.2):
        cycle = swing(table(lambda v: k * v ** 2), tank(coupling), amplitude)
        expected = k * (coupling * amplitude) ** 2 * 4 / (3 * np.pi) / amplitude
        assert cycle.drive == pytest.approx(expected, rel=1e-2)


def test_peak_is_max_minus_mean():
    cycle = swing(table(lambda v: 0 * v), tank(), 0.25)
    assert cycle.peak == pytest.approx(0.25, rel=1e-4)
    assert cycle.drain.mean() == pytest.approx(0.4, abs=1e-9)


def test_drain_drop_follows_the_mean_current():
    slope = 20e-3
    plain = swing(table(lambda v: slope * v), tank(), 0.3)
    dropped = Tank(1e-3, THRESHOLD, 0.4, 2.0, np.array([0.0, 1.0]), np.full(2, 0.8))
    cycle = swing(table(lambda v: slope * v), dropped, 0.3)
    assert cycle.drain_dc == pytest.approx(0.4 - 2.0 * np.mean(plain.current), rel=1e-3)


def test_class_b_and_sustaining_in_either_order():
    amplitudes = np.linspace(0.01, 0.5, 50)
    assert class_b(lambda a: (a - 0.1) * (0.3 - a), amplitudes) == pytest.approx((0.3, 0.1), abs=1e-5)
    assert class_b(lambda a: (a - 0.2) * (0.35 - a), amplitudes) == pytest.approx((0.35, 0.2), abs=1e-5)
    assert class_b(lambda a: 0.4 - a, amplitudes) == pytest.approx((0.4, 0.0), abs=1e-5)


def test_class_b_takes_the_largest_stable_amplitude():
    amplitudes = np.linspace(0.01, 0.5, 50)
    growth = lambda a: -(a - 0.05) * (a - 0.15) * (a - 0.25) * (a - 0.42)  # noqa: E731
    assert class_b(growth, amplitudes) == pytest.approx((0.42, 0.25), abs=1e-5)


def test_no_class_b_amplitude_fails():
    with pytest.raises(MeasureError, match="no class-B"):
        class_b(lambda a: a, np.linspace(0.01, 0.5, 50))
    with pytest.raises(MeasureError, match="no class-B"):
        class_b(lambda a: -1 - a, np.linspace(0.01, 0.5, 50))


def test_crossings_report_direction():
    assert crossings([1, -1, -2, 3]) == [(0, -1), (2, 1)]
    assert crossings([-1, 1, 2, -3]) == [(0, 1), (2, -1)]
    assert crossings([-1, 0, 1]) == [(0, 1)]
    assert crossings([1, 0, -1]) == [(1, -1)]


def test_sine_weight_has_unit_mean():
    assert sine_weighted(np.ones(720)) == pytest.approx(1.0)


def test_gate_swing_gain_of_a_step_is_half():
    biases = np.round(np.arange(0.0, 1.0001, 0.001), 6)
    gains = np.where(biases >= THRESHOLD, 2.0, 0.0)[:, None] * np.ones(3)
    average = gate_swing_gain(biases, gains + 0j, THRESHOLD, 0.2)
    assert np.allclose(average, 1.0, rtol=1e-2)


def test_gate_swing_outside_the_sweep_fails():
    biases = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="leaves the bias sweep"):
        gate_swing_gain(biases, np.ones((11, 2)) + 0j, 0.9, 0.2)


def test_table_bounds_and_shape():
    device = table(lambda v: v)
    with pytest.raises(MeasureError, match="covers"):
        device.current(1.5, 0.3)
    with pytest.raises(MeasureError, match="shape"):
        DeviceTable(GATES, DRAINS, np.zeros((DRAINS.size, GATES.size)))
    with pytest.raises(MeasureError, match="non-finite"):
        DeviceTable(GATES, DRAINS, np.full((GATES.size, DRAINS.size), np.nan))


def test_table_slopes():
    device = DeviceTable(GATES, DRAINS, 0.02 * GATES[:, None] + 0.003 * DRAINS[None, :])
    assert float(device.gm(0.5, 0.4)) == pytest.approx(0.02, rel=1e-6)
    assert float(device.gds(0.5, 0.4)) == pytest.approx(0.003, rel=1e-6)
