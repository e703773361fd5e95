"""Known-answer tests of meas/isf.py: the kick analysis on an ideal LC oscillator, and the phase-noise arithmetic.

The oscillator: a parallel tank (L = 1 nH, C = 1.5 pF, 4.11 GHz; loss R = 258 ohm, Q = 10, like Woolatch's coil)
held by a memoryless negative conductance i = Gm Vs tanh(v / Vs) (Gm = 2 / R, Vs = 0.1 V), integrated by RK4 at
400 steps a cycle in Python. A kick adds q / C to v at one step. Its impulse sensitivity is h = -sin(phi) / (C V0)
(meas/isf.py's docstring); the tanh current's harmonics (about 1 % of the tank voltage at 3 f0 for Q = 10) and the
amplitude's relaxation leave a small difference: the kicks' h has the sine's fundamental within 1 % and a third
harmonic of about 2 % of 1 / (C V0) (from the waveform's own third harmonic), held here within 1.5 % and 4 %.
"""
import pathlib
import sys

import numpy as np
import pytest
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import isf  # noqa: E402

L_T, C_T, R_T = 1e-9, 1.5e-12, 258.0
GM, VS = 2 / R_T, 0.1
F0 = 1 / (2 * np.pi * np.sqrt(L_T * C_T))
STEPS = 400                       # RK4 steps a cycle
RNG = np.random.default_rng(20261223)


def _deriv(v, il):
    return (-il - v / R_T + GM * VS * np.tanh(v / VS)) / C_T, v / L_T


def lc_run(cycles, kicks=(), q=0.0):
    """(t, v) of the tank over `cycles`, started near its amplitude; each kick index k (a step number) adds q / C
    to v before step k. Time samples every step."""
    dt = 1 / F0 / STEPS
    n = int(cycles * STEPS)
    v, il = 0.0, -0.32 * np.sqrt(C_T / L_T)          # near the limit cycle: v = 0, all energy in the coil
    out = np.empty(n + 1)
    kick_set = set(int(k) for k in kicks)
    out[0] = v
    for k in range(n):
        if k in kick_set:
            v += q / C_T
        d1v, d1i = _deriv(v, il)
        d2v, d2i = _deriv(v + 0.5 * dt * d1v, il + 0.5 * dt * d1i)
        d3v, d3i = _deriv(v + 0.5 * dt * d2v, il + 0.5 * dt * d2i)
        d4v, d4i = _deriv(v + dt * d3v, il + dt * d3i)
        v += dt / 6 * (d1v + 2 * d2v + 2 * d3v + d4v)
        il += dt / 6 * (d1i + 2 * d2i + 2 * d3i + d4i)
        out[k + 1] = v
    return np.arange(n + 1) * dt, out


@pytest.fixture(scope="module")
def kicked():
    """32 kicks of 5 fC (about 1.3 % of the tank's charge swing), one every 14 cycles after 60 settling cycles, at
    phases stepped by the golden ratio's fraction of a cycle."""
    start, every, nk, q = 60, 14, 32, 5e-15
    kicks = [int(round((start + k * every + np.mod(k * 0.618034, 1.0)) * STEPS)) for k in range(nk)]
    t, v = lc_run(start + nk * every + 16, kicks, q)
    dt = t[1] - t[0]
    t_k = np.array(kicks) * dt
    v0 = np.max(v[(t > 40 / F0) & (t < 60 / F0)])
    return t, v, t_k, q, v0


def test_isf_of_ideal_tank(kicked):
    t, v, t_k, q, v0 = kicked
    phi, h, per = isf.kick_isf(t, v, t_k, q, skip=6, window=6, curvature=False)
    assert np.allclose(per, 1 / F0, rtol=2e-3)
    expect = -np.sin(phi) / (C_T * v0)
    assert np.max(np.abs(h - expect)) < 0.04 / (C_T * v0)
    # the harmonic fit holds it: the fundamental is the sine's, and its rms too
    coef = isf.fourier_fit(phi, h, harmonics=3) * C_T * v0
    assert coef[2] == pytest.approx(-1.0, abs=0.015)
    assert abs(coef[1]) < 0.015 and abs(coef[0]) < 0.015
    coef = coef / (C_T * v0)
    grid = np.arange(64) * 2 * np.pi / 64
    assert np.sqrt(np.mean(isf.fourier_eval(coef, grid) ** 2)) == pytest.approx(1 / (np.sqrt(2) * C_T * v0),
                                                                               rel=0.03)


def test_isf_with_curvature_same(kicked):
    t, v, t_k, q, v0 = kicked
    _, h1, _ = isf.kick_isf(t, v, t_k, q, skip=6, window=6, curvature=False)
    _, h2, _ = isf.kick_isf(t, v, t_k, q, skip=6, window=6, curvature=True)
    assert np.max(np.abs(h1 - h2)) < 0.01 / (C_T * v0)


def test_isf_raises_on_overlap(kicked):
    t, v, t_k, q, _ = kicked
    with pytest.raises(ValueError, match="another kick"):
        isf.kick_isf(t, v, t_k, q, skip=8, window=8)
    with pytest.raises(ValueError, match="leave the record"):
        isf.kick_isf(t, v, t_k, q, skip=6, window=70)


def test_isf_raises_without_oscillation():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(ValueError):
        isf.kick_isf(t, np.full(t.size, 0.3), [0.5e-9], 1e-15)


def test_fourier_gap_raises():
    phi = np.linspace(0, np.pi, 32)
    with pytest.raises(ValueError, match="gap"):
        isf.fourier_fit(phi, np.sin(phi), harmonics=3)


def test_step_sensitivities():
    """A chirp-free record whose frequency steps from 5.0 to 5.1 GHz at 10 ns: 100 MHz over a step of 0.2 V."""
    t = np.linspace(0, 30e-9, 300001)
    f = np.where(t < 10e-9, 5.0e9, 5.1e9)
    ph = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    v = np.sin(ph)
    (fb, fa, k), = isf.step_sensitivities(t, v, [(10e-9, 0.2)], settle=1e-9, window=5e-9)
    assert fb == pytest.approx(5.0e9, rel=1e-5)
    assert fa == pytest.approx(5.1e9, rel=1e-5)
    assert k == pytest.approx(0.5e9, rel=1e-3)


# ---- phase-noise arithmetic --------------------------------------------------------------------------------------

K = 32
PHI = np.arange(K) * 2 * np.pi / K
F = np.array([1e5, 1e6, 1e7])
A = 1e12                          # rad/C: h = -A sin(phi)
S0 = 1e-22                        # A^2/Hz, one-sided


def _flat(level):
    return np.full((K, F.size), level), np.full(K, level)


def test_white_uncorrelated_nodes():
    """Flat, equal, uncorrelated noise on both nodes (S_d = 2 S0), h_n = h_p(phi + pi) = -h_p: each node gives
    mean(h^2) S0 = A^2 S0 / 2, the two A^2 S0, over (2 pi f)^2."""
    h_p = -A * np.sin(PHI)
    h_n = -A * np.sin(PHI + np.pi)
    s, w = _flat(S0)
    sd, wd = _flat(2 * S0)
    white, low = isf.tank_phase_noise(F, h_p, h_n, s, s, sd, w, w, wd)
    assert np.allclose(white, A ** 2 * S0 / (2 * np.pi * F) ** 2, rtol=1e-12)
    assert np.allclose(low, 0.0)
    wu, lu = isf.tank_phase_noise_uncorrelated(F, h_p, h_n, s, s, w, w)
    assert np.allclose(wu, white, rtol=1e-12) and np.allclose(lu, 0.0)


def test_white_correlated_nodes():
    """A differential current (i_n = -i_p: S_d = 4 S0) doubles the uncorrelated phase noise; a common one
    (i_n = i_p: S_d = 0) leaves none, for the antisymmetric h of a balanced tank."""
    h_p = -A * np.sin(PHI)
    h_n = -h_p
    s, w = _flat(S0)
    for sd_level, factor in ((4 * S0, 2.0), (0.0, 0.0)):
        sd, wd = _flat(sd_level)
        white, _ = isf.tank_phase_noise(F, h_p, h_n, s, s, sd, w, w, wd)
        assert np.allclose(white, factor * A ** 2 * S0 / (2 * np.pi * F) ** 2, rtol=1e-12, atol=1e-40)


def test_flicker_through_mean_of_h():
    """1/f noise K/f on tankp alone, h_p = c0 - A sin(phi): the sine averages out and the phase rate is c0 times the
    noise: S_phi = c0^2 K / f / (2 pi f)^2 (1/f^3); tankn quiet."""
    c0, kf = 0.2 * A, 1e-16
    h_p = c0 - A * np.sin(PHI)
    h_n = c0 + A * np.sin(PHI)
    s_p = np.tile(S0 + kf / F, (K, 1))
    zero_s, zero_w = _flat(0.0)
    w_p = np.full(K, S0)
    _, low = isf.tank_phase_noise(F, h_p, h_n, s_p, zero_s, s_p, w_p, zero_w, w_p)
    assert np.allclose(low, c0 ** 2 * kf / F / (2 * np.pi * F) ** 2, rtol=1e-12)


def test_fm():
    """100 MHz/V with 10 nV/sqrt(Hz): 1 Hz/sqrt(Hz) of frequency, S_phi = 1 / f^2."""
    s = isf.fm_phase_noise(F, 1e8, np.full(F.size, 1e-16))
    assert np.allclose(s, 1.0 / F ** 2, rtol=1e-12)
    assert isf.dbc(2.0) == pytest.approx(0.0)


def test_white_against_a_sampled_phase():
    """The one-sided convention checked on samples: white current noise of one-sided density S0 (sample variance
    S0 / (2 dt)) times h(omega0 t), integrated into a phase; the rate's one-sided density (Welch) is mean(h^2) S0,
    and the phase's, at offsets far below f0, that over (2 pi f)^2."""
    f0, per_cycle, cycles = 1e9, 16, 2 ** 16
    dt = 1 / f0 / per_cycle
    n = per_cycle * cycles
    tt = np.arange(n) * dt
    h = -A * np.sin(2 * np.pi * f0 * tt)
    i = RNG.normal(0.0, np.sqrt(S0 / (2 * dt)), n)
    rate = h * i
    fw, p_rate = signal.welch(rate, fs=1 / dt, nperseg=4096)
    band = (fw > 1e7) & (fw < 2e8)
    expect = A ** 2 / 2 * S0
    assert np.mean(p_rate[band]) == pytest.approx(expect, rel=0.05)
    white = isf.stationary_phase_noise(np.array([1e7]), -A * np.sin(PHI), S0)
    assert white[0] == pytest.approx(expect / (2 * np.pi * 1e7) ** 2, rel=1e-12)
    theta = np.cumsum(rate) * dt
    fw, p_th = signal.welch(theta, fs=1 / dt, nperseg=2 ** 16, detrend="linear")
    band = (fw > 2e7) & (fw < 1e8)
    ratio = p_th[band] * (2 * np.pi * fw[band]) ** 2 / expect
    assert np.mean(ratio) == pytest.approx(1.0, rel=0.1)
