from dataclasses import dataclass

import numpy as np

from ..measure import average, cycle_edges, frequency, need, release_amplitude, tank_amplitude
from ..waves import MeasureError, read_wrdata

NAMES = ["time", "v(tankp)", "v(tankn)", "v(ct)", "v(vtune)", "v(xdut.v1)", "v(xdut.v2)", "v(xdut.g1)", "v(xdut.g2)"]
RELEASE = 10e-9
RELEASE_SPAN = 0.2e-9
BASE = (30e-9, 38e-9)
HALF_CYCLES = 40
DRIFT = 0.05
SPREAD = 5e-3
RESIDUAL = 2e6


@dataclass
class Step:
    """A pulse on one input: up at start, back at end, each followed by a settling gap."""
    name: str
    start: float
    end: float
    settle: float

    @property
    def up(self):
        return self.start + self.settle, self.end

    @property
    def after(self):
        return self.end + self.settle, self.end + (self.end - self.start)


STEPS = (Step("tune", 38e-9, 48e-9, 4e-9), Step("supply", 58e-9, 68e-9, 4e-9), Step("bias", 78e-9, 96e-9, 12e-9))
STOP = 114e-9
EDGE = 0.2e-9


def wave(level, step, size):
    """PWL text for a level with one pulse of size."""
    points = [(0, level), (step.start, level), (step.start + EDGE, level + size),
              (step.end, level + size), (step.end + EDGE, level)]
    return "pwl(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in points) + ")"


def windows():
    """Measurement windows in order: base, then up and after for each step."""
    found = [BASE]
    for step in STEPS:
        found += [step.up, step.after]
    for (a, b), (c, _) in zip(found, found[1:]):
        if b > c:
            raise MeasureError("transient windows overlap")
    if found[-1][1] > STOP:
        raise MeasureError("transient windows run past the stop time")
    return found


def span_amplitude(t, tankp, tankn, span):
    """Single-ended peak over whole cycles in a span."""
    w = (t >= span[0]) & (t <= span[1])
    edges = cycle_edges(t[w], (tankp - tankn)[w])
    need(edges, HALF_CYCLES // 2, f"amplitude from {span[0] * 1e9:.0f} to {span[1] * 1e9:.0f} ns")
    return tank_amplitude(t[w], tankp[w], tankn[w], edges)


@dataclass
class Window:
    frequency: float
    varactor: float
    gate: float
    centre: float


def window(t, columns, span):
    """Frequency and input averages over whole cycles in one window."""
    tankp, tankn, ct, tune, v1, v2, g1, g2 = columns
    w = (t >= span[0]) & (t <= span[1])
    edges = cycle_edges(t[w], (tankp - tankn)[w])
    need(edges, HALF_CYCLES, f"window {span[0] * 1e9:.0f} to {span[1] * 1e9:.0f} ns")
    a, b = edges[0], edges[(edges.size - 1) // 2 * 2]
    return Window(frequency(edges), average(t, tune - (v1 + v2) / 2, a, b), average(t, (g1 + g2) / 2, a, b),
                  average(t, ct, a, b))


def sensitivities(found):
    """df/dx for the varactor voltage, the gate's DC and the centre tap, a least-squares plane
    through the windows; each pulse moves more than one of them (a vct step kicks the gate through
    its dc block and the varactor gates through their coupling caps)."""
    x = np.array([[1.0, w.varactor, w.gate, w.centre] for w in found])
    spread = x[:, 1:].max(axis=0) - x[:, 1:].min(axis=0)
    if np.any(spread < SPREAD):
        raise MeasureError(f"an input moved under {SPREAD * 1e3:.0f} mV across the windows: {spread * 1e3} mV")
    f = np.array([w.frequency for w in found])
    fit = np.linalg.lstsq(x, f, rcond=None)[0]
    residual = np.sqrt(np.mean((f - x @ fit) ** 2))
    if residual > RESIDUAL:
        raise MeasureError(f"frequency off its plane by {residual * 1e-6:.2f} MHz rms")
    return fit[1:]


@dataclass
class Transient:
    """Base-window figures; varactor, gate and centre are df/dx in Hz/V."""
    amplitude: float
    frequency: float
    release: float
    varactor: float
    gate: float
    centre: float


def measure(path):
    """Class-B amplitude, frequency and release amplitude in the base window, and the
    frequency's sensitivities to the varactor voltage, the gate bias and the centre tap."""
    names, data = read_wrdata(path, len(NAMES))
    if [n.lower() for n in names] != NAMES:
        raise MeasureError(f"{path}: columns {names}, expected {NAMES}")
    t, columns = data[0], data[1:]
    if t[-1] < STOP - 1e-12:
        raise MeasureError(f"transient stops at {t[-1] * 1e9:.2f} ns, before {STOP * 1e9:.0f} ns")
    tankp, tankn = columns[0], columns[1]

    release = release_amplitude(t, tankp - tankn, RELEASE, RELEASE_SPAN)

    half = sum(BASE) / 2
    first, second = span_amplitude(t, tankp, tankn, (BASE[0], half)), span_amplitude(t, tankp, tankn, (half, BASE[1]))
    if abs(second / first - 1) > DRIFT:
        raise MeasureError(f"class B not steady: amplitude moved from {first:.4f} to {second:.4f} V in the base window")
    amplitude = span_amplitude(t, tankp, tankn, BASE)

    found = [window(t, columns, span) for span in windows()]
    return Transient(amplitude, found[0].frequency, release, *sensitivities(found))
