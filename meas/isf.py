"""The oscillator's impulse sensitivity from charge kicks in one transient, its frequency sensitivities from small
steps, and the phase noise that device noise makes through them.

Phase convention: the phase reference is a waveform v (the tank's differential voltage) with v = V0 cos(phi), so
phi = 0 at its positive peak and its rising zero crossing at phi = -pi/2 (3 pi / 2). A kick's phase is that of its
charge's centroid. The excess phase theta is positive for an advance: a kick that moves the later zero crossings
earlier by dt has dtheta = +2 pi dt / T. The impulse sensitivity h(phi) = dtheta / q, in rad/C, for a charge q into
the kicked node. For an ideal LC tank of capacitance C whose amplitude is held by a memoryless conductance, a charge
q into C moves v by q / C, and the state's angle moves by -sin(phi) q / (C V0): h = -sin(phi) / (C V0).

Noise convention: every density is one-sided (A^2/Hz, V^2/Hz, rad^2/Hz, as ngspice's .noise gives them squared).
S_phi is the one-sided density of the excess phase; L(f) = S_phi(f) / 2 (single sideband over carrier, small angle).

Each function raises ValueError on anything undecided (too few crossings, a kick inside another's windows, a fit that
does not hold, phases that leave a gap), never returning a silent zero.
"""
import numpy as np

from meas import wave


# ---- kicks -------------------------------------------------------------------------------------------------------

def rising(t, v, level=0.0):
    tc = wave.crossings(t, v, level, rising=True)
    if tc.size < 4:
        raise ValueError(f"only {tc.size} rising crossings of {level} V in the record")
    return tc


def _step_fit(n, tc, n0, after, curvature):
    """Least squares t_n = a + b m + c m^2 + d [after], m = n - n0: (a, b, c, d, rms residual)."""
    m = (n - n0).astype(float)
    cols = [np.ones_like(m), m] + ([m * m] if curvature else []) + [after.astype(float)]
    a_mat = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a_mat, tc, rcond=None)
    resid = tc - a_mat @ coef
    if not curvature:
        coef = np.array([coef[0], coef[1], 0.0, coef[2]])
    return coef, float(np.sqrt(np.mean(resid ** 2)))


def kick_isf(t, v, t_kicks, q, skip=6, window=8, level=0.0, curvature=True, max_resid=1e-3):
    """The impulse sensitivity at each kick: (phi, h, period) arrays, phi in [0, 2 pi), h in rad/C, one per kick.

    v is the phase reference (the tank's differential voltage), t_kicks the kicks' charge centroids, q the charge of
    each (C, into the kicked node). For a kick after rising crossing n0, the crossings n0 - window + 1 .. n0 (before)
    and n0 + 1 + skip .. n0 + skip + window (after: the first `skip` crossings after the kick are left out while
    the amplitude relaxes) are fitted together by one line (with `curvature`, a parabola: the slow drift of a
    frequency still settling) and a step d at the kick; dtheta = -2 pi d / T. The kick's phase is read from the
    fit's crossing n0 and period. No other kick may fall inside a kick's windows, the windows must lie inside the
    record, and the fit's rms residual must stay below max_resid periods: else ValueError."""
    t_kicks = np.asarray(t_kicks, float)
    if np.ndim(q) == 0:
        q = np.full(t_kicks.size, float(q))
    q = np.asarray(q, float)
    if q.shape != t_kicks.shape or np.any(q == 0):
        raise ValueError("kick_isf needs one non-zero charge per kick")
    if window < 2 or skip < 1:
        raise ValueError("kick_isf needs window >= 2 and skip >= 1")
    tc = rising(t, v, level)
    n = np.arange(tc.size)
    phi, h, per = [], [], []
    for j, tk in enumerate(t_kicks):
        n0 = int(np.searchsorted(tc, tk)) - 1          # the last rising crossing before the kick
        lo, hi = n0 - window + 1, n0 + skip + window
        if lo < 0 or hi >= tc.size:
            raise ValueError(f"kick {j} at {tk * 1e9:.4f} ns: its windows ({window} crossings before, {skip} + "
                             f"{window} after) leave the record")
        others = np.delete(t_kicks, j)
        if np.any((others > tc[lo] - 1e-15) & (others < tc[hi] + 1e-15)):
            raise ValueError(f"kick {j} at {tk * 1e9:.4f} ns: another kick falls inside its windows")
        sel = np.r_[lo:n0 + 1, n0 + 1 + skip:hi + 1]
        coef, rms = _step_fit(n[sel], tc[sel], n0, sel > n0, curvature and sel.size >= 6)
        a, b, c, d = coef
        if not (b > 0) or rms > max_resid * b:
            raise ValueError(f"kick {j} at {tk * 1e9:.4f} ns: the crossings do not fit a steady oscillation "
                             f"(rms residual {rms * 1e15:.1f} fs, period {b * 1e12:.3f} ps)")
        x = (tk - a) / b                             # cycles from the fitted crossing n0 to the kick
        if not (-0.05 < x < 1.05):
            raise ValueError(f"kick {j}: phase undecided ({x:.3f} cycles after its crossing)")
        phi.append(np.mod(2 * np.pi * x - np.pi / 2, 2 * np.pi))
        h.append(-2 * np.pi * d / b / q[j])
        per.append(b)
    return np.array(phi), np.array(h), np.array(per)


def fourier_fit(phi, h, harmonics=5, max_gap=np.pi / 4, max_resid=0.1):
    """Coefficients [a0, a1, b1, ..., aH, bH] of h(phi) = a0 + sum a_k cos(k phi) + b_k sin(k phi), least squares.
    Raises when the phases leave a gap over max_gap, when there are fewer than 2H + 3 points, or when the rms
    residual exceeds max_resid of h's rms (the harmonics do not hold the kicks' h)."""
    phi = np.mod(np.asarray(phi, float), 2 * np.pi)
    h = np.asarray(h, float)
    if phi.size < 2 * harmonics + 3:
        raise ValueError(f"{phi.size} kicks cannot fit {harmonics} harmonics")
    s = np.sort(phi)
    gap = np.max(np.diff(np.r_[s, s[0] + 2 * np.pi]))
    if gap > max_gap:
        raise ValueError(f"the kicks' phases leave a gap of {np.degrees(gap):.0f} degrees")
    a_mat = _basis(phi, harmonics)
    coef, *_ = np.linalg.lstsq(a_mat, h, rcond=None)
    resid = h - a_mat @ coef
    rms_h = np.sqrt(np.mean(h ** 2))
    if not rms_h > 0 or np.sqrt(np.mean(resid ** 2)) > max_resid * rms_h:
        raise ValueError(f"h does not fit {harmonics} harmonics: rms residual "
                         f"{np.sqrt(np.mean(resid ** 2)):.3g} of rms {rms_h:.3g}")
    return coef


def _basis(phi, harmonics):
    cols = [np.ones_like(phi)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * phi), np.sin(k * phi)]
    return np.column_stack(cols)


def fourier_eval(coef, phi):
    coef = np.asarray(coef, float)
    harmonics = (coef.size - 1) // 2
    return _basis(np.mod(np.asarray(phi, float), 2 * np.pi), harmonics) @ coef


# ---- frequency steps ---------------------------------------------------------------------------------------------

def freq_in(t, v, t0, t1, level=0.0, min_cycles=4):
    """Mean frequency over [t0, t1] from a line through the rising crossings there (the slope of time against
    crossing number)."""
    tc = rising(t, v, level)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if tc.size < min_cycles + 1:
        raise ValueError(f"only {tc.size} rising crossings in {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns")
    b = np.polyfit(np.arange(tc.size), tc, 1)[0]
    return 1.0 / b


def step_sensitivities(t, v, steps, settle, window, level=0.0):
    """Frequency change per unit of each step: steps is a list of (t_step, size); each one's frequency before it is
    read over [t_step - window, t_step], after it over [t_step + settle, t_step + settle + window]; each step's
    reading must end before the next step. Returns [(f_before, f_after, (f_after - f_before) / size)]."""
    out = []
    ts = [s[0] for s in steps]
    for j, (t_s, size) in enumerate(steps):
        if size == 0:
            raise ValueError(f"step {j} has no size")
        if j + 1 < len(ts) and t_s + settle + window > ts[j + 1] + 1e-15:
            raise ValueError(f"step {j}: its reading runs into step {j + 1}")
        if j > 0 and t_s - window < ts[j - 1] + settle - 1e-15:
            raise ValueError(f"step {j}: its before window starts before step {j - 1} has settled")
        fb = freq_in(t, v, t_s - window, t_s, level)
        fa = freq_in(t, v, t_s + settle, t_s + settle + window, level)
        out.append((fb, fa, (fa - fb) / size))
    return out


# ---- phase noise from the sensitivities and the noise densities --------------------------------------------------

def tank_phase_noise(f, h_p, h_n, s_p, s_n, s_d, w_p, w_n, w_d):
    """One-sided S_phi(f) (rad^2/Hz) of cyclostationary current noise into the two tank nodes, from K phases of the
    cycle taken evenly (k = 0..K-1).

    h_p, h_n: the impulse sensitivities of the two nodes at the K phases (rad/C). s_p, s_n, s_d: arrays (K, F) of
    one-sided densities (A^2/Hz) at the offsets f of the current into tankp, into tankn and of their difference
    (i_p - i_n), at each phase's bias point; w_p, w_n, w_d: (K,) the same at the carrier (the white level).

    The cross density of the two nodes' currents at a phase is C = (S_p + S_n - S_d) / 2 (from S_d = S_p + S_n - 2C).
    White part: a current noise i(t) = a(t) w(t) (w white, one-sided density 1) moves the phase at the rate
    theta' = h_p i_p + h_n i_n, whose one-sided density averaged over the cycle is
    mean_k(h_p^2 W_p + h_n^2 W_n + 2 h_p h_n C_w) (the two-sided density is half of it, and the factor 2 of one side
    comes back in the one-sided form: no factor of 2 is left); the phase, the integral of its rate, has that over
    (2 pi f)^2.
    Low-frequency part: the excess over the white level, X = S(f) - W (flicker, and any baseband noise above the
    carrier's white level; clipped at zero where the baseband level lies below the carrier's), varies slowly over the
    cycle, so the phase rate is the cycle's mean of h times the modulation: mean_k(h a_k)^2 X_source. Each node's
    modulation is taken as one sign over the cycle, a_k = sqrt(X_k) (the assumption of the coherent formula); the
    tankn current splits into a part correlated with tankp's, rho sqrt(X_n) with rho = C_x / sqrt(X_p X_n), and an
    uncorrelated rest sqrt(1 - rho^2) sqrt(X_n):
    (mean_k(h_p sqrt(X_p) + h_n rho sqrt(X_n))^2 + mean_k(h_n sqrt(1 - rho^2) sqrt(X_n))^2) / (2 pi f)^2.
    With rho = 0 this is the two nodes' coherent terms added as uncorrelated.
    Returns (white, low) arrays over f."""
    f = np.asarray(f, float)
    h_p, h_n = (np.asarray(x, float)[:, None] for x in (h_p, h_n))
    s_p, s_n, s_d = (np.asarray(x, float) for x in (s_p, s_n, s_d))
    w_p, w_n, w_d = (np.asarray(x, float)[:, None] for x in (w_p, w_n, w_d))
    k = h_p.shape[0]
    if any(x.shape != (k, f.size) for x in (s_p, s_n, s_d)) or any(x.shape != (k, 1) for x in (w_p, w_n, w_d)):
        raise ValueError("tank_phase_noise: the densities must be (K, F) and the white levels (K,) for K phases")
    if np.any(np.asarray([s_p, s_n, s_d]) < 0) or np.any(np.asarray([w_p, w_n, w_d]) < 0):
        raise ValueError("tank_phase_noise: a negative density")
    w2 = 2 * np.pi * f
    c_w = 0.5 * (w_p + w_n - w_d)
    white = np.mean(h_p ** 2 * w_p + h_n ** 2 * w_n + 2 * h_p * h_n * c_w, axis=0)[0] / w2 ** 2
    x_p = np.maximum(s_p - w_p, 0.0)
    x_n = np.maximum(s_n - w_n, 0.0)
    c_x = 0.5 * (s_p + s_n - s_d) - c_w
    with np.errstate(invalid="ignore", divide="ignore"):
        rho = np.where(x_p * x_n > 0, c_x / np.sqrt(x_p * x_n), 0.0)
    rho = np.clip(rho, -1.0, 1.0)
    g1 = np.mean(h_p * np.sqrt(x_p) + h_n * rho * np.sqrt(x_n), axis=0)
    g2 = np.mean(h_n * np.sqrt(1 - rho ** 2) * np.sqrt(x_n), axis=0)
    low = (g1 ** 2 + g2 ** 2) / w2 ** 2
    return white, low


def tank_phase_noise_uncorrelated(f, h_p, h_n, s_p, s_n, w_p, w_n):
    """The same with the two nodes' currents taken as uncorrelated (C = 0, rho = 0): the plain per-node formula,
    white mean_k(h^2 W) and low-frequency (mean_k(h sqrt(X)))^2, each over (2 pi f)^2, summed over the nodes."""
    f = np.asarray(f, float)
    w2 = (2 * np.pi * f) ** 2
    white, low = np.zeros(f.size), np.zeros(f.size)
    for h, s, w in ((h_p, s_p, w_p), (h_n, s_n, w_n)):
        h = np.asarray(h, float)[:, None]
        w = np.asarray(w, float)[:, None]
        s = np.asarray(s, float)
        white += np.mean(h ** 2 * w, axis=0)[0] / w2
        low += np.mean(h * np.sqrt(np.maximum(s - w, 0.0)), axis=0) ** 2 / w2
    return white, low


def stationary_phase_noise(f, h, s):
    """One-sided S_phi of a stationary white current noise of one-sided density s (A^2/Hz, at the carrier) into a
    port of impulse sensitivity h (rad/C at phases taken evenly over the cycle): mean(h^2) s / (2 pi f)^2."""
    f = np.asarray(f, float)
    h = np.asarray(h, float)
    if s < 0:
        raise ValueError("stationary_phase_noise: a negative density")
    return np.mean(h ** 2) * s / (2 * np.pi * f) ** 2


def fm_phase_noise(f, k, s):
    """One-sided S_phi of a noise x of one-sided density s(f) (unit^2/Hz) on an input of frequency sensitivity k
    (Hz/unit): the frequency deviation k x has density k^2 s; the phase, 2 pi times its integral, has
    (2 pi)^2 k^2 s / (2 pi f)^2 = k^2 s / f^2."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if np.any(s < 0):
        raise ValueError("fm_phase_noise: a negative density")
    return k ** 2 * s / f ** 2


def dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided S_phi: L = S_phi / 2."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)
