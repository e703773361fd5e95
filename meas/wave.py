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


def _finite(*arrays):
    out = [np.asarray(a, float) for a in arrays]
    for a in out:
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise ValueError("empty or non-finite samples")
    return out


def first_pulse(t, v, level, t0, t1):
    """Width and rising time of the first whole high pulse of v inside [t0, t1] (rise, then the next fall)."""
    t, v = _finite(t, v)
    s = (t >= t0) & (t <= t1)
    if np.count_nonzero(s) < 2:
        raise ValueError(f"no samples inside {t0}..{t1}")
    r = crossings(t[s], v[s], level, True)
    f = crossings(t[s], v[s], level, False)
    if r.size == 0 or not np.any(f > r[0]):
        raise ValueError(f"no whole pulse inside {t0}..{t1}")
    return float(f[f > r[0]][0] - r[0]), float(r[0])


def mismatch_pct(v, i_up, i_dn, lo, hi):
    """Largest magnitude of (Iup - Idn) / mean(Iup, Idn), in %, over lo <= v <= hi.

    v is the control voltage of each point, i_up and i_dn the magnitudes of the up and down currents
    there (both positive). The points must reach both ends of the window.
    """
    v, i_up, i_dn = _finite(v, i_up, i_dn)
    if not (v.shape == i_up.shape == i_dn.shape):
        raise ValueError("mismatch_pct needs equal arrays")
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise ValueError("pump currents must be positive magnitudes")
    tol = 1e-9
    if v.min() > lo + tol or v.max() < hi - tol:
        raise ValueError(f"the points ({v.min():.3f}..{v.max():.3f} V) do not span the window {lo}..{hi} V")
    s = (v >= lo - tol) & (v <= hi + tol)
    if np.count_nonzero(s) < 2:
        raise ValueError("fewer than two points inside the window")
    m = (i_up[s] - i_dn[s]) / (0.5 * (i_up[s] + i_dn[s])) * 100.0
    return float(np.max(np.abs(m)))


def max_departure(t, v, v_ref, t0, t1):
    """Largest |v - v_ref| over [t0, t1], end points interpolated."""
    t, v = _finite(t, v)
    if not np.isfinite(v_ref):
        raise ValueError("reference value is not a number")
    if t.shape != v.shape or not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0}..{t1} lies outside the samples")
    inside = (t > t0) & (t < t1)
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.max(np.abs(vv - v_ref)))


def zero_charge_offset(q, offs):
    """Offset where the net charge per cycle Q(offset) is zero, piecewise linear through three points.

    q and offs hold Q and the offset at three offsets in ascending order (below, at and above zero); Q must rise
    with the offset. The zero is found on the segment on its side of the middle point (the slope is Iup
    above the middle point, Idn below it), extrapolated past the outer point if it lies beyond. Returns the
    offset and the slope there.
    """
    q, offs = _finite(q, offs)
    if q.size != 3 or offs.size != 3 or not (offs[0] < offs[1] < offs[2]):
        raise ValueError("zero_charge_offset needs three points at ascending offsets")
    if not (q[0] < q[1] < q[2]):
        raise ValueError("net charge does not rise with the offset")
    k = 0 if q[1] > 0 else 1
    slope = (q[k + 1] - q[k]) / (offs[k + 1] - offs[k])
    return float(offs[k] - q[k] / slope), float(slope)


def zero_between(q, offs):
    """Offset where the net charge per cycle (or any quantity proportional to it, such as vctrl's change over the
    cycle on a capacitor) crosses zero: the points sorted by offset, the zero interpolated between the adjacent pair
    whose charges change sign from below to above, and that pair's slope. The charge per cycle bends at its zero
    (the up and down currents differ), so the pair that brackets it is read, not a line through all points. Points
    that never change sign, or a charge that falls with the offset there, are undecided (ValueError)."""
    q, offs = _finite(q, offs)
    if q.size < 2 or offs.size != q.size:
        raise ValueError("zero_between needs two points or more, as many offsets as charges")
    order = np.argsort(offs)
    q, offs = q[order], offs[order]
    if np.any(np.diff(offs) <= 0):
        raise ValueError("zero_between needs offsets that differ")
    k = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
    if k.size != 1 or np.count_nonzero(np.diff(np.sign(q)) != 0) != 1:
        raise ValueError("the charge does not change sign once, from below to above, over the offsets")
    k = int(k[0])
    slope = (q[k + 1] - q[k]) / (offs[k + 1] - offs[k])
    return float(offs[k] - q[k] / slope), float(slope)


def zero_fit(q, offs):
    """Offset where the net charge per cycle (or vctrl's change over the cycle on a capacitor) crosses zero, from
    the least-squares line through all the points: (zero, slope). Each cycle's charge carries a scatter of its own
    (the pump's and the bias's history from the cycle before), so two cycles that land within that scatter of the
    zero may disagree in sign, where the pair that brackets the zero (zero_between) is then undecided; the line
    weighs every cycle. Undecided (ValueError): fewer than three points, offsets that do not all differ, a charge
    that does not rise with the offset, or a zero outside the offsets' span (an extrapolation)."""
    q, offs = _finite(q, offs)
    if q.size < 3 or offs.size != q.size:
        raise ValueError("zero_fit needs three points or more, as many offsets as charges")
    if np.unique(offs).size != offs.size:
        raise ValueError("zero_fit needs offsets that differ")
    slope, icpt = np.polyfit(offs, q, 1)
    if not slope > 0:
        raise ValueError("the charge does not rise with the offset")
    e0 = -icpt / slope
    if not offs.min() <= e0 <= offs.max():
        raise ValueError(f"the line's zero {e0} lies outside the offsets {offs.min()}..{offs.max()}")
    return float(e0), float(slope)


def window_edge(offs, flags):
    """The last offset with flag 1 and the first with flag 0 (offsets ascending): the bracket of an edge."""
    offs, flags = _finite(offs, flags)
    if offs.shape != flags.shape or np.any(np.diff(offs) <= 0):
        raise ValueError("window_edge needs equal arrays at ascending offsets")
    if not np.all((flags == 0) | (flags == 1)):
        raise ValueError("flags must be 0 or 1")
    zeros = np.nonzero(flags == 0)[0]
    if zeros.size == 0 or zeros[0] == 0:
        raise ValueError(f"the flag does not fall inside {offs[0]}..{offs[-1]}")
    i = zeros[0]
    return float(offs[i - 1]), float(offs[i])
