"""Per-cycle measurements of the whole loop: the count and sign checks of the loop bench, the pump's net charge read
from the control voltage, the divider's latency traced stage by stage, and the settled test.

Times in seconds, voltages in volts. Each function raises ValueError where the answer is undecided (too few edges,
a window outside the record), never returning a silent zero.
"""
import numpy as np

from meas import wave


def count_per_cycle(t_ref, t_fb, cycles, tref):
    """Feedback edges in each reference cycle: for k < cycles, how many of t_fb lie in
    [t_ref[k] - tref/2, t_ref[k] + tref/2). The count is right when every entry is exactly 1."""
    t_ref = np.asarray(t_ref, float)
    t_fb = np.asarray(t_fb, float)
    if t_ref.size < cycles:
        raise ValueError(f"count needs {cycles} reference edges, found {t_ref.size}")
    return np.array([int(np.sum((t_fb >= t - 0.5 * tref) & (t_fb < t + 0.5 * tref))) for t in t_ref[:cycles]])


def paired_errors(t_ref, t_fb, cycles, tref):
    """e_k = (the one feedback edge of cycle k) - t_ref[k], for a record whose count is right."""
    n = count_per_cycle(t_ref, t_fb, cycles, tref)
    if np.any(n != 1):
        raise ValueError(f"feedback edges per reference cycle {n.tolist()}: not one each")
    t_fb = np.asarray(t_fb, float)
    return np.array([t_fb[(t_fb >= t - 0.5 * tref) & (t_fb < t + 0.5 * tref)][0] - t for t in t_ref[:cycles]])


def window_means(t, v, starts, length):
    """Mean of v over [s, s + length] for each s in starts (trapezoid rule, end points interpolated).
    A window of a whole number of periods of a ripple removes that ripple from the mean."""
    return np.array([wave.integrate(t, v, s, s + length) / length for s in starts])


def sign_check(departure, dv, floor):
    """The pump's net charge in each cycle must oppose the error's departure from the settled value.

    departure[k]: e_k - e_settled (positive: the feedback edge later than settled, so the pump must raise vctrl);
    dv[k]: the change of vctrl over cycle k. Only cycles with |departure| > floor are judged.
    Returns (all judged cycles right, indices judged, indices wrong). No cycle judged is undecided: it raises."""
    departure = np.asarray(departure, float)
    dv = np.asarray(dv, float)
    if departure.shape != dv.shape:
        raise ValueError("sign_check needs one charge for each departure")
    judged = np.nonzero(np.abs(departure) > floor)[0]
    if judged.size == 0:
        raise ValueError(f"no cycle departs by more than {floor * 1e12:.1f} ps: the sign cannot be judged")
    wrong = judged[np.sign(dv[judged]) != np.sign(departure[judged])]
    return wrong.size == 0, judged, wrong


def latest_before(edges, t, limit):
    """The latest of edges before t, no further back than limit; raises when none lies in that span."""
    edges = np.asarray(edges, float)
    sel = edges[(edges < t) & (edges >= t - limit)]
    if sel.size == 0:
        raise ValueError(f"no input edge within {limit * 1e12:.0f} ps before {t * 1e9:.4f} ns")
    return float(sel[-1])


def trace_latency(t_out, stages):
    """Latency of a chain of stages to each output edge, traced back one stage at a time.

    stages: from the output back to the source, (input edges, limit) pairs; each stage's output edge is
    caused by its input's latest edge before it, within limit (a stage faster than its input's period).
    Returns, for each output edge, t_out - (the source edge that caused it)."""
    out = []
    for t in np.atleast_1d(np.asarray(t_out, float)):
        cur = t
        for edges, limit in stages:
            cur = latest_before(edges, cur, limit)
        out.append(t - cur)
    return np.array(out)


def settled(err, last=20, spread=5e-12, window=2):
    """The settled test: the means of every `window` consecutive errors among the last `last` lie within `spread`
    (a ripple that repeats within `window` cycles is part of the settled state). Returns (settled, mean of those
    errors)."""
    err = np.asarray(err, float)
    if window < 1 or last < window:
        raise ValueError(f"the settled test needs 1 <= window <= last (window {window}, last {last})")
    if err.size < last:
        raise ValueError(f"the settled test needs {last} errors, found {err.size}")
    tail = err[-last:]
    means = np.convolve(tail, np.ones(window) / window, mode="valid")
    return bool(np.ptp(means) <= spread), float(np.mean(tail))


def settle_cycle(err, mean, tol):
    """First index from which |err - mean| stays within tol; None if the last one is outside."""
    err = np.asarray(err, float)
    bad = np.nonzero(np.abs(err - mean) > tol)[0]
    if bad.size == 0:
        return 0
    k = int(bad[-1]) + 1
    return k if k < err.size else None
