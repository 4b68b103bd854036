from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from ..waves import MeasureError

PHASES = 720
STEP = 1e-3


class DeviceTable:
    """Drain current of one device over a grid of gate and drain voltage."""

    def __init__(self, gates, drains, current):
        gates, drains, current = np.asarray(gates), np.asarray(drains), np.asarray(current)
        if current.shape != (gates.size, drains.size):
            raise MeasureError(f"device table of shape {current.shape}, expected ({gates.size}, {drains.size})")
        if not (np.all(np.diff(gates) > 0) and np.all(np.diff(drains) > 0)):
            raise MeasureError("device table: voltages out of order")
        if not np.all(np.isfinite(current)):
            raise MeasureError("device table: non-finite current")
        self.gates, self.drains = gates, drains
        self.lookup = RegularGridInterpolator((gates, drains), current, method="cubic")

    def current(self, gate, drain):
        gate, drain = np.broadcast_arrays(gate, drain)
        low = gate.min() < self.gates[0] or drain.min() < self.drains[0]
        high = gate.max() > self.gates[-1] or drain.max() > self.drains[-1]
        if low or high:
            raise MeasureError(f"device table covers gate {self.gates[0]:.3f} to {self.gates[-1]:.3f} V and "
                               f"drain {self.drains[0]:.3f} to {self.drains[-1]:.3f} V; asked for gate "
                               f"{gate.min():.3f} to {gate.max():.3f} V, "
                               f"drain {drain.min():.3f} to {drain.max():.3f} V")
        return self.lookup(np.column_stack([gate.ravel(), drain.ravel()])).reshape(gate.shape)

    def gm(self, gate, drain):
        return (self.current(gate + STEP, drain) - self.current(gate - STEP, drain)) / (2 * STEP)

    def gds(self, gate, drain):
        return (self.current(gate, drain + STEP) - self.current(gate, drain - STEP)) / (2 * STEP)


def harmonic(values, phase, n):
    """Complex amplitude of harmonic n of a periodic sampled over one cycle: x = sum Re(X_n e^{j n phase})."""
    scale = 1.0 if n == 0 else 2.0
    return scale * np.mean(values * np.exp(-1j * n * phase))


def sine_weighted(values):
    """Cycle average with weight 2 sin^2: the fundamental of a nonlinearity is its slope averaged this way."""
    phase = np.linspace(0, 2 * np.pi, np.shape(values)[-1], endpoint=False)
    return np.mean(values * 2 * np.sin(phase) ** 2, axis=-1)


@dataclass
class Tank:
    """What the pair drives, from the open-loop and probe runs at the corner.

    critical: drive per device (S) at which the loop gain is one.
    bias, supply: gate bias and centre-tap voltage (V).
    resistance: DC resistance from the centre-tap source to each drain, per device current (ohm).
    biases, couplings: gate coupling ratio from the opposite drain against gate bias.
    load2, coupling2: common-mode drain impedance (ohm) and gate coupling at the second harmonic.
    """
    critical: float
    bias: float
    supply: float
    resistance: float
    biases: np.ndarray
    couplings: np.ndarray
    load2: complex = 0j
    coupling2: complex = 0j


@dataclass
class Swing:
    """One cycle of m1: gate, drain and current over phase, the drain's fundamental -amplitude cos.
    drive: fundamental current per volt of drain amplitude, the conductance the pair offers the tank."""
    amplitude: float
    coupling: float
    second: complex
    drain_dc: float
    drive: float
    gate: np.ndarray
    drain: np.ndarray
    current: np.ndarray

    @property
    def peak(self):
        """Single-ended peak of the drain: cycle maximum minus cycle mean."""
        return self.drain.max() - self.drain.mean()


def swing(table, tank, amplitude, iterations=60):
    """Waveforms of m1 at a fundamental drain amplitude, with the drain's DC drop, the gate coupling
    averaged over the cycle and the common-mode second harmonic found self-consistently."""
    phase = np.linspace(0, 2 * np.pi, PHASES, endpoint=False)
    first, second_wave = np.cos(phase), np.exp(2j * phase)
    coupling = np.interp(tank.bias, tank.biases, tank.couplings)
    second, drain_dc = 0j, tank.supply
    for _ in range(iterations):
        gate = tank.bias + coupling * amplitude * first + np.real(tank.coupling2 * second * second_wave)
        drain = drain_dc - amplitude * first + np.real(second * second_wave)
        current = table.current(gate, drain)

        # 1/k = 1 + C_gate / C_block, and the fundamental of the gate's charge weighs C_gate by 2 sin^2
        new_coupling = 1 / sine_weighted(1 / np.interp(gate, tank.biases, tank.couplings))
        # V2 = -Z2 I2 on each drain, Vdc = VCT - R I0
        new_second = -tank.load2 * harmonic(current, phase, 2)
        new_drain_dc = tank.supply - tank.resistance * harmonic(current, phase, 0).real

        change = max(abs(new_coupling - coupling), abs(new_second - second), abs(new_drain_dc - drain_dc))
        coupling, second, drain_dc = (coupling + new_coupling) / 2, (second + new_second) / 2, new_drain_dc
        if change < 1e-7:
            drive = harmonic(current, phase, 1).real / amplitude
            return Swing(amplitude, coupling, second, drain_dc, drive, gate, drain, current)
    raise MeasureError(f"harmonic balance does not settle at {amplitude:.3f} V")


def excess(table, tank, amplitude):
    """Drive less the critical conductance; positive means the swing grows."""
    return swing(table, tank, amplitude).drive - tank.critical


def crossings(values):
    """Indices i where values change sign between i and i + 1, each with its direction (+1 rising);
    a zero counts with the positive side."""
    grows = np.asarray(values) >= 0
    found = np.flatnonzero(grows[:-1] != grows[1:])
    return [(i, 1 if grows[i + 1] else -1) for i in found]


def class_b(growth, amplitudes):
    """Class-B amplitude and sustaining amplitude from growth(amplitude), the drive less the critical
    conductance: the class-B amplitude is the largest falling zero, stable; the sustaining amplitude
    the largest rising zero below it, or zero when the swing grows from the smallest amplitude."""
    amplitudes = np.asarray(amplitudes)
    values = [growth(a) for a in amplitudes]
    found = crossings(values)
    falling = [i for i, direction in found if direction < 0]
    if not falling:
        raise MeasureError(f"no class-B amplitude from {amplitudes[0]:.3f} to {amplitudes[-1]:.3f} V")
    top = falling[-1]
    amplitude = brentq(growth, amplitudes[top], amplitudes[top + 1], xtol=1e-6)
    rising = [i for i, direction in found if direction > 0 and i < top]
    if not rising:
        return amplitude, 0.0
    low = rising[-1]
    return amplitude, brentq(growth, amplitudes[low], amplitudes[low + 1], xtol=1e-6)


def gate_swing_gain(biases, gains, bias, swing):
    """Open-loop gain over frequency at a gate swing about bias: the small-signal gains of the bias
    sweep (biases, (n, frequencies)) averaged over the cycle with the fundamental's weight."""
    phase = np.linspace(0, 2 * np.pi, PHASES, endpoint=False)
    gate = bias + swing * np.cos(phase)
    if gate.min() < biases[0] or gate.max() > biases[-1]:
        raise MeasureError(f"gate swing {gate.min():.3f} to {gate.max():.3f} V leaves the bias sweep")
    rows = np.array([np.interp(gate, biases, column.real) + 1j * np.interp(gate, biases, column.imag)
                     for column in np.asarray(gains).T])
    return sine_weighted(rows)
