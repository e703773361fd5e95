"""Waveform measurements shared by Woolatch's benches.

Each function takes sampled waveforms (time in seconds, values in volts or amperes) as ngspice
writes them, with non-uniform steps, and raises ValueError where the answer is undecided
(too few edges, an empty window), never returning a silent zero.
"""
import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation between samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossings needs two equal arrays of two samples or more")
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def period(t, v, level, skip=0, rising=True):
    """Mean period over whole cycles between the first and last crossing, after `skip` edges."""
    tc = crossings(t, v, level, rising)[skip:]
    if tc.size < 2:
        raise ValueError(f"period needs two edges, found {tc.size}")
    return (tc[-1] - tc[0]) / (tc.size - 1)


def frequency(t, v, level, skip=0):
    return 1.0 / period(t, v, level, skip)


def edge_offsets(t_a, t_b):
    """For each edge of a, the time from the nearest edge of b to it (a - b)."""
    t_a = np.asarray(t_a, float)
    t_b = np.asarray(t_b, float)
    if t_a.size == 0 or t_b.size == 0:
        raise ValueError("edge_offsets needs edges on both signals")
    j = np.clip(np.searchsorted(t_b, t_a), 1, t_b.size - 1) if t_b.size > 1 else np.zeros(t_a.size, int)
    if t_b.size > 1:
        left = t_b[j - 1]
        right = t_b[j]
        nearest = np.where(np.abs(t_a - left) <= np.abs(t_a - right), left, right)
    else:
        nearest = np.full(t_a.size, t_b[0])
    return t_a - nearest


def integrate(t, y, t0, t1):
    """Integral of y over [t0, t1] by the trapezoid rule, end points interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0}..{t1} lies outside the samples {t[0]}..{t[-1]}")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def charge_per_cycle(t, i, t_start, period_s, cycles):
    """Mean charge per cycle of current i over `cycles` whole cycles from t_start."""
    if cycles < 1:
        raise ValueError("charge_per_cycle needs one cycle or more")
    return integrate(t, i, t_start, t_start + cycles * period_s) / cycles


def pulse_widths(t, v, level):
    """Widths of the high pulses of v that both start and end inside the record."""
    up = crossings(t, v, level, True)
    dn = crossings(t, v, level, False)
    widths = []
    for t_up in up:
        later = dn[dn > t_up]
        if later.size:
            widths.append(later[0] - t_up)
    return np.asarray(widths)


def band_overlap(fmin, fmax):
    """Least overlap of adjacent bands as a share (%) of the lower band's span.

    fmin[k], fmax[k] are band k's frequency range over the control window. Bands are taken in
    order of their centre frequency; the overlap of a pair is how far the lower band's top reaches
    past the upper band's bottom (negative where a gap lies between them).
    """
    fmin = np.asarray(fmin, float)
    fmax = np.asarray(fmax, float)
    if fmin.size < 2 or fmin.shape != fmax.shape:
        raise ValueError("band_overlap needs two bands or more")
    if np.any(fmax <= fmin):
        raise ValueError("each band needs fmax above fmin")
    order = np.argsort(0.5 * (fmin + fmax))
    lo_min, lo_max = fmin[order][:-1], fmax[order][:-1]
    hi_min = fmin[order][1:]
    share = (lo_max - hi_min) / (lo_max - lo_min) * 100.0
    return float(np.min(share))
