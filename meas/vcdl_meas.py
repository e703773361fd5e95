"""Delay-line measurements: the delay of a paired edge, Kd, flatness, and a ring's period through its prescaler.

Each function takes sampled waveforms as ngspice writes them (uneven steps) and raises ValueError where the
answer is undecided (a missing or extra edge, too few prescaled edges, a prescaler that miscounts), never
returning a silent zero.
"""
import numpy as np

from meas import wave


def paired_delay(t, vin, vout, level, index):
    """Delay from the input's rising edge number `index` (0 = first) to the output's rising edge that answers it.

    Output rising edges before the input's first rising edge are the line's own start and are dropped; the rest
    are paired with the input's rising edges by order, so the counts must agree up to `index`."""
    tin = wave.crossings(t, vin, level, True)
    if tin.size <= index:
        raise ValueError(f"input has {tin.size} rising edges, edge {index} asked for")
    tout = wave.crossings(t, vout, level, True)
    tout = tout[tout > tin[0]]
    if tout.size != tin.size:
        raise ValueError(f"{tin.size} rising input edges but {tout.size} rising output edges after the first")
    d = tout - tin
    if np.any(d <= 0):
        raise ValueError("an output edge comes before the input edge it answers")
    return float(d[index])


def kd(d_low, d_high, dv):
    """Delay gain in s/V from delays at vctrl - dv and vctrl + dv: positive when the delay falls as vctrl rises."""
    if not (dv > 0 and d_low > 0 and d_high > 0):
        raise ValueError(f"kd needs positive delays and step (got {d_low}, {d_high}, {dv})")
    return -(d_high - d_low) / (2 * dv)


def flatness_pct(values):
    """Largest departure from the mean, as a percentage of the mean (the mean must be positive)."""
    v = np.asarray(values, float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("flatness needs two finite values or more")
    m = v.mean()
    if m <= 0:
        raise ValueError(f"flatness of values with mean {m} is undefined")
    return float(100 * np.max(np.abs(v - m)) / m)


def ring_period(t, v_ring, v_pre, level, ratio, t_start, tol=0.005):
    """A ring's own period, measured through its prescaler and checked at the ring itself.

    v_pre is the prescaler's last stage, dividing by 2*ratio: each of its edges (rising or falling) comes
    `ratio` ring periods after the one before. Edges before t_start are skipped. The period from the
    prescaled edges must agree within `tol` with the mean period of the ring's own rising edges over the
    same span; a prescaler that miscounts raises. Returns the prescaled figure."""
    te = np.sort(np.concatenate([wave.crossings(t, v_pre, level, True), wave.crossings(t, v_pre, level, False)]))
    te = te[te > t_start]
    if te.size < 2:
        raise ValueError(f"prescaled ring gave {te.size} edges after {t_start:.3e} s; two needed")
    p_pre = (te[-1] - te[0]) / (te.size - 1) / ratio
    tr = wave.crossings(t, v_ring, level, True)
    tr = tr[(tr >= te[0]) & (tr <= te[-1])]
    if tr.size < 2:
        raise ValueError("the ring itself gave fewer than two edges over the prescaled span")
    p_dir = (tr[-1] - tr[0]) / (tr.size - 1)
    if abs(p_pre - p_dir) > tol * p_dir:
        raise ValueError(f"prescaled period {p_pre:.4e} s and the ring's own {p_dir:.4e} s disagree")
    return float(p_pre)
