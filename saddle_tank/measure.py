import numpy as np

from .waves import MeasureError


def crossings(t, x, frac=0.02):
    """Linearly interpolated zero crossings of x, both edges, with hysteresis of frac times max |x|."""
    h = frac * np.max(np.abs(x))
    side = np.where(x > h, 1, np.where(x < -h, -1, 0))
    known = np.flatnonzero(side)
    s = side[known]
    new = known[1:][s[1:] != s[:-1]]
    neg = x < 0
    raw = np.flatnonzero(neg[1:] != neg[:-1])
    # last sign change before each sample that passed the threshold on the new side
    i = raw[np.searchsorted(raw, new) - 1]
    return t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def average(t, x, a, b):
    """Time average of x from a to b."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    return (np.interp(b, t, area) - np.interp(a, t, area)) / (b - a)


def whole_cycles(edges):
    """First and last crossing of the same edge, spanning whole cycles."""
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} zero crossings, no whole cycle")
    return edges[0], edges[(edges.size - 1) // 2 * 2]


def centred(t, x):
    """x minus its mean over the whole cycles it holds."""
    a, b = whole_cycles(crossings(t, x - x.mean()))
    return x - average(t, x, a, b)


def need(edges, count, what):
    """Fail unless there are at least count half cycles."""
    if edges.size - 1 < count:
        raise MeasureError(f"{what}: {max(edges.size - 1, 0)} half cycles, need {count}")


def cycle_edges(t, x):
    """Zero crossings of x about its mean over whole cycles, both edges."""
    return crossings(t, centred(t, x))


def frequency(edges):
    """Frequency from a least-squares line of crossing time against index, each edge with its own offset."""
    k = np.arange(edges.size)
    # the alternating term takes up the skew between rising and falling edges
    basis = np.column_stack([k, np.ones(k.size), (-1.0) ** k])
    half_period = np.linalg.lstsq(basis, edges - edges[0], rcond=None)[0][0]
    return 0.5 / half_period


def envelope(t, x):
    """Times and sizes of the peaks of |x| in each half cycle between zero crossings."""
    idx = np.searchsorted(t, crossings(t, x))
    times, peaks = [], []
    for i0, i1 in zip(idx[:-1], idx[1:]):
        j = i0 + np.argmax(np.abs(x[i0:i1]))
        times.append(t[j])
        peaks.append(abs(x[j]))
    return np.array(times), np.array(peaks)


def side_amplitude(t, v, edges):
    """Mean over whole cycles of the cycle's maximum of v minus the cycle's mean of v."""
    starts = edges[0::2]
    amps = []
    for a, b in zip(starts[:-1], starts[1:]):
        i0, i1 = np.searchsorted(t, [a, b])
        amps.append(v[i0:i1].max() - average(t, v, a, b))
    if not amps:
        raise MeasureError("no whole cycle for the amplitude")
    return float(np.mean(amps))



def tank_amplitude(t, tankp, tankn, edges):
    """Single-ended peak: mean over both sides of cycle maximum minus cycle mean."""
    return 0.5 * (side_amplitude(t, tankp, edges) + side_amplitude(t, tankn, edges))


def release_amplitude(t, tank, release, span=0.2e-9, points=20):
    """Largest |tank| in the span before release; the ring may lie below the crossing
    threshold there, so no cycle is looked for."""
    r = (t >= release - span) & (t <= release)
    if np.count_nonzero(r) < points:
        raise MeasureError(f"tank: {np.count_nonzero(r)} points in the {span * 1e9:.1f} ns before release, need {points}")
    return float(np.abs(tank[r]).max())

def settle_time(times, peaks, steady, band=0.1):
    """Time after which every half-cycle peak stays within band of steady, interpolated at the band edge."""
    out = np.flatnonzero(np.abs(peaks - steady) > band * steady)
    if out.size == 0:
        raise MeasureError("envelope never outside the band, start-up not seen")
    k = out[-1]
    if k == peaks.size - 1:
        raise MeasureError("envelope never settles within the band")
    edge = steady * (1 + band * np.sign(peaks[k] - steady))
    return times[k] + (times[k + 1] - times[k]) * (peaks[k] - edge) / (peaks[k] - peaks[k + 1])
