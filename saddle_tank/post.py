import os
import sys

import numpy as np

from .measure import (average, cycle_edges, envelope, frequency, need, release_amplitude, settle_time,
                      side_amplitude, tank_amplitude)
from .waves import MeasureError, finite_figures, read_wrdata

TOP_STOP = 60e-9
RELEASE = 10e-9
SPAN = 8e-9
RELEASE_SPAN = 0.2e-9
HALF_CYCLES = 40
TUNE_STOP = 60e-9
SUPPLIES = (0.85, 0.95)
TUNES = (0.1, 0.45, 0.8)
TUNE_WINDOW = (52e-9, 60e-9)
VDD_TOL = 5e-3
STEP_TOL = 1e-12
STEADY = 0.8
CLASS_B_STOP = 100e-9
CLASS_B_WINDOW = (80e-9, 100e-9)
VCT_DRIFT = 1e-3
AMP_DRIFT = 0.01


def load(run, name, ncols, stop):
    """Columns of a wave file that covers 0 to stop."""
    _, data = read_wrdata(os.path.join(run, name), ncols)
    t = data[0]
    if t[0] > STEP_TOL or t[-1] < stop - STEP_TOL:
        raise MeasureError(f"{name}: time runs {t[0]:.4g} to {t[-1]:.4g} s, not 0 to {stop:.4g} s")
    return data


def window_edges(t, x, w, what):
    """Crossings of x over whole cycles inside the mask w, at least HALF_CYCLES of them."""
    edges = cycle_edges(t[w], x[w])
    need(edges, HALF_CYCLES, what)
    return edges


def top(run):
    """Figures of the top bench: settling, release, LO swing, tank amplitude, frequency."""
    t, tankp, tankn, outp, outn = load(run, "top.dat", 5, TOP_STOP)
    tank = tankp - tankn
    times, peaks = envelope(t, tank)
    last = t[-1] - SPAN
    if np.count_nonzero(times >= last) < HALF_CYCLES:
        raise MeasureError(f"tank: {np.count_nonzero(times >= last)} half cycles in the last 8 ns, need {HALF_CYCLES}")
    steady = peaks[times >= last].mean()
    settle = settle_time(times, peaks, steady)
    if settle > last:
        raise MeasureError("tank envelope not settled before the last 8 ns")
    release = release_amplitude(t, tank, RELEASE, RELEASE_SPAN)
    w = t >= last
    lo_times, lo_peaks = envelope(t[w], (outp - outn)[w])
    if lo_peaks.size < HALF_CYCLES:
        raise MeasureError(f"lo: {lo_peaks.size} half cycles in the last 8 ns, need {HALF_CYCLES}")
    lo = lo_peaks.mean()
    if lo_peaks.min() < 0.8 * lo:
        raise MeasureError(f"lo: smallest peak {lo_peaks.min():.4g} V is over 20% below the mean {lo:.4g} V")
    edges = window_edges(t, tank, w, "tank frequency")
    return {
        "settle_ns": settle * 1e9,
        "lo_swing_v": lo,
        "release_amp_v": release,
        "tank_amp_v": tank_amplitude(t[w], tankp[w], tankn[w], edges),
        "freq_ghz": frequency(edges) * 1e-9,
    }


def tune_point(run, supply, tune):
    """Frequency, its drift from the first to the second half of the window and both sides'
    amplitudes of one tune point held at one supply end."""
    name = f"tune_{supply}_{tune}.dat"
    t, tankp, tankn, vdd = load(run, name, 4, TUNE_STOP)
    a, b = TUNE_WINDOW
    w = (t >= a) & (t <= b)
    if np.max(np.abs(vdd[w] - supply)) > VDD_TOL:
        raise MeasureError(f"{name}: vdd in {a * 1e9:.0f} to {b * 1e9:.0f} ns is not {supply} V")
    tank = tankp - tankn
    _, peaks = envelope(t[w], tank[w])
    if peaks.size == 0 or peaks.min() < STEADY * peaks.mean():
        raise MeasureError(f"{name}: envelope not steady, no class-B frequency")
    edges = window_edges(t, tank, w, name)
    sides = side_amplitude(t[w], tankp[w], edges), side_amplitude(t[w], tankn[w], edges)
    halves = [frequency(window_edges(t, tank, (t >= lo) & (t <= hi), f"{name}, half window"))
              for lo, hi in ((a, (a + b) / 2), ((a + b) / 2, b))]
    freq, drift = frequency(edges), halves[1] - halves[0]
    print(f"{name}: {freq * 1e-9:.6f} GHz, drift {drift * 1e-6:+.2f} MHz over the window, "
          f"sides {max(sides):.4f} and {min(sides):.4f} V", file=sys.stderr)
    return freq, drift, sides


def tuning(run):
    """Figures of the tuning bench: tune range held at both supplies, pushing between the supply
    ends in the same window after EN, amplitude range, and the largest frequency drift in the window."""
    points, errors = {}, []
    for supply in SUPPLIES:
        for tune in TUNES:
            try:
                points[supply, tune] = tune_point(run, supply, tune)
            except MeasureError as err:
                print(f"saddle_tank.post: {err}", file=sys.stderr)
                errors.append(str(err))
    if errors:
        raise MeasureError("; ".join(errors))
    low, high = SUPPLIES
    bottoms = [min(points[s, v][0] for v in TUNES) for s in SUPPLIES]
    tops = [max(points[s, v][0] for v in TUNES) for s in SUPPLIES]
    pushes = [(points[high, v][0] - points[low, v][0]) / (high - low) for v in TUNES]
    for v, push in zip(TUNES, pushes):
        print(f"pushing at VTUNE {v} V: {push * 1e-6:+.1f} MHz/V", file=sys.stderr)
    amps = [a for p in points.values() for a in p[2]]
    drift = max((p[1] for p in points.values()), key=abs)
    return {
        "freq_min_ghz": max(bottoms) * 1e-9,
        "freq_max_ghz": min(tops) * 1e-9,
        "pushing_mhz_per_v": max(abs(p) for p in pushes) * 1e-6,
        "amp_min_v": min(amps),
        "amp_max_v": max(amps),
        "freq_drift_mhz": drift * 1e-6,
    }


def class_b_half(t, tankp, tankn, vct, a, b):
    """Lower side amplitude, mean VCT and frequency from a to b."""
    w = (t >= a) & (t <= b)
    edges = window_edges(t, tankp - tankn, w, f"class B {a * 1e9:.0f} to {b * 1e9:.0f} ns")
    amp = min(side_amplitude(t[w], tankp[w], edges), side_amplitude(t[w], tankn[w], edges))
    return amp, average(t, vct, a, b), frequency(edges)


def class_b(run):
    """Figures of the class_b bench: lower side amplitude over the window, which must find VCT and
    the amplitude settled (each half of the window against the other)."""
    t, tankp, tankn, vct = load(run, "class_b.dat", 4, CLASS_B_STOP)
    a, b = CLASS_B_WINDOW
    mid = (a + b) / 2
    amp, level, freq = class_b_half(t, tankp, tankn, vct, a, b)
    first, second = class_b_half(t, tankp, tankn, vct, a, mid), class_b_half(t, tankp, tankn, vct, mid, b)
    vct_drift = second[1] - first[1]
    amp_drift = second[0] / first[0] - 1
    print(f"class B {a * 1e9:.0f} to {b * 1e9:.0f} ns: sides from {amp:.4f} V, VCT {level:.4f} V, "
          f"drift {vct_drift * 1e3:+.2f} mV and {amp_drift * 100:+.2f}%", file=sys.stderr)
    if abs(vct_drift) > VCT_DRIFT or abs(amp_drift) > AMP_DRIFT:
        raise MeasureError(f"class B not settled: VCT moved {vct_drift * 1e3:+.2f} mV and the amplitude "
                           f"{amp_drift * 100:+.2f}% between the halves of {a * 1e9:.0f} to {b * 1e9:.0f} ns")
    return {
        "amp_min_v": amp,
        "vct_v": level,
        "vct_drift_mv": vct_drift * 1e3,
        "amp_drift_pct": amp_drift * 100,
        "freq_ghz": freq * 1e-9,
    }


BENCHES = {"top": top, "tuning": tuning, "class_b": class_b}


def main(args):
    """Print one bench's figures as name = number; exit non-zero on any problem."""
    try:
        if len(args) != 1 or args[0] not in BENCHES:
            raise MeasureError(f"usage: python3 -m saddle_tank.post {'|'.join(BENCHES)}")
        run = os.environ.get("SIGNOFF_DIR")
        if not run:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = finite_figures(lambda: BENCHES[args[0]](run))
    except Exception as err:
        print(f"saddle_tank.post: {type(err).__name__}: {err}".replace("=", ":"), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
