import numpy as np
import pytest

from saddle_tank.measure import (crossings, cycle_edges, envelope, frequency, release_amplitude, settle_time,
                                  side_amplitude, tank_amplitude)
from saddle_tank.waves import MeasureError


def jittered(stop, step, rng):
    """Time points about step apart, jittered, from 0 to stop."""
    n = int(round(stop / step))
    k = np.arange(n) + rng.uniform(-0.4, 0.4, n) * (np.arange(n) > 0)
    return np.append(k * step, stop)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_frequency_accuracy(seed):
    rng = np.random.default_rng(seed)
    f0 = 10.0137e9 + rng.uniform(-0.3e9, 0.3e9)
    t = jittered(8e-9, 1e-12, rng)
    phi = 2 * np.pi * f0 * t + rng.uniform(0, 2 * np.pi)
    x = 0.02 + 0.6 * np.cos(phi) + 0.05 * np.cos(3 * phi + 0.4) + 0.01 * np.cos(2 * phi)
    x += rng.normal(0, 1e-3, t.size)
    error = frequency(cycle_edges(t, x)) - f0
    assert abs(error) < 0.1e6


def test_frequency_is_not_half():
    t = jittered(8e-9, 2e-12, np.random.default_rng(4))
    assert frequency(cycle_edges(t, np.sin(2 * np.pi * 9.7e9 * t))) == pytest.approx(9.7e9, abs=1e5)


def test_crossings_ignore_noise_chatter():
    rng = np.random.default_rng(5)
    t = jittered(8e-9, 1e-12, rng)
    x = 0.3 * np.sin(2 * np.pi * 10e9 * t + 0.3) + rng.normal(0, 5e-3, t.size)
    assert crossings(t, x).size == 160
    assert crossings(t, np.zeros_like(t)).size == 0


def test_envelope_gives_peak_not_peak_to_peak():
    rng = np.random.default_rng(6)
    t = jittered(8e-9, 1e-12, rng)
    x = 0.3 * np.sin(2 * np.pi * 10e9 * t + 0.3) + rng.normal(0, 1e-3, t.size)
    times, peaks = envelope(t, x)
    assert peaks.size == 159
    assert peaks.mean() == pytest.approx(0.3, abs=2e-3)
    assert np.all(np.diff(times) > 0)


def test_side_amplitude_is_max_minus_mean():
    rng = np.random.default_rng(7)
    t = jittered(8e-9, 1e-12, rng)
    phi = 2 * np.pi * 10e9 * t
    diff = 0.62 * np.cos(phi)
    tankp = 0.9 + 0.33 * np.cos(phi) + 0.01 * np.cos(2 * phi)
    tankn = 0.88 - 0.29 * np.cos(phi) + 0.01 * np.cos(2 * phi)
    edges = cycle_edges(t, diff)
    assert side_amplitude(t, tankp, edges) == pytest.approx(0.34, abs=1e-3)
    assert side_amplitude(t, tankn, edges) == pytest.approx(0.30, abs=1e-3)


def settling_envelope(t):
    """Growth from 1 mV, flat at 2.5 times steady until 10 ns, then decay to 1 with 4 ns."""
    grow = np.minimum(1e-3 * np.exp(t / 0.4e-9), 2.5)
    decay = 1 + 1.5 * np.exp(-(t - 10e-9) / 4e-9)
    return np.where(t < 10e-9, grow, decay)


def test_settle_time_from_the_right_end():
    t = np.arange(0, 60e-9, 50e-12)
    settle = settle_time(t, settling_envelope(t), 1.0)
    assert settle * 1e9 == pytest.approx(10 + 4 * np.log(15), abs=0.01)


def test_settle_time_fails_when_never_in_band():
    t = np.arange(0, 60e-9, 50e-12)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(t, 1 + 0.2 * (-1.0) ** np.arange(t.size), 1.0)
    with pytest.raises(MeasureError, match="never outside"):
        settle_time(t, np.ones_like(t), 1.0)


def test_too_few_crossings_fail():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(MeasureError, match="no whole cycle"):
        cycle_edges(t, np.sin(2 * np.pi * 0.7e9 * t))


def test_release_amplitude_takes_the_span_before_release():
    t = np.arange(0, 12e-9, 1e-12)
    tank = np.where(t < 9.79e-9, 0.05, 0.02) * np.sin(2 * np.pi * 1e10 * t)
    tank[t > 10e-9] = 0.5
    assert release_amplitude(t, tank, 10e-9) == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(MeasureError, match="points in the"):
        release_amplitude(t[::100], tank[::100], 10e-9)


def test_tank_amplitude_averages_both_sides():
    t = np.arange(0, 2e-9, 1e-13)
    tankp = 0.4 + 0.30 * np.sin(2 * np.pi * 1e10 * t)
    tankn = 0.4 - 0.26 * np.sin(2 * np.pi * 1e10 * t)
    edges = cycle_edges(t, tankp - tankn)
    assert tank_amplitude(t, tankp, tankn, edges) == pytest.approx(0.28, abs=1e-3)
