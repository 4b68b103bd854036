import numpy as np

from ..waves import MeasureError


def randall_hock(s):
    """Open-loop gain of a loop cut into a two-port, corrected for the port mismatch:
    G = (S21 - S12) / (1 - S11 S22 + S21 S12 - 2 S12)."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"S-parameters of shape {s.shape}, expected (n, 2, 2)")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return (s21 - s12) / (1 - s11 * s22 + s21 * s12 - 2 * s12)


def zero_phase(f, gain):
    """Frequency where the loop phase falls through zero, interpolated; exactly one such crossing."""
    phase = np.unwrap(np.angle(gain))
    # the unwrapped phase may sit a whole turn away from the principal zero
    phase -= 2 * np.pi * np.round(np.median(phase) / (2 * np.pi))
    falling = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if falling.size != 1:
        raise MeasureError(f"loop phase falls through zero {falling.size} times from "
                           f"{f[0] * 1e-9:.3f} to {f[-1] * 1e-9:.3f} GHz, expected once")
    i = falling[0]
    return f[i] + (f[i + 1] - f[i]) * phase[i] / (phase[i] - phase[i + 1])


def at(f, values, f0):
    """Complex values interpolated at f0 inside the swept range."""
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0 * 1e-9:.4f} GHz lies outside the sweep")
    return np.interp(f0, f, values.real) + 1j * np.interp(f0, f, values.imag)


def loaded_q(f, gain, f0):
    """Loaded Q from the phase slope at f0: QL = -(w0 / 2) dphi/dw."""
    phase = np.unwrap(np.angle(gain))
    slope = np.interp(f0, f, np.gradient(phase, f))
    return -0.5 * f0 * slope


def closed_admittance(s, z0=50.0):
    """Admittance seen with both ports tied together, the loop closed: Y11 + Y12 + Y21 + Y22."""
    s = np.asarray(s)
    unit = np.eye(2)
    y = np.linalg.solve((unit + s).transpose(0, 2, 1), (unit - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0
    return y.sum(axis=(1, 2))
