"""Delay-line measurements: the delay of a paired edge, Kd, flatness, a ring's period through its prescaler, the
share of a control step on the next edge, and whether the trim counts' Kd_eff rises with the code.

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


def edge_delays(t, vin, vout, level):
    """Input rising-edge times and the delay of each to the output rising edge that answers it, paired by order
    (output edges before the input's first are the line's own start and are dropped; the counts may differ by the
    edges still in the line when the record ends)."""
    tin = wave.crossings(t, vin, level, True)
    tout = wave.crossings(t, vout, level, True)
    if tin.size == 0:
        raise ValueError("the input has no rising edge")
    tout = tout[tout > tin[0]]
    n = tout.size
    if n > tin.size:
        raise ValueError(f"{tout.size} rising output edges answer {tin.size} input edges")
    d = tout - tin[:n]
    if np.any(d <= 0):
        raise ValueError("an output edge comes before the input edge it answers")
    return tin[:n], tout, d


def step_share(t, vin, v_step, v_ref, level, t_step, settle, tol=0.02, t_trigger=100e-12, tol_abs=0.5e-12):
    """Share of a vctrl step that reaches the next edge.

    Two copies of the line run the same input; the control of copy `v_step` is stepped at t_step, which lies at (up
    to t_trigger after) the rising output edge that triggered it; `v_ref` is held. dD(j) = delay of copy step minus
    that of copy ref on edge j, less dD(k), where edge k is the trigger's (dD(k) itself must be within tol of the
    settled change: the copies agree before the step). The next edge is k+1; the settled change is dD(k+settle),
    and dD(k+settle-1) must agree with it within tol (or tol_abs, the simulator's scatter between edges: 0.3-0.5 ps
    at a 25 ps step ceiling, 2 % of the 15 ps change of a low code).
    Returns (share, dD_next, dD_settled) with share = dD_next / dD_settled."""
    if settle < 2:
        raise ValueError("settle must be 2 edges or more (the settled edge is checked against the one before)")
    _, ts, ds = edge_delays(t, vin, v_step, level)
    _, _, dr = edge_delays(t, vin, v_ref, level)
    k = np.nonzero((ts <= t_step) & (ts > t_step - t_trigger))[0]
    if k.size != 1:
        raise ValueError(f"no output edge of the stepped copy within {t_trigger:.1e} s before the step at {t_step:.4e} s")
    k = int(k[0])
    if min(ds.size, dr.size) <= k + settle:
        raise ValueError(f"the record holds {min(ds.size, dr.size) - k - 1} edges after the trigger's, "
                         f"{settle} needed")
    dd = ds[:k + settle + 1] - dr[:k + settle + 1]
    dd = dd - dd[k]                  # the copies' residual difference before the step (numerical) taken off
    settled = dd[k + settle]
    if settled == 0 or not np.isfinite(settled):
        raise ValueError("the step did not change the delay")
    before = ds[k] - dr[k]
    if abs(before) > max(tol * abs(settled), tol_abs):
        raise ValueError(f"the copies differ by {before:.3e} s before the step (settled change {settled:.3e} s)")
    if abs(dd[k + settle - 1] - settled) > max(tol * abs(settled), tol_abs):
        raise ValueError(f"not settled: {dd[k + settle - 1]:.3e} s then {settled:.3e} s")
    return float(dd[k + 1] / settled), float(dd[k + 1]), float(settled)


def code_steps(counts, evaluate, us, kvs):
    """Does the trim counts' Kd_eff rise with the code? The controller's successive approximation needs zeta, and so
    E (Kd_eff in the rule's units), to rise with the code at every lock voltage and band slope.

    counts: (c_lo, c_mid, c_hi) per code, in code order (the trim counts at the three presets);
    evaluate(c_lo, c_mid, c_hi, u, kv) -> E of one code at lock position u and band slope kv (the rule's code_eval);
    us, kvs: the lock positions and band slopes to try (E is linear in kv: rising at both ends of a range is rising
    over it). A step from code j to j+1 rises when E(j+1) > E(j); its relative size is (E(j+1) - E(j)) over the
    larger of |E(j)|, |E(j+1)| (0 when both are 0).
    Returns {"falls": the number of steps, over every u and kv, that do not rise; "step_min": the least relative
    step; "worst": (u, kv, j) of that step; "E": {(u, kv): [E per code]}}."""
    if len(counts) < 2:
        raise ValueError("code steps need two codes or more")
    res = {"falls": 0, "step_min": None, "worst": None, "E": {}}
    for u in us:
        for kv in kvs:
            e = [float(evaluate(c_lo, c_mid, c_hi, u, kv)) for c_lo, c_mid, c_hi in counts]
            if not all(np.isfinite(e)):
                raise ValueError(f"E is not finite at u = {u}, kv = {kv}")
            res["E"][(u, kv)] = e
            for j in range(len(e) - 1):
                step = e[j + 1] - e[j]
                scale = max(abs(e[j]), abs(e[j + 1]))
                rel = step / scale if scale > 0 else 0.0
                if step <= 0:
                    res["falls"] += 1
                if res["step_min"] is None or rel < res["step_min"]:
                    res["step_min"], res["worst"] = rel, (u, kv, j)
    return res


def preset_periods(te, t_steps, skip, read, turn):
    """A ring's period at successive control voltages, from one run in which the control moves to the next voltage
    right after a window's last edge (as the controller counts a code at its presets in turn with the ring running).

    te: the ring's rising edges (s), from its first; t_steps: when the control moved on (s), one fewer than the
    windows. The first window is `read` periods from edge `skip`; the control must move within the period right after
    a window's last edge (that period, with the others to `turn`, is not read), and the next window starts `turn`
    periods after that edge. Returns the mean period of each window."""
    if read < 1 or turn < 1 or skip < 0:
        raise ValueError("read and turn must be 1 or more, skip 0 or more")
    te = np.asarray(te, float)
    out = []
    a = skip
    for i in range(len(t_steps) + 1):
        b = a + read
        if te.size <= b:
            raise ValueError(f"window {i} needs edge {b}; the ring gave {te.size} edges")
        out.append(float((te[b] - te[a]) / read))
        if i < len(t_steps):
            if te.size <= b + 1 or not te[b] < t_steps[i] < te[b + 1]:
                raise ValueError(f"the control moved at {t_steps[i]:.4e} s, not in the period after edge {b}")
            a = b + turn
    return out
