import numpy as np
import pytest

from saddle_tank.openloop.leeson import (BOLTZMANN, correlated, dbc, density_at, frequency_modulation, leeson,
                                         noise_factor, pair_density, signal_power, total)
from saddle_tank.waves import MeasureError


def test_leeson_known_value():
    # F 3, QL 10, 0.48 mW in the tank at 10 GHz: 2FkT/Ps (f0 / (2 QL fm))^2 at 1 MHz, 300 K
    expected = 10 * np.log10(2 * 3 * BOLTZMANN * 300 / 0.48e-3 * (1 + (1e10 / (2 * 10 * 1e6)) ** 2))
    assert expected == pytest.approx(-108.88, abs=0.01)
    assert leeson(1e6, 1e10, 10, 3, 0.48e-3, 300) == pytest.approx(expected, abs=1e-9)


def test_leeson_scales_as_expected():
    base = leeson(1e6, 1e10, 10, 3, 0.48e-3, 300)
    assert leeson(1e6, 1e10, 5, 3, 0.48e-3, 300) - base == pytest.approx(6.02, abs=0.01)
    assert leeson(2e6, 1e10, 10, 3, 0.48e-3, 300) - base == pytest.approx(-6.02, abs=0.01)
    assert leeson(1e6, 1e10, 10, 3, 0.96e-3, 300) - base == pytest.approx(-3.01, abs=0.01)


def test_noise_factor_of_a_tail_less_pair_at_threshold():
    # each drain 4kT gamma gm with gm R / 2 = 1 gives F = 1 + gamma
    temperature, resistance, gamma = 300.0, 320.0, 2 / 3
    drain = 4 * BOLTZMANN * temperature * gamma * 2 / resistance
    density = pair_density(np.full(10, drain), np.full(10, drain))
    assert noise_factor(density, resistance, temperature) == pytest.approx(1 + gamma)


def test_pair_density_averages_each_drain_over_the_cycle():
    assert pair_density([0, 4, 8], [2, 2, 2]) == pytest.approx((4 + 2) / 4)
    assert pair_density([2, 2, 2], [0, 4, 8]) == pytest.approx((4 + 2) / 4)


def test_signal_power_of_a_differential_swing():
    assert signal_power(0.28, 320) == pytest.approx(0.56 ** 2 / (2 * 320))


def test_frequency_modulation_known_value():
    # 27 MHz/V on 124 nV/rtHz at 1 MHz: (K vn)^2 / (2 fm^2), -112.5 dBc/Hz
    linear = frequency_modulation(1e6, 27e6, (124e-9) ** 2)
    assert dbc(linear) == pytest.approx(-112.5, abs=0.05)
    assert dbc(frequency_modulation(2e6, 27e6, (124e-9) ** 2)) - dbc(linear) == pytest.approx(-6.02, abs=0.01)


def test_total_adds_powers():
    assert total([-100.0, -100.0]) == pytest.approx(-96.99, abs=0.01)
    assert total([-90.0, -120.0]) == pytest.approx(-89.996, abs=0.001)


def test_shared_sources_add_in_amplitude_the_rest_in_power():
    # one source seen through two paths doubles its amplitude, two sources double their power
    assert correlated([-100.0, -100.0]) == pytest.approx(-93.98, abs=0.01)
    assert correlated([-90.0, -120.0]) == pytest.approx(-89.730, abs=0.001)
    assert total([correlated([-100.0, -100.0]), -100.0]) == pytest.approx(-93.01, abs=0.01)
    with pytest.raises(MeasureError):
        correlated([])


def test_density_at_interpolates_log_log():
    f = np.array([1e5, 1e6, 1e7])
    spectrum = 1e-8 / np.sqrt(f / 1e5)
    assert density_at(f, spectrum, 3e5) == pytest.approx(1e-16 / 3, rel=1e-9)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        dbc([-1e-12])
    with pytest.raises(MeasureError):
        total([])
    with pytest.raises(MeasureError):
        total([-100, np.nan])
    with pytest.raises(MeasureError):
        density_at(np.array([1e5, 1e6]), np.array([1e-8, 1e-9]), 2e7)
    with pytest.raises(MeasureError):
        density_at(np.array([1e5, 1e6]), np.array([1e-8, 0.0]), 5e5)
