import numpy as np

from ..waves import MeasureError

BOLTZMANN = 1.380649e-23


def noise_factor(pair_density, tank_resistance, temperature):
    """F = 1 + (pair's differential noise current) / (tank loss alone, 4kT / Rdiff), both in A^2/Hz."""
    return 1 + pair_density / (4 * BOLTZMANN * temperature / tank_resistance)


def pair_density(first, second):
    """Differential noise current of the pair from each drain's current noise (A^2/Hz), uncorrelated:
    half of each drain current flows round the tank."""
    return (np.mean(first) + np.mean(second)) / 4


def signal_power(amplitude, tank_resistance):
    """Power in the tank at a single-ended fundamental amplitude: (2A)^2 / (2 Rdiff)."""
    return 2 * amplitude ** 2 / tank_resistance


def leeson(offset, carrier, loaded_q, factor, power, temperature):
    """L(fm) = (2FkT / Ps) (1 + (f0 / (2 QL fm))^2), in dBc/Hz."""
    ratio = 2 * factor * BOLTZMANN * temperature / power * (1 + (carrier / (2 * loaded_q * offset)) ** 2)
    return 10 * np.log10(ratio)


def frequency_modulation(offset, sensitivity, density):
    """Phase noise of a frequency sensitivity K (Hz/V) to a noise density S (V^2/Hz): K^2 S / (2 fm^2), linear."""
    return sensitivity ** 2 * density / (2 * offset ** 2)


def total(terms_dbc):
    """Sum of uncorrelated phase-noise terms given in dBc/Hz."""
    terms = np.asarray(terms_dbc, dtype=float)
    if terms.size == 0 or not np.all(np.isfinite(terms)):
        raise MeasureError("phase noise: no terms or a non-finite term")
    return 10 * np.log10(np.sum(10 ** (terms / 10), axis=0))


def correlated(terms_dbc):
    """Sum of fully correlated phase-noise terms in dBc/Hz, added in amplitude: the worse case of one source."""
    terms = np.asarray(terms_dbc, dtype=float)
    if terms.size == 0 or not np.all(np.isfinite(terms)):
        raise MeasureError("phase noise: no terms or a non-finite term")
    return 20 * np.log10(np.sum(10 ** (terms / 20), axis=0))


def dbc(linear):
    linear = np.asarray(linear, dtype=float)
    if np.any(linear <= 0):
        raise MeasureError("phase noise: a term is not positive")
    return 10 * np.log10(linear)


def density_at(frequencies, spectrum, offset):
    """Noise density (V^2/Hz) at offset from a .noise spectrum in V/rtHz, log-log interpolated."""
    frequencies, spectrum = np.asarray(frequencies), np.asarray(spectrum)
    if np.any(spectrum <= 0) or not np.all(np.diff(frequencies) > 0):
        raise MeasureError("noise spectrum: non-positive density or frequencies out of order")
    if np.min(offset) < frequencies[0] * (1 - 1e-9) or np.max(offset) > frequencies[-1] * (1 + 1e-9):
        raise MeasureError("noise spectrum does not cover the offsets")
    return np.exp(np.interp(np.log(offset), np.log(frequencies), 2 * np.log(spectrum)))
