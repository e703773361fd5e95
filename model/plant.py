"""The loop's per-cycle difference equation: the plant that the model, the logic bench and the bring-up share.

One step a reference cycle k. The reference edge reaches the detector at t_k = k*Tref (+ a step, if any); the
feedback edge at b_k. The detector's error is e_k = b_k - t_k (positive: the feedback is late, so `up` is the
longer pulse and the pump raises vctrl).

  pump:        v_{k+1} = clip(v_k + Icp * sat(e_k - e_off) / C_lf, v_min, v_max),  sat(x) = clip(x, -Tref, Tref)
               (the tri-state detector's frequency action: the error is never wrapped, a large one saturates
               the pump for the whole cycle; e_off is the pump's static offset, where its net charge is zero)
  oscillator:  f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2 on the chosen band
  divider:     the N-th oscillator cycle after a_k marks a_{k+1}; the oscillator runs at f(v_k) until the pump
               has acted (at t_act = max(t_k, b_k), the end of the longer pulse) and at f(v_{k+1}) after it
  line:        b_{k+1} = a_{k+1} + tau(v_k + s (v_{k+1} - v_k)),  tau(v) = t_div + d0 - kd (v - v0)
               (t_div the divider's latency, d0 the line's delay at v0, kd > 0 its gain in s/V, s the share of a
               vctrl step that the line's V-to-I has passed on when the next edge goes through the line; the rest
               reaches the edge after it; design review K3)

Linearised about lock, e_{k+1} - e_k = N/f(v_{k+1}) - Tref - Kd_eff (v_{k+1} - v_k) with
Kd_eff = kd - tau*Kvco/(N*fref) (Woolatch architecture, Loop): the part of the cycle that the oscillator spends at
the old frequency, after its edge has left the divider, acts as a smaller proportional gain.
"""
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Plant:
    fref: float = 200e6      # reference, Hz
    n: int = 32              # feedback division
    icp: float = 375e-6      # pump current, A
    c_lf: float = 4e-12      # the one loop capacitor, F
    f0: float = 6.4e9        # oscillator frequency at v0 on the band, Hz
    k1: float = 250e6        # its slope at v0, Hz/V
    k2: float = 0.0          # its curvature, Hz/V^2
    v0: float = 0.60         # the curve's and the line's centre, V
    d0: float = 3.0e-9       # line delay at v0, s
    kd: float = 2.4e-9       # line gain, s/V (the delay falls as vctrl rises)
    t_div: float = 1.0e-9    # divider latency, tank to divided edge, s
    e_off: float = 0.0       # pump's static offset, s
    share: float = 1.0       # the line's share of a vctrl step on the next feedback edge
    v_min: float = 0.10      # pump compliance, V
    v_max: float = 1.10

    @property
    def tref(self):
        return 1.0 / self.fref

    def f(self, v):
        dv = v - self.v0
        return self.f0 + self.k1 * dv + self.k2 * dv * dv

    def tau(self, v):
        return self.t_div + self.d0 - self.kd * (v - self.v0)

    def with_(self, **kw):
        return replace(self, **kw)


def run(p, e0, v0, cycles, step=0.0, step_at=0):
    """Errors e_k and control voltages v_k (v_k is vctrl before the pump acts on cycle k), k = 0..cycles-1.

    e0: the first cycle's error (s); v0: vctrl before it (V); step: a reference phase step (s, positive delays the
    reference) from cycle step_at on."""
    T = p.tref
    t_ref = lambda k: k * T + (step if k >= step_at else 0.0)  # noqa: E731
    e = np.empty(cycles)
    v = np.empty(cycles)
    vk = v0
    bk = t_ref(0) + e0
    ak = bk - p.tau(vk)
    for k in range(cycles):
        e[k], v[k] = bk - t_ref(k), vk
        q = p.icp * np.clip(e[k] - p.e_off, -T, T)
        vn = float(np.clip(vk + q / p.c_lf, p.v_min, p.v_max))
        t_act = max(t_ref(k), bk)
        done = p.f(vk) * (t_act - ak)           # oscillator cycles since a_k when the pump has acted
        if done >= p.n:                          # the divided edge left before the pump acted
            an = ak + p.n / p.f(vk)
        else:
            an = t_act + (p.n - done) / p.f(vn)
        bk = an + p.tau(vk + p.share * (vn - vk))
        ak, vk = an, vn
    return e, v


def lock_cycles(e, tol):
    """First cycle from which |e| stays below tol; None if it never does within the run."""
    bad = np.nonzero(np.abs(e) >= tol)[0]
    if bad.size == 0:
        return 0
    k = int(bad[-1]) + 1
    return k if k < e.size else None
