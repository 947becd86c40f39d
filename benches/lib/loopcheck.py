"""Measurements of the loop bench on a run's waveforms: the DCO's phase from its edges, per reference period
frequency and mean fine code, the captured count against the edges, and the loop's correction of a reference
step. Pure functions of sampled waveforms (tests/test_loopcheck.py)."""
import numpy as np


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level (upward, or downward), linear between samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("time and value differ in length, or a value is not a number")
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a >= 0) & (b < 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def cycles_at(edges, ts):
    """The DCO's phase in cycles at times ts, from its rising edges: k at edge k, linear between edges. A time
    outside the edges is an error (the phase there is not known)."""
    edges = np.asarray(edges, float)
    ts = np.asarray(ts, float)
    if len(edges) < 2 or not np.all(np.diff(edges) > 0) or not np.all(np.isfinite(ts)):
        raise ValueError("the DCO's edges are not two or more rising times, or a time is not a number")
    if ts.min() < edges[0] or ts.max() > edges[-1]:
        raise ValueError("a time lies outside the DCO's edges")
    return np.interp(ts, edges, np.arange(len(edges), dtype=float))


def window_means(t, x, bounds):
    """Time-weighted means of x over the windows [bounds[k], bounds[k+1]], x held from each sample to the next."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.shape != x.shape or np.any(np.diff(t) < 0) or len(bounds) < 2:
        raise ValueError("time and value differ in length, time goes back, or there is no window")
    out = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        if a < t[0] or b > t[-1] or b <= a:
            raise ValueError("a window lies outside the record")
        i0 = np.searchsorted(t, a, side="right") - 1
        i1 = np.searchsorted(t, b, side="right") - 1
        if i0 == i1:
            out.append(x[i0])
            continue
        area = x[i0] * (t[i0 + 1] - a) + np.sum(x[i0 + 1:i1] * np.diff(t[i0 + 1:i1 + 1])) + x[i1] * (b - t[i1])
        out.append(area / (b - a))
    return np.array(out)


def count_errors(cycles, phe, closed, n):
    """Periods whose captured count is off the DCO's edges by half a cycle or more.

    cycles[k]: the DCO's phase (cycles) at reference edge k; phe[k], closed[k]: the logic's phase error (sixths) as
    computed from edge k, and whether the loop was closed then. The logic's phase error moves by 6*(n - cycles
    counted) from one edge to the next; the ideal move comes from the edges. Each pair of closed periods gives
    one deviation in sixths (quantisation and the lock-point walk make up to 2); 3 or more is an error.
    Returns (errors, deviations)."""
    if not len(cycles) == len(phe) == len(closed) or not np.all(np.isfinite(np.asarray(cycles, float))) \
            or not np.all(np.isfinite(np.asarray(phe, float))):
        raise ValueError("cycles, phase errors and closed differ in length, or one is not a number")
    dev = []
    for k in range(1, len(cycles)):
        if closed[k] and closed[k - 1]:
            ideal = 6 * (n - (cycles[k] - cycles[k - 1]))
            dev.append(abs((phe[k] - phe[k - 1]) - ideal))
    if not dev:
        raise ValueError("no two closed periods in a row: nothing to judge")
    return sum(1 for d in dev if d >= 3), dev


def correction(freq, code, k_step, kdco, periods=10, before=4):
    """The ring's answer to a reference step at window k_step (the first window whose end is a moved edge).

    freq[k], code[k]: the DCO's mean frequency and mean fine code over window k; kdco: Hz a fine code. The
    reference is the mean of the `before` windows ahead of the step; over the `periods` windows after it,
    df = freq - reference and dc = code - reference. Returns ratio (the least-squares gain of df on kdco*dc:
    1 when the ring moves as its tuning curve says), df_sum (its sign is the direction the ring moved) and
    dc_max (the largest code change)."""
    if k_step < before or k_step + 1 + periods > len(freq):
        raise ValueError("the windows around the step are not all in the record")
    f0 = np.mean(freq[k_step - before:k_step])
    c0 = np.mean(code[k_step - before:k_step])
    df = np.asarray(freq[k_step + 1:k_step + 1 + periods]) - f0
    dc = np.asarray(code[k_step + 1:k_step + 1 + periods]) - c0
    expect = kdco * dc
    den = float(np.sum(expect * expect))
    if den == 0:
        raise ValueError("the fine code did not move after the step")
    return dict(ratio=float(np.sum(df * expect)) / den, df_sum=float(np.sum(df)), dc_max=float(np.max(np.abs(dc))))


def step_response(cycles, before, n):
    """The phase error at reference edges k (the reference's count times n less the DCO's cycles at the edge,
    in DCO cycles) less its mean over the first `before` edges: a loop's response to a reference step that comes
    after them. cycles: the DCO's phase at consecutive reference edges. Returns the values from edge `before` on."""
    cycles = np.asarray(cycles, float)
    if len(cycles) <= before or before < 1:
        raise ValueError("no edges before or after the step")
    if not np.all(np.isfinite(cycles)):
        raise ValueError("a DCO phase is not a number")
    pe = n * np.arange(len(cycles)) - cycles
    return pe[before:] - np.mean(pe[:before])


def agreement(a, b):
    """Largest difference of two step responses over their common length, as a share (%) of a's peak; with the
    peak and the difference in the responses' unit."""
    a = np.asarray(a, float)
    b = np.asarray(b, float)
    if len(a) != len(b) or not len(a):
        raise ValueError("the responses differ in length")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a response value is not a number")
    peak = float(np.max(np.abs(a)))
    if peak == 0:
        raise ValueError("the response has no peak")
    diff = float(np.max(np.abs(a - b)))
    return dict(pct=100 * diff / peak, peak=peak, diff=diff)
