"""Woolatch's loop in the phase domain: the continuous loop of the plan and the sampled loop as it runs.

Continuous (Woolatch architecture, Loop; Broadband Circuit Design, Exam 1 (Fall 2022), Problem 2, with N = 1 there):

  LG(s) = (Icp / (2 pi C s)) (Kvco / (N s) + 2 pi fref Kd),   Kvco in rad/s/V (here kvco is in Hz/V: 2 pi kvco)
  H(s)  = N wn^2 / (s^2 + 2 zeta wn s + wn^2),  wn^2 = Icp Kvco / (2 pi C N),  2 zeta wn = Icp fref Kd / C
  PM    = atan(wu / wz),  wz = Kvco / (N 2 pi fref Kd)

The line sits in the feedback path, so H(s) has no zero. Bandwidth is the -3 dB frequency of H/N; peaking is the
largest |H/N| in dB.

Sampled, with latency (design review R10, L4): the detector samples once a reference cycle. Linearising the plant's
difference equation (model/plant.py) about lock, with x_k = vctrl's departure and e_k the detector's error (s):

  x_{k+1} = x_k + g e_k,                                   g = Icp / C                      (pump, one charge a cycle)
  e_{k+1} - e_k = -A x_{k+1} - B (s (x_{k+1} - x_k) + (1 - s) (x_k - x_{k-1})),
                                                           A = kvco / (N fref^2)            (oscillator, s/V a cycle)
                                                           B = Kd_eff = Kd - tau kvco / (N fref)   (line)

tau being the divider's and the line's latency and kvco in Hz/V, Icp the pump's incremental gain (charge per second
of offset at its zero-charge point, design review K2), C the pump's capacitance with the varactors' load, and s the
share of a vctrl step that the line's V-to-I has passed on when the next feedback edge goes through the line (the
rest reaches the edge after it; design review K3: the vcdl bench measures it per code). With the reference as input
the loop gain in z is

  L(z) = g (A z + B (z - 1) (s + (1 - s) / z)) / (z - 1)^2,

and on the unit circle, z = exp(j theta), theta = w Tref, with s = 1 its margin has the closed form
PM = atan2(B sin theta_u, A + B (1 - cos theta_u)), which tends to atan(wu/wz) as wu Tref -> 0. The oscillator's
divided phase follows the reference as Hz(z) = g A z / (z - 1)^2 / (1 + L(z)): the sampled counterpart of H(s)/N.
"""
from dataclasses import dataclass, replace

import control
import numpy as np
from scipy.optimize import brentq

TWO_PI = 2 * np.pi


@dataclass(frozen=True)
class Loop:
    icp: float            # pump current, A
    c_lf: float           # loop capacitance on vctrl (the pump's C_lf and the varactors' load), F
    kvco: float           # oscillator gain at the lock point, Hz/V
    kd: float             # line gain at the lock point, s/V (delay falls as vctrl rises)
    fref: float = 200e6   # Hz
    n: int = 32
    tau: float = 0.0      # divider's and line's latency, tank edge to detector, s
    share: float = 1.0    # share of a vctrl step the line passes on to the next feedback edge (the rest a cycle later)

    @property
    def tref(self):
        return 1.0 / self.fref

    @property
    def kd_eff(self):
        return kd_eff(self.kd, self.tau, self.kvco, self.n, self.fref)

    def with_(self, **kw):
        return replace(self, **kw)


def kd_eff(kd, tau, kvco, n, fref):
    """Kd_eff = Kd - tau Kvco / (N fref), Kvco in Hz/V (Woolatch architecture, Loop)."""
    return kd - tau * kvco / (n * fref)


# ---- continuous loop --------------------------------------------------------------------------------------------

def _kd(p, latency):
    return p.kd_eff if latency else p.kd


def wn(p):
    return np.sqrt(p.icp * TWO_PI * p.kvco / (TWO_PI * p.c_lf * p.n))


def zeta(p, latency=True):
    return p.icp * p.fref * _kd(p, latency) / p.c_lf / (2 * wn(p))


def loop_gain(p, latency=True):
    """LG(s) as a control.TransferFunction: (Icp/(2 pi C)) (2 pi fref Kd s + Kvco/N) / s^2."""
    k = p.icp / (TWO_PI * p.c_lf)
    return control.tf([k * TWO_PI * p.fref * _kd(p, latency), k * TWO_PI * p.kvco / p.n], [1, 0, 0])


def closed_loop(p, latency=True):
    """H(s) = N wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    w = wn(p)
    return control.tf([p.n * w * w], [1, 2 * zeta(p, latency) * w, w * w])


def margin_continuous(p, latency=False):
    """(phase margin in degrees, crossover in rad/s) of LG(s); latency=False is the plan's continuous margin."""
    m = control.stability_margins(loop_gain(p, latency))   # (gm, pm, sm, w at -180, w at |LG| = 1, w of sm)
    return float(m[1]), float(m[4])


def _bw_peak(mag_of_w, w_hi, w_lo=1.0):
    """-3 dB frequency (rad/s) and peak (dB) of a closed loop normalised to 1 at DC, from its magnitude."""
    w = np.logspace(np.log10(w_lo), np.log10(w_hi), 4000)
    m = mag_of_w(w)
    peak_db = 20 * np.log10(max(np.max(m), 1.0))
    below = np.nonzero(m < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB within the range")
    i = int(below[0])
    w3 = brentq(lambda x: mag_of_w(np.array([x]))[0] - 1 / np.sqrt(2), w[i - 1], w[i])
    return w3, peak_db


def bandwidth_peaking(p, latency=True):
    """(-3 dB bandwidth in Hz, peaking in dB) of H(s)/N."""
    w = wn(p)
    z = zeta(p, latency)
    mag = lambda x: np.abs(w * w / ((1j * x) ** 2 + 2 * z * w * 1j * x + w * w))  # noqa: E731
    w3, pk = _bw_peak(mag, 100 * w, 1e-3 * w)
    return w3 / TWO_PI, pk


# ---- sampled loop with latency ----------------------------------------------------------------------------------

def z_coeffs(p):
    """(g, A, B) of the linearised difference equation."""
    return p.icp / p.c_lf, p.kvco / (p.n * p.fref ** 2), p.kd_eff


def loop_gain_z(p):
    """L(z) = g (A z + B (z - 1) (s + (1 - s)/z)) / (z - 1)^2 as a discrete control.TransferFunction, dt = Tref:
    g (A z^2 + B (s z^2 + (1 - 2 s) z - (1 - s))) / (z (z - 1)^2)."""
    g, a, b = z_coeffs(p)
    s = p.share
    return control.tf([g * (a + b * s), g * b * (1 - 2 * s), -g * b * (1 - s)], [1, -2, 1, 0], p.tref)


def _lz(p, theta):
    g, a, b = z_coeffs(p)
    s = p.share
    z = np.exp(1j * np.asarray(theta, dtype=float))
    return g * (a * z + b * (z - 1) * (s + (1 - s) / z)) / (z - 1) ** 2


def margin_sampled(p):
    """(phase margin in degrees, crossover in rad/s) of the sampled loop L(exp(j w Tref)).

    |L| falls monotonically from infinity at w = 0; the crossover is found on 0 < w Tref < pi. No crossover
    (|L| > 1 at the Nyquist frequency) means the margin is not defined: it raises."""
    f = lambda th: np.abs(_lz(p, th)) - 1.0  # noqa: E731
    lo, hi = 1e-9, np.pi
    if f(hi) > 0:
        raise ValueError("|L| > 1 at half the reference rate: the sampled loop has no crossover")
    th_u = brentq(f, lo, hi, xtol=1e-14)
    pm = 180.0 + np.degrees(np.angle(_lz(p, th_u)))
    pm = (pm + 180.0) % 360.0 - 180.0
    return float(pm), th_u / p.tref


def margin_sampled_closed_form(p, theta_u):
    """atan2(B sin theta, A + B (1 - cos theta)) in degrees, at the crossover theta_u = wu Tref."""
    _, a, b = z_coeffs(p)
    return float(np.degrees(np.arctan2(b * np.sin(theta_u), a + b * (1 - np.cos(theta_u)))))


def stable_sampled(p):
    """All closed-loop poles of 1 + L(z) = 0 inside the unit circle:
    z^3 + (g A + g B s - 2) z^2 + (1 + g B (1 - 2 s)) z - g B (1 - s) = 0."""
    g, a, b = z_coeffs(p)
    s = p.share
    poles = np.roots([1, -2 + g * (a + b * s), 1 + g * b * (1 - 2 * s), -g * b * (1 - s)])
    return bool(np.all(np.abs(poles) < 1))


def bandwidth_peaking_sampled(p):
    """(-3 dB bandwidth in Hz, peaking in dB) of the oscillator's divided phase against the reference's,
    Hz(z) = g A z / (z - 1)^2 / (1 + L(z)), on the unit circle up to half the reference rate."""
    g, a, _ = z_coeffs(p)

    def mag(w):
        th = np.asarray(w) * p.tref
        z = np.exp(1j * th)
        lz = _lz(p, th)
        return np.abs(g * a * z / (z - 1) ** 2 / (1 + lz))

    w3, pk = _bw_peak(mag, np.pi / p.tref * 0.999, 1e-4 / p.tref)
    return w3 / TWO_PI, pk
